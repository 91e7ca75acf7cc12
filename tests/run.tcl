#!/usr/bin/env tclsh
# Test runner for `make test`.  Sources every tests/test_*.tcl (or the ones
# named on the command line); each file declares checks with `test`.
# Ends with the plain line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl

set ::passed 0
set ::failed 0
set ::failures {}

# test NAME BODY: BODY must return true; an error or false is a failure.
proc test {name body} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $body} res]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$rc == 0 && [string is true -strict $res]} {
        incr ::passed
        puts [format "ok    %-60s %6.1f s" $name $dt]
    } else {
        incr ::failed
        lappend ::failures $name
        set why [expr {$rc ? "error: $res" : "returned '$res'"}]
        puts [format "FAIL  %-60s %6.1f s  %s" $name $dt [string range $why 0 400]]
    }
}

# Run a tclsh script, return {exitcode output}.
proc run_tcl {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out]
}

# Lines of a grader's output that are rows, as dict id -> verdict (last wins
# per id and corner-insensitive: any FAIL of an id makes it FAIL).
proc row_verdicts {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL)\s+(\S+)} $line -> v id]} {
            if {![dict exists $d $id] || $v eq "FAIL"} { dict set d $id $v }
        }
    }
    return $d
}

set files [expr {$argc ? $argv : [lsort [glob -directory $here test_*.tcl]]}]
set t0 [clock seconds]
set stage_times {}
# test files run at global level: keep the runner's own state in ::runner
foreach ::runner(file) $files {
    set ::runner(name) [file tail $::runner(file)]
    puts "== $::runner(name)"
    set ::runner(t) [clock milliseconds]
    if {[catch {source $::runner(file)} err]} {
        incr ::failed
        puts "FAIL  $::runner(name) stopped: $err"
    }
    lappend stage_times $::runner(name) [expr {([clock milliseconds] - $::runner(t)) / 1000.0}]
}
# where the minutes go (README keeps the measured table)
puts "time per stage:"
foreach {f s} $stage_times { puts [format "  %-28s %7.1f s" $f $s] }
puts "time total [expr {[clock seconds] - $t0}] s on [ivdl::njobs] jobs"
if {[llength $::failures]} { puts "failures: [join $::failures {, }]" }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]

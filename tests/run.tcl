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
# IVDL_TEST_MATCH=GLOB (development): run only the tests whose name matches.
proc test {name body} {
    if {[info exists ::env(IVDL_TEST_MATCH)] && ![string match $::env(IVDL_TEST_MATCH) $name]} return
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
# ::run_timeout (seconds, optional): the script is killed when over time
# (exit code 124).
proc run_tcl {args} {
    set pre [expr {[info exists ::run_timeout] && $::run_timeout ne "" ? [list timeout -k 5 $::run_timeout] : {}}]
    set rc [catch {exec {*}$pre tclsh {*}$args 2>@1} out opts]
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

# Run a grader (or flow) script; a Tcl traceback in its output is an error.
# corners: "" for the grader's own sets, or a set name for IVDL_CORNERS
# (known-bad and bad-input cases are graded at typical: the fault is tested,
# not the corner).
proc grade {script args} {
    set corners ""
    if {[lindex $args 0] eq "-corners"} { set corners [lindex $args 1]; set args [lrange $args 2 end] }
    if {$corners ne ""} { set ::env(IVDL_CORNERS) $corners }
    set r [run_tcl $script {*}$args]
    unset -nocomplain ::env(IVDL_CORNERS)
    lassign $r code out
    if {[regexp {while executing|invoked from within} $out]} {
        error "[file tail $script] printed a Tcl traceback:\n[string range $out 0 600]"
    }
    return $r
}

proc verdict {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "absent"} }

# Rows that must FAIL and rows that must still PASS (a fault fails only its rows).
proc expect_rows {out fail pass} {
    set v [row_verdicts $out]
    foreach r $fail {
        if {[verdict $v $r] ne "FAIL"} { error "row $r should FAIL, got [verdict $v $r]\n[string range $out 0 1500]" }
    }
    foreach r $pass {
        if {[verdict $v $r] ne "PASS"} { error "row $r should still PASS, got [verdict $v $r]\n[string range $out 0 1500]" }
    }
    return 1
}

# A fingerprint of a folder (names, sizes, mtimes, permissions): a grader
# writes nothing into and deletes nothing from a submission.
proc tree_state {dir} {
    if {![file exists $dir]} { return absent }
    return [lsort [split [exec find $dir -printf "%P %s %T@ %m\n"] \n]]
}

set files [expr {$argc ? $argv : [lsort [glob -directory $here test_*.tcl]]}]
# test_faults.tcl plants faults into the layouts the lab stages built (it
# builds what is missing itself): it runs last
set i [lsearch $files *test_faults.tcl]
if {$i >= 0 && !$argc} { set files [concat [lreplace $files $i $i] [lindex $files $i]] }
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

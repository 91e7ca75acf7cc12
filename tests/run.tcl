#!/usr/bin/env tclsh
# Test runner for `make test`.  Sources every tests/test_*.tcl (or the ones
# named on the command line); each file declares checks with `test`.
# Ends with the plain line "N passed, N failed".
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl

# a line at a time, also into a log file: tests/run_split.sh shows each verdict as it comes
fconfigure stdout -buffering line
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

# Rows printed by ivdl::rcx::rows for an R+C netlist, the C-only netlist of its flat
# extraction and (optional) the C-only netlist figures are read from: {verdicts output}.
proc rcx_rows {rc conly {block leaf} {fig ""}} {
    set ch [open |[list tclsh << "
        lappend auto_path [list [file join $::here .. lib]]
        package require ivdl
        ivdl::rcx::rows [list $rc] [list $conly] [list $block] [list $fig]
    "] r]
    set out [read $ch]
    catch {close $ch}
    return [list [row_verdicts $out] $out]
}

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

# ---- the open list (spec/open.tcl) and the reference behind each known-bad case
# Rows a grader printed, as dicts {verdict id measured cond} (the conditions follow
# the brief's figure: "(brief: FIGURE)  CONDITIONS"; measured: the printed text
# before the limit, as shown, with its note).
proc printed_rows {out} {
    set l {}
    foreach line [split $out \n] {
        if {![regexp {^(PASS|FAIL)\s+(\S+)\s+(.*)$} $line -> v id rest]} continue
        set b [string first "(brief: " $rest]
        set e [expr {$b < 0 ? -1 : [string first ")  " $rest $b]}]
        set cond [expr {$e < 0 ? "" : [string trim [string range $rest $e+3 end]]}]
        set shown [string trim [string range $rest 0 [expr {$b < 0 ? "end" : $b - 1}]]]
        if {![catch {ivdl::spec::limit_text $id} lt] && [string match "*$lt" $shown]} {
            set shown [string trim [string range $shown 0 end-[string length $lt]]]
        }
        lappend l [dict create verdict $v id $id measured $shown cond $cond]
    }
    return $l
}

# A reference run's rows (a -save file's, or printed ones) held against the open
# list: every FAIL listed with its figure, no listed row PASSing.  The entries it
# confirmed are kept for the runner's closing check (every `source test` entry
# confirmed by some test).  Errors with the problems, one per line.
set ::open_confirmed {}
proc open_check {rows} {
    lassign [ivdl::open::check $rows] problems confirmed
    lappend ::open_confirmed {*}$confirmed
    if {[llength $problems]} { error "against spec/open.tcl:\n  [join $problems "\n  "]" }
    foreach k $confirmed { puts "      listed open, confirmed: [lindex $k 0] at '[lindex $k 1]'" }
    return 1
}
proc saved_rows {file} {
    if {![file exists $file]} { error "no rows saved in $file" }
    return [ivdl::rows::read_saved [list $file]]
}

# The graders' present rows: a reference run's saved rows file, kept as
# build/results/NAME.rows (the names `make` saves under) for the check of the
# hand-over datasheet after both runners (tests/test_datasheet.tcl).
proc present_rows {name file} {
    if {![file isfile $file]} { error "no rows saved in $file" }
    file copy -force $file [file join [ivdl::build results] $name.rows]
}

# Each lab's reference rows, as its reference test graded them in this run.
set ::reference_rows {}
proc reference_rows {lab rows} { dict set ::reference_rows $lab $rows }

# A known-bad case proves a row only where the reference PASSes it: for every
# row in FAIL, the case must FAIL it at some condition where the reference,
# graded in the same run form, PASSes the same row.  Where the reference's row
# is on the open list the test says so; the case must then be graded at a point
# the reference holds.  OUT: the case's grader output.
proc proven_where_reference_passes {lab out fail} {
    if {![dict exists $::reference_rows $lab]} {
        error "the $lab reference was not graded in this run: a known-bad case proves nothing without it"
    }
    set ref {}
    foreach r [dict get $::reference_rows $lab] {
        set k [list [dict get $r id] [dict get $r cond]]
        if {![dict exists $ref $k] || [dict get $r verdict] ne "PASS"} { dict set ref $k [dict get $r verdict] }
    }
    set case [printed_rows $out]
    foreach id $fail {
        set conds [lsort -unique [lmap r $case { expr {[dict get $r id] eq $id && [dict get $r verdict] eq "FAIL" ? [dict get $r cond] : [continue]} }]]
        if {![llength $conds]} { error "$id: the case does not FAIL it" }
        set proven {}; set why {}
        foreach c $conds {
            set k [list $id $c]
            if {![dict exists $ref $k]} {
                lappend why "the reference was not graded at '$c'"
            } elseif {[dict get $ref $k] eq "PASS"} {
                lappend proven $c
            } elseif {[llength [ivdl::open::entry $id $c]]} {
                lappend why "the reference FAILs at '$c' too (on the open list)"
            } else {
                lappend why "the reference FAILs at '$c' too"
            }
        }
        foreach w $why { puts "      $id: $w" }
        if {![llength $proven]} { error "$id: the case FAILs it only where the reference does not PASS it" }
        puts "      $id: FAILs at '[lindex $proven 0]', where the reference PASSes"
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
    puts "== $::runner(name) ([expr {[clock seconds] - $t0}] s)"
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
# the open entries this run confirmed, for tests/run_split.sh's closing check
if {[info exists ::env(IVDL_OPEN_CONFIRMED)] && $::env(IVDL_OPEN_CONFIRMED) ne ""} {
    set fh [open $::env(IVDL_OPEN_CONFIRMED) w]
    foreach k [lsort -unique $::open_confirmed] { puts $fh [list $k] }
    close $fh
}
# run alone (not one runner of tests/run_split.sh): the open list before the closing line
if {![info exists ::env(IVDL_OPEN_CONFIRMED)]} {
    set st {}
    foreach k $::open_confirmed { dict set st $k "confirmed by this run" }
    ivdl::open::print $st
}
if {[llength $::failures]} { puts "failures: [join $::failures {, }]" }
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0 || $::passed == 0}]

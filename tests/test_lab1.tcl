# Lab 1: the grader on the reference (all PASS), the template (FAIL,
# readable), every known-bad case (FAILs on its row and only there), and the
# bad inputs a careless student hands in.
set lab1_dir [file normalize [file join $here .. labs lab1-delaycell]]
set lab1_grader [file join $lab1_dir grade.tcl]
source [file join $here cases lab1 cases.tcl]
set casedir [ivdl::build cases lab1]

# A fingerprint of a folder (names, sizes, mtimes, permissions) to prove
# the grader wrote nothing into and deleted nothing from the submission.
proc tree_print {dir} {
    set out {}
    foreach f [lsort [split [exec find $dir -printf "%P %s %T@ %m\n"] \n]] { lappend out $f }
    return $out
}

# Grade DIR, check the exit code and that no Tcl traceback leaked out.
proc grade_lab1 {dir} {
    lassign [run_tcl $::lab1_grader -work [file join $::casedir work [file tail $dir]] $dir] code out
    if {[regexp {while executing|invoked from within} $out]} {
        error "grader printed a Tcl traceback:\n[string range $out 0 600]"
    }
    return [list $code $out]
}

proc expect_rows {out fail pass} {
    set v [row_verdicts $out]
    foreach r $fail {
        if {![dict exists $v $r] || [dict get $v $r] ne "FAIL"} { error "row $r should FAIL, got [dict_get_or $v $r]" }
    }
    foreach r $pass {
        if {![dict exists $v $r] || [dict get $v $r] ne "PASS"} { error "row $r should still PASS (fault must fail only its own rows)" }
    }
    return 1
}
proc dict_get_or {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "absent"} }

test "lab1: reference grades all PASS" {
    set before [tree_print [file join $lab1_dir reference]]
    lassign [grade_lab1 [file join $lab1_dir reference]] code out
    set v [row_verdicts $out]
    set rows {cell_dc_gain cell_delay cell_offset leaf_drc_magic leaf_drc_klayout leaf_lvs}
    foreach r $rows { if {[dict_get_or $v $r] ne "PASS"} { error "row $r: [dict_get_or $v $r]\n$out" } }
    expr {$code == 0 && [tree_print [file join $lab1_dir reference]] eq $before}
}

test "lab1: untouched template FAILs with readable reasons" {
    lassign [grade_lab1 [file join $lab1_dir template]] code out
    set v [row_verdicts $out]
    # the template's sizes are TODOs: layout rows say so
    expr {$code == 1 && [dict_get_or $v leaf_lvs] eq "FAIL" && [regexp {TODO} $out]}
}

foreach c [lab1_cases] {
    set name [dict get $c name]
    test "lab1 known-bad $name: [dict get $c why]" {
        set d [file join $casedir $name]
        lab1_case_make $name $d
        lassign [grade_lab1 $d] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]}
    }
}

test "lab1: the xschem schematic netlists headless to the reference circuit (LVS with sizes)" {
    lassign [run_tcl [file join $lab1_dir reference check_schematic.tcl] [ivdl::build cases lab1 schematic]] code out
    expr {$code == 0 && [string match "*SCHEMATIC match*" $out]}
}
test "lab1: a schematic with one width changed is caught" {
    set d [ivdl::build cases lab1 schematic_bad]
    file copy -force [file join $lab1_dir reference delaycell.sch] [file join $lab1_dir reference delaycell.sym] $d
    set f [file join $d delaycell.sch]
    set fh [open $f r]; set t [read $fh]; close $fh
    if {![regsub {(\{name=MB1\nL=[0-9.]+\nW=)[0-9.]+} $t {\199} t]} { error "MB1 width not found in the schematic" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    lassign [run_tcl [file join $lab1_dir reference check_schematic.tcl] [file join $d work] [file join $d delaycell.sch]] code out
    expr {$code == 1 && [string match "*property*" $out]}
}

test "lab1: hand analysis regenerates the committed hand-analysis.md and the derived limits in the spec table" {
    set out [file join [ivdl::build cases lab1] hand-analysis.md]
    lassign [run_tcl [file join $lab1_dir hand_analysis.tcl] -md $out] code log
    if {$code != 0} { error "hand_analysis.tcl failed:\n[string range $log end-800 end]" }
    set fig {}
    foreach line [split $log \n] { if {[regexp {^  (\S+)\s+(\S+)$} $line -> k v]} { dict set fig $k $v } }
    set fh [open $out r]; set new [read $fh]; close $fh
    set fh [open [file join $lab1_dir hand-analysis.md] r]; set old [read $fh]; close $fh
    if {$new ne $old} { error "hand-analysis.md is stale: run make" }
    # the derived rows hold the analysis' numbers (offset: the analysis may only loosen)
    expr {[ivdl::spec::limit cell_dc_gain] == [dict get $fig gain_row_limit] &&
          [ivdl::spec::limit cell_delay] eq [list [dict get $fig tpd_window_lo_ps] [dict get $fig tpd_window_hi_ps]] &&
          [ivdl::spec::limit cell_offset] <= [dict get $fig vos_limit_mV]}
}

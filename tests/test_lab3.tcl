# Lab 3: the grader on the reference (all PASS), the template (FAIL,
# readable), and every known-bad case (FAILs on its row and only there).
set lab3_dir [file normalize [file join $here .. labs lab3-prescaler]]
set lab3_grader [file join $lab3_dir grade.tcl]
source [file join $here cases lab3 cases.tcl]
set lab3_casedir [ivdl::build cases lab3]

proc grade_lab3 {dir} {
    lassign [run_tcl $::lab3_grader -work [file join $::lab3_casedir work [file tail $dir]] $dir] code out
    if {[regexp {while executing|invoked from within} $out]} {
        error "grader printed a Tcl traceback:\n[string range $out 0 600]"
    }
    return [list $code $out]
}
proc lab3_get {d k} { expr {[dict exists $d $k] ? [dict get $d $k] : "absent"} }

test "lab3: reference grades all PASS" {
    set ref [file join $lab3_dir reference]
    set before [exec find $ref -printf "%P %s %T@ %m\n"]
    lassign [grade_lab3 $ref] code out
    set v [row_verdicts $out]
    foreach r {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin} {
        if {[lab3_get $v $r] ne "PASS"} { error "row $r: [lab3_get $v $r]\n$out" }
    }
    expr {$code == 0 && [exec find $ref -printf "%P %s %T@ %m\n"] eq $before}
}

test "lab3: untouched template FAILs with readable reasons" {
    lassign [grade_lab3 [file join $lab3_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [lab3_get $v prescaler_ratio] eq "FAIL" && [regexp {TODO} $out]}
}

foreach c [lab3_cases] {
    set name [dict get $c name]
    test "lab3 known-bad $name: [dict get $c why]" {
        set d [file join $lab3_casedir $name]
        lab3_case_make $name $d
        lassign [grade_lab3 $d] code out
        set v [row_verdicts $out]
        foreach r [dict get $c fail] {
            if {[lab3_get $v $r] ne "FAIL"} { error "row $r should FAIL, got [lab3_get $v $r]" }
        }
        foreach r [dict get $c pass] {
            if {[lab3_get $v $r] ne "PASS"} { error "row $r should still PASS, got [lab3_get $v $r]" }
        }
        expr {$code == 1}
    }
}

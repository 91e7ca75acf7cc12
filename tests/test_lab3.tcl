# Lab 3: the grader on the reference (all PASS), the template (FAIL,
# readable), and every known-bad case (FAILs on its row and only there).
set lab3_dir [file normalize [file join $here .. labs lab3-prescaler]]
set lab3_grader [file join $lab3_dir grade.tcl]
source [file join $here cases lab3 cases.tcl]
set lab3_casedir [ivdl::build cases lab3]

proc grade_lab3 {dir args} {
    grade $::lab3_grader {*}$args -work [file join $::lab3_casedir work [file tail $dir]] $dir
}

test "lab3: reference grades all PASS" {
    set ref [file join $lab3_dir reference]
    set before [tree_state $ref]
    lassign [grade_lab3 $ref] code out
    set v [row_verdicts $out]
    foreach r {prescaler_ratio prescaler_glitch prescaler_current prescaler_timing_margin} {
        if {[verdict $v $r] ne "PASS"} { error "row $r: [verdict $v $r]\n$out" }
    }
    expr {$code == 0 && [tree_state $ref] eq $before}
}

test "lab3: untouched template FAILs with readable reasons" {
    lassign [grade_lab3 [file join $lab3_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [verdict $v prescaler_ratio] eq "FAIL" && [regexp {TODO} $out]}
}

foreach c [lab3_cases] {
    set name [dict get $c name]
    test "lab3 known-bad $name: [dict get $c why]" {
        set d [file join $lab3_casedir $name]
        lab3_case_make $name $d
        lassign [grade_lab3 $d -corners typical] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]}
    }
}

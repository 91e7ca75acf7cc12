# Lab 2: the grader on the reference (every row PASSes or is on spec/open.tcl), the
# template (FAIL, readable), and every known-bad case (FAILs on its row, not elsewhere,
# at a point where the reference PASSes it).
set lab2_dir [file normalize [file join $here .. labs lab2-ilfd]]
set lab2_grader [file join $lab2_dir grade.tcl]
source [file join $here cases lab2 cases.tcl]
set lab2_casedir [ivdl::build cases lab2]

proc grade_lab2 {dir args} {
    grade $::lab2_grader {*}$args -work [file join $::lab2_casedir work [file tail $dir]] $dir
}

# the band rules of the short form and of tools/ilfd_sizing_study.tcl, on made-up lock results
source [file join $lab2_dir benches ilfd_bench.tcl]
test "lab2: the checked band is the locked run around the point nearest 2.0 GHz; the common band their overlap" {
    set fins {1.6e9 1.8e9 2.0e9 2.2e9 2.4e9}
    set res {}
    foreach f $fins x {1 0 1 1 0} { dict set res [list a $f] [dict create lock $x] }
    foreach f $fins x {0 0 0 0 0} { dict set res [list b $f] [dict create lock $x] }
    foreach f $fins x {1 1 1 0 1} { dict set res [list c $f] [dict create lock $x] }
    set got [lmap t {a b c} { ilfd::checked_band $res $t $fins }]
    if {$got ne {{2.0 2.2} {0 0} {1.6 2.0}}} { error "checked bands: $got" }
    set cb [list [ilfd::common_band [lrange $got 0 0]] [ilfd::common_band [list [lindex $got 0] [lindex $got 2]]] [ilfd::common_band $got]]
    if {$cb ne {{2.0 2.2} {2.0 2.0} {0 0}}} { error "common bands: $cb" }
    expr 1
}

# CI grades the reference and the known-bad cases at tt (IVDL_CORNERS=typical), the lock
# checked at one input frequency: an RC-extracted lock run costs ~3.5 CPU-min, and the
# known-bad case must be graded at a point the reference holds (its lock row at the
# short form's 1.6/2.0/2.4 GHz is on the open list), so both run at the cases' point.
# Rows that FAIL are held against spec/open.tcl (the PVT rows are not run in CI).
set lab2_fins [lsort -unique [lmap c [lab2_cases] { dict get $c fins }]]
test "lab2: reference at tt, lock checked at $lab2_fins GHz: every row PASSes or is on the open list" {
    set ref [file join $lab2_dir reference]
    set before [tree_state $ref]
    set save [file join $lab2_casedir reference.rows]
    lassign [grade_lab2 $ref -corners typical -fins $lab2_fins -save $save] code out
    set rows [saved_rows $save]
    set seen [lsort -unique [lmap e $rows { dict get $e id }]]
    foreach r {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current ilfd_area ilfd_lvs ilfd_drc_klayout ilfd_drc_magic ilfd_layout_check rcx_net_c rcx_terminals} {
        if {$r ni $seen} { error "row $r missing\n$out" }
    }
    open_check $rows
    reference_rows lab2 $rows
    set nfail [llength [lmap e $rows { expr {[dict get $e verdict] eq "PASS" ? [continue] : 1} }]]
    expr {$code == ($nfail ? 1 : 0) && [tree_state $ref] eq $before}
}

test "lab2: untouched template FAILs with readable reasons" {
    lassign [grade_lab2 [file join $lab2_dir template]] code out
    set v [row_verdicts $out]
    expr {$code == 1 && [verdict $v ilfd_lock_range] eq "FAIL" && [verdict $v ilfd_lvs] eq "FAIL" && [regexp {TODO} $out]}
}

test "lab2: a block with an ideal element inside is refused" {
    set d [file join $lab2_casedir ideal_cap]
    lab2_copy_ref $d
    set fh [open [file join $d ilfd.spice] a]; puts $fh ""; close $fh
    lab2_edit [file join $d ilfd.spice] {^(\.ends ilfd)} "CX o1p VSS 10f\n\\1"
    lassign [grade_lab2 $d -corners typical] code out
    expr {$code == 1 && [regexp {not a kit device} $out]}
}

foreach c [lab2_cases] {
    set name [dict get $c name]
    test "lab2 known-bad $name: [dict get $c why]" {
        set d [file join $lab2_casedir $name]
        lab2_case_make $name $d
        lassign [grade_lab2 $d -corners typical -fins [dict get $c fins]] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab2 $out [dict get $c fail]]}
    }
}

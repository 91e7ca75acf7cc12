# Lab 2: the grader on the reference (all PASS except the pinned known-open rows), the
# template (FAIL, readable), and every known-bad case (FAILs on its row, not elsewhere).
set lab2_dir [file normalize [file join $here .. labs lab2-ilfd]]
set lab2_grader [file join $lab2_dir grade.tcl]
source [file join $here cases lab2 cases.tcl]
set lab2_casedir [ivdl::build cases lab2]

proc grade_lab2 {dir args} {
    grade $::lab2_grader {*}$args -work [file join $::lab2_casedir work [file tail $dir]] $dir
}

# Rows of the reference that FAIL today, each an open design problem (handout.md, "State"):
# the test pins the list exactly: a fix must remove its line, a new failure fails the test.
# Graded at typical (IVDL_CORNERS=typical: lock checked at the row's edges 1.6 and 2.4 GHz),
# the PVT rows are "not measured" FAILs, one per view: the two ilfd_common_band lines are
# those, not design failures.  The tt lock row of the RC-extracted array is open since the
# extraction counts each capacitance once (issue 14: before, every net's coupling C was
# counted again to VSS, 673 fF in all against 421 fF): the lighter array runs faster and
# locks /8 at tt from 2.0 GHz (1.95 GHz divides by ~7) up to 3.2 GHz (3.4 does not lock),
# not 1.6-2.4; it needs re-centring (more node C or weaker loads), not done here.
set lab2_known_open {
    {ilfd_common_band {schematic + 40 fF/phase parasitic estimate}}
    {ilfd_common_band RC-extracted}
    {ilfd_lock_range {tt_1.8V_27C, RC-extracted}}
}

# CI budget: the reference's RC-extracted transients cost ~12 min on 2 cores, as much as the
# known-bad case below, which runs the same benches on the same array; CI (short form) runs the
# known-bad case, `IVDL_FORM=full tclsh tests/run.tcl tests/test_lab2.tcl` runs this one too
# (and `make` grades the reference in full).
if {[ivdl::form] eq "full"} {
test "lab2: reference grades all PASS except the listed known-open rows" {
    set ref [file join $lab2_dir reference]
    set before [tree_state $ref]
    set save [file join $lab2_casedir reference.rows]
    # graded at typical (the PVT rows then FAIL as not run, pinned below): the 4-point
    # short form of the RC-extracted array costs ~60 CPU-min, over CI's 60-minute budget on
    # 2 cores; `make` runs the full form at all 16 points
    lassign [grade_lab2 $ref -corners typical -save $save] code out
    set fh [open $save r]; set rows [split [string trim [read $fh]] \n]; close $fh
    set failing {}; set seen {}
    foreach line $rows {
        set e [lindex $line 0]
        dict set seen [dict get $e id] 1
        if {[dict get $e verdict] ne "PASS"} { lappend failing [list [dict get $e id] [dict get $e cond]] }
    }
    foreach r {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current ilfd_area ilfd_lvs ilfd_drc_klayout ilfd_layout_check} {
        if {![dict exists $seen $r]} { error "row $r missing\n$out" }
    }
    if {[lsort -unique $failing] ne [lsort -unique $lab2_known_open]} { error "failing rows $failing, known open $lab2_known_open\n$out" }
    expr {$code == ([llength $lab2_known_open] ? 1 : 0) && [tree_state $ref] eq $before}
}
} else {
    puts "note  lab2 reference grade runs in the full form only (IVDL_FORM=full), see test_lab2.tcl"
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
        lassign [grade_lab2 $d -corners typical] code out
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]}
    }
}

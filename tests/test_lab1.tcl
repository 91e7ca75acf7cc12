# Lab 1: the grader on the reference (all PASS), the template (FAIL,
# readable), every known-bad case (FAILs on its row and only there), and the
# bad inputs a careless student hands in.
set lab1_dir [file normalize [file join $here .. labs lab1-delaycell]]
set lab1_grader [file join $lab1_dir grade.tcl]
source [file join $here cases lab1 cases.tcl]
set casedir [ivdl::build cases lab1]

proc grade_lab1 {dir args} {
    grade $::lab1_grader {*}$args -work [file join $::casedir work [file tail $dir]] $dir
}

# Rows of the reference that FAIL today, each a known open design problem
# (issue 3/4 notes).  The test pins this list exactly: a fix must remove its line, a new
# failure fails the test.  The leaf was re-sized for the Lab 3 converter load (latch as wide as
# pair 1, loads 5/0.15 um; hand_sizing.tcl): the RC-extracted leaf sits in the delay window
# (583.2 ps at tt with each C counted once and the devices behind their wiring R, issue 14;
# 569.4 ps with the old double-counted C and dead-end R stubs) and so does the schematic leaf
# at tt (450 ps); at the extremes the schematic
# leaf, without its junction and internal wiring C, is outside it: 336.9 ps at ss/1.62 V/125 C
# and 402.2 ps at ff/1.98 V/-40 C against 417-625 ps (with the Lab 2 bias diode at L = 0.18,
# issue 4; 250.5 / 406.5 ps before).  The offset row is the price of the small
# (L = 0.15, W = 2 um) pairs and the latch: max |Vos| 46.0 mV (sigma 17.9 mV, 30 runs, seed 1)
# against 22 mV.
set lab1_known_open {
    {cell_delay ss_1.62V_125C}
    {cell_delay ff_1.98V_-40C}
    {cell_offset {tt_mm 1.8V 27C seed 1}}
}

test "lab1: reference grades all PASS except the listed known-open rows" {
    set before [tree_state [file join $lab1_dir reference]]
    set save [file join $casedir reference.rows]
    lassign [grade_lab1 [file join $lab1_dir reference] -save $save] code out
    set fh [open $save r]; set rows [split [string trim [read $fh]] \n]; close $fh
    set failing {}
    set seen {}
    foreach line $rows {
        set e [lindex $line 0]
        dict set seen [dict get $e id] 1
        if {[dict get $e verdict] ne "PASS"} { lappend failing [list [dict get $e id] [dict get $e cond]] }
    }
    foreach r {cell_dc_gain cell_delay cell_offset leaf_drc_magic leaf_drc_klayout leaf_lvs rcx_net_c rcx_terminals} {
        if {![dict exists $seen $r]} { error "row $r missing" }
    }
    # the leaf's R+C netlist passes its check (rows not in the known-open list: they PASS),
    # and the RC-extracted figures are measured on it
    foreach line $rows {
        set e [lindex $line 0]
        if {[dict get $e id] in {rcx_net_c rcx_terminals}} {
            if {[dict get $e cond] ne "leaf, R+C vs C-only" || [dict get $e verdict] ne "PASS"} {
                error "[dict get $e id] [dict get $e verdict] at [dict get $e cond]\n$out"
            }
        }
        if {[string match "*RC-extracted" [dict get $e cond]]} { dict set seen rc_[dict get $e id] 1 }
    }
    foreach r {cell_dc_gain cell_delay} {
        if {![dict exists $seen rc_$r]} { error "no RC-extracted $r row\n$out" }
    }
    if {[lsort $failing] ne [lsort $lab1_known_open]} { error "failing rows $failing, known open $lab1_known_open\n$out" }
    expr {$code == 1 && [tree_state [file join $lab1_dir reference]] eq $before}
}

test "lab1: untouched template FAILs with readable reasons" {
    lassign [grade_lab1 [file join $lab1_dir template]] code out
    set v [row_verdicts $out]
    # the template's sizes are TODOs: layout rows say so
    expr {$code == 1 && [verdict $v leaf_lvs] eq "FAIL" && [regexp {TODO} $out]}
}

foreach c [lab1_cases] {
    set name [dict get $c name]
    test "lab1 known-bad $name: [dict get $c why]" {
        set d [file join $casedir $name]
        lab1_case_make $name $d
        lassign [grade_lab1 $d -corners typical] code out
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

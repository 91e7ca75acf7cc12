# Lab 1: the grader on the reference (every row PASSes or is on spec/open.tcl),
# the template (FAIL, readable), every known-bad case (FAILs on its row and only
# there, where the reference PASSes it), and the schematic and hand analysis.
set lab1_dir [file normalize [file join $here .. labs lab1-delaycell]]
set lab1_grader [file join $lab1_dir grade.tcl]
source [file join $here cases lab1 cases.tcl]
set casedir [ivdl::build cases lab1]

proc grade_lab1 {dir args} {
    grade $::lab1_grader {*}$args -work [file join $::casedir work [file tail $dir]] $dir
}

test "lab1: reference: every row PASSes or is on the open list (spec/open.tcl); rcx rows PASS; RC-extracted rows measured" {
    set before [tree_state [file join $lab1_dir reference]]
    set save [file join $casedir reference.rows]
    lassign [grade_lab1 [file join $lab1_dir reference] -save $save] code out
    set rows [saved_rows $save]
    present_rows lab1 $save
    set seen {}
    foreach e $rows { dict set seen [dict get $e id] 1 }
    foreach r {cell_dc_gain cell_delay cell_offset leaf_drc_magic leaf_drc_klayout leaf_lvs rcx_net_c rcx_terminals} {
        if {![dict exists $seen $r]} { error "row $r missing" }
    }
    # the leaf's R+C netlist passes its check, and the RC-extracted figures are measured on it
    foreach e $rows {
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
    open_check $rows
    reference_rows lab1 $rows
    set nfail [llength [lmap e $rows { expr {[dict get $e verdict] eq "PASS" ? [continue] : 1} }]]
    expr {$code == ($nfail ? 1 : 0) && [tree_state [file join $lab1_dir reference]] eq $before}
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
        expr {$code == 1 && [expect_rows $out [dict get $c fail] [dict get $c pass]]
              && [proven_where_reference_passes lab1 $out [dict get $c fail]]}
    }
}

# LVS at its edges (issue 36): the reference with each case file as its
# delaycell.spice (pins swapped on the .subckt line, a W or L just past or just
# inside the kit's netgen tolerance); leaf_lvs says what lvs_edges_expect worked
# out, for LVS's own reason, and the layout rows PASS
source [file join $here cases lvs_edges.tcl]
dict for {n f} [lvs_edges_files] {
    set e [lvs_edges_expect [file join $lab1_dir reference delaycell.spice] $f delaycell]
    test "lab1 LVS edge [file rootname $n]: leaf_lvs [expr {$e eq "match" ? "PASSes" : "FAILs on $e"}], the DRC rows PASS" {
        set d [file join $casedir lvs_edge_[file rootname $n]]
        lab1_copy_ref $d
        file copy -force $f [file join $d delaycell.spice]
        lassign [grade_lab1 $d -corners typical] code out
        set line [lsearch -inline -regexp [split $out \n] {^(PASS|FAIL)\s+leaf_lvs\s}]
        set drc {leaf_drc_magic leaf_drc_klayout}
        switch -- $e {
            match    { expect_rows $out {} [concat leaf_lvs $drc] }
            pins     { expect_rows $out leaf_lvs $drc; set re {mismatch \((?:[^)]*; )?pin order differs} }
            property { expect_rows $out leaf_lvs $drc; set re {mismatch \((?:[^)]*; )?device property} }
        }
        if {$e ne "match" && ![regexp $re $line]} { error "leaf_lvs fails for another reason: $line" }
        expr {$e eq "match" || ($code == 1 && [proven_where_reference_passes lab1 $out leaf_lvs])}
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

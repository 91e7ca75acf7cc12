# Lab 5 hand-over: the grader on the reference (every row PASSes or is on
# spec/open.tcl; the whole divider is assembled and signed off by divider_flow.tcl,
# see tests/test_lab5_divider.tcl), the template (FAIL with its TODO), and the
# known-bad cases (generated at test time from the reference,
# tests/cases/lab5/cases.tcl), each proven where the reference PASSes.
set lab5_dir [file normalize [file join $here .. labs lab5-handover]]
set lab5_grader [file join $lab5_dir grade.tcl]
source [file join $here cases lab5 cases.tcl]
source [file join $lab5_dir handover.tcl]
set lab5_casedir [ivdl::build cases lab5]

proc grade_lab5 {dir args} {
    grade $::lab5_grader {*}$args -work [file join $::lab5_casedir work [file tail $dir]] $dir
}

# The Lab 4 counters' routed layout, which the hand-over takes from a Lab 4 run (test_lab4
# leaves it in this runner; run alone, this P&R makes it, ~1.5 min): its LEF row needs it.
proc lab5_counters_layout {} {
    if {[lab5::layout_of divider_counters] ne ""} return
    lassign [run_tcl [file join $::here .. labs lab4-divider counters_flow.tcl] -work [ivdl::build test lab4 reference] -steps pnr] code out
    if {[lab5::layout_of divider_counters] eq ""} { error "no routed counters layout: [string range $out end-400 end]" }
}

# The rows of a grader's output: list of {verdict id rest-of-line}
proc lab5_rows {out} {
    set l {}
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL)\s+(\S+)\s+(.*)$} $line -> v id rest]} { lappend l [list $v $id $rest] }
    }
    return $l
}

set lab5_ref_out ""
test "lab5: reference: sequence matches ngspice at N=512 and 519; LEF and symbol rows PASS where the layout exists" {
    # a fresh transistor-level run (no cached result) for the reference
    foreach d [glob -nocomplain -directory [ivdl::build lab5 seq] -type d *] { file delete -force [file join $d cache] }
    lab5_counters_layout
    set ref [file join $lab5_dir reference]
    set before [tree_state $ref]
    set save [file join $lab5_casedir reference.rows]
    lassign [grade_lab5 $ref -save $save] code out
    set ::lab5_ref_out $out
    set rows [saved_rows $save]
    present_rows lab5 $save
    open_check $rows
    reference_rows lab5 $rows
    set nseq [llength [lmap r $rows { expr {[dict get $r id] eq "handover_sequence" ? 1 : [continue]} }]]
    if {$nseq != 2} { error "expected 2 handover_sequence rows, got $nseq\n$out" }
    if {[lab5::layout_of delaycell] ne "" && ![regexp -line {^PASS  handover_symbol .*delaycell\.sym} $out]} { error "the leaf's symbol check did not PASS\n$out" }
    # the ILFD (Lab 2), prescaler (Lab 3) and whole-divider layouts are signed off:
    # their symbol rows (= .subckt = xschem = layout ports = extracted LVS netlist)
    # and LEF rows PASS
    foreach {b lab} {ilfd lab2 prescaler lab3 divider lab4} {
        if {[lab5::layout_of $b] eq ""} { error "$b: [lab5::missing_layout $b]" }
        if {![regexp -line "^PASS  handover_symbol .*= LVS netlist.*$b\\.sym" $out]} { error "the $b symbol row did not PASS with the LVS netlist\n$out" }
        if {![regexp -line "^PASS  handover_lef .*$b \\($lab\\)" $out]} { error "the $b LEF row did not PASS\n$out" }
    }
    foreach id {handover_sequence handover_lef handover_datasheet} {
        if {![regexp -line "^PASS  $id" $out]} { error "no PASS row $id\n$out" }
    }
    # side-by-side print of both sides
    if {![regexp {Verilog\s+32\s+33} $out] || ![regexp {ngspice\s+32\s+33} $out]} { error "no side-by-side sequence print\n$out" }
    set nfail [llength [lmap e $rows { expr {[dict get $e verdict] eq "PASS" ? [continue] : 1} }]]
    expr {$code == ($nfail ? 1 : 0) && [tree_state $ref] eq $before}
}

test "lab5: untouched template FAILs the sequence with its TODO" {
    lassign [grade_lab5 [file join $lab5_dir template]] code out
    expr {$code == 1 && [regexp -line {^FAIL  handover_sequence .*TODO} $out]}
}

# the Lab 1 leaf's layout (drawn by the Lab 1 reference script when no
# grader left one) and its LEF, for the LEF cases
proc lab5_leaf {d} {
    set lay [lab5::layout_of delaycell]
    if {$lay eq ""} {
        set ld [file join $d leaf]
        file mkdir $ld
        set l1 [file join $::here .. labs lab1-delaycell reference]
        ivdl::eda::magic $ld [file join $l1 layout_delaycell.tcl] \
            [dict create IVDL_SIZES [file join $l1 sizes.tcl] IVDL_OUTDIR $ld]
        set lay [file join $ld delaycell.mag]
    }
    return [lab5::magic_view write delaycell [file join $d write] IVDL_LAYOUT $lay]
}

foreach c [lab5_cases] {
    set name [dict get $c name]
    test "lab5 known-bad $name: [dict get $c why]" {
        set d [file join $lab5_casedir $name]
        switch -- [dict get $c kind] {
            grade {
                set leaf_lef ""
                if {[string match lef_* $name]} { set leaf_lef [dict get [lab5_leaf [file join $lab5_casedir leaf_$name]] lef] }
                if {$name eq "ilfd_lef_wrong_direction"} {
                    # the ILFD's LEF from its signed-off layout (the Lab 2 flow, run or reused)
                    set lay [lab5::layout_of ilfd]
                    if {$lay eq ""} { error "no signed-off ILFD layout: [lab5::missing_layout ilfd]" }
                    set leaf_lef [dict get [lab5::layout_view ilfd $lay [file join $lab5_casedir ilfd_view]] lef]
                }
                lab5_case_make $name $d $leaf_lef
                lassign [grade_lab5 $d -corners typical] code out
                expect_rows $out [dict get $c fail] [dict get $c pass]
                proven_where_reference_passes lab5 $out [dict get $c fail]
                if {$name eq "symbol_pin_swapped" && ![regexp -line {^FAIL  handover_symbol .*symbol pins \{[^\}]*RST MC OUT\} != \.subckt.*prescaler\.sym} $out]} {
                    error "the swapped symbol did not fail on its pin order\n$out"
                }
                if {$name eq "lef_missing_pin_graded" && ![regexp -line {^FAIL  handover_lef .*submitted lef/delaycell\.lef: .*missing \{RFN\}.*delaycell \(lab1\)} $out]} {
                    error "the cut LEF did not fail on its missing pin\n$out"
                }
                if {$name eq "mc_one_period_late" && ![regexp {\^} $out]} { error "no difference marked in the side-by-side print\n$out" }
                if {$name eq "ilfd_lef_wrong_direction" && ![regexp -line {^FAIL  handover_lef .*submitted lef/ilfd\.lef: .*PIN RFP DIRECTION 'OUTPUT', the symbol says INPUT.*ilfd \(lab2\)} $out]} {
                    error "the ILFD LEF with a wrong direction did not fail on it\n$out"
                }
                expr {$code == 1}
            }
            lef {
                # the leaf's layout and LEF, then the LEF with a pin cut out
                set lv [lab5_leaf $d]
                lassign [lab5::lef_check [dict get $lv lef] delaycell $lv [file join $d good]] vgood notes
                if {$vgood ne "match"} { error "the good LEF does not match: $notes" }
                set bad [lab5_case_make $name [file join $d case] [dict get $lv lef]]
                lassign [lab5::lef_check $bad delaycell $lv [file join $d bad]] vbad notes
                expr {$vbad eq "mismatch" && [regexp {missing \{RFN\}} [join $notes]]}
            }
        }
    }
}

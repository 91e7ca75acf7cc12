# Lab 1 known-bad submissions, generated from the reference at test time.
# Each case: a name, how it is made from a copy of the reference, and the
# rows that must FAIL (and rows that must still PASS, so a case fails only
# for the right reason).
#
#   lab1_case_make NAME DIR   writes the submission for case NAME into DIR
#   lab1_cases                list of {name fail {rows} pass {rows} why}

set lab1_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab1-delaycell reference]]
set lab1_planter [file normalize [file join [file dirname [info script]] plant_fault.tcl]]

# no_guard_ring: with no tap the pfets' nwell floats (LVS mismatch); its R chain is an
# unlabelled net like any other, so the extracted netlist still passes its check (rcx
# rows).  A layout that fails LVS is not the cell: its RC-extracted figures are not
# simulated (every case that fails leaf_lvs; tests/test_lab1.tcl checks the rows say so).
proc lab1_cases {} {
    return {
        {name spacing_cut fail {leaf_drc_magic leaf_drc_klayout} pass {leaf_lvs cell_dc_gain}
         why "met1 spacing cut in the leaf: DRC fails in both tools"}
        {name load_wrong_width fail {leaf_lvs} pass {leaf_drc_klayout leaf_drc_magic}
         why "triode load M7 drawn at half width: LVS property error"}
        {name ring_tap_open fail {leaf_lvs} pass {leaf_drc_klayout}
         why "T1 wire cut in the layout: LVS fails"}
        {name outputs_shorted fail {leaf_lvs} pass {leaf_drc_klayout}
         why "OUTP and OUTN shorted in met1: LVS fails"}
        {name no_guard_ring fail {leaf_drc_magic leaf_lvs} pass {leaf_drc_klayout rcx_net_c rcx_terminals}
         why "taps / guard ring left out: Magic drc(full) tap rules fail"}
        {name sizes_disagree fail {leaf_lvs} pass {leaf_drc_magic leaf_drc_klayout}
         why "sizes.tcl has MB1 at another width than the schematic: LVS property error"}
        {name swapped_input_pair fail {leaf_lvs} pass {leaf_drc_magic leaf_drc_klayout}
         why "M1/M2 gates swapped in the schematic: the cell inverts and LVS fails"}
    }
}

proc lab1_copy_ref {dir} {
    file delete -force $dir
    file copy $::lab1_ref $dir
}
proc lab1_edit {file from to} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "case edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}

# A layout script that draws the reference, then plants a fault before saving.
proc lab1_fault_layout {dir kind {device XMB1}} {
    file rename [file join $dir layout_delaycell.tcl] [file join $dir layout_reference.tcl]
    set fh [open [file join $dir layout_delaycell.tcl] w]
    puts $fh [string map [list @KIND@ $kind @DEVICE@ $device @PLANTER@ $::lab1_planter] {
# known-bad case: the reference leaf with one planted fault (@KIND@)
rename quit ivdl_quit
proc quit {args} {}
source [file join [file dirname [info script]] layout_reference.tcl]
rename quit {}
rename ivdl_quit quit
load delaycell
set ::env(IVDL_FAULT_KIND) @KIND@
set ::env(IVDL_FAULT_DEVICE) @DEVICE@
source @PLANTER@
# the width fault edits a device cell: save it too
if {[info exists child]} { save $child }
save delaycell
quit -noprompt
}]
    close $fh
}

proc lab1_case_make {name dir} {
    lab1_copy_ref $dir
    switch -- $name {
        spacing_cut        { lab1_fault_layout $dir spacing }
        load_wrong_width {
            # the layout script draws M7 from its own copy of the sizes at half width;
            # sizes.tcl and the schematic keep the right width
            file copy [file join $dir sizes.tcl] [file join $dir sizes_drawn.tcl]
            set fh [open [file join $dir sizes_drawn.tcl] r]; set t [read $fh]; close $fh
            regexp -line {^\s*M7\s+\{w\s+([0-9.]+)} $t -> w
            lab1_edit [file join $dir sizes_drawn.tcl] {^(\s*M7\s+\{w\s+)[0-9.]+} "\\1[format %.2f [expr {$w / 2}]]"
            file rename [file join $dir layout_delaycell.tcl] [file join $dir layout_reference.tcl]
            set fh [open [file join $dir layout_delaycell.tcl] w]
            puts $fh {set ::env(IVDL_SIZES) [file join [file dirname [info script]] sizes_drawn.tcl]}
            puts $fh {source [file join [file dirname [info script]] layout_reference.tcl]}
            close $fh
        }
        ring_tap_open      { lab1_fault_layout $dir open }
        outputs_shorted    { lab1_fault_layout $dir short }
        no_guard_ring      { lab1_fault_layout $dir noguard }
        sizes_disagree {
            # the layout follows sizes.tcl, the schematic keeps its own MB1
            set f [file join $dir sizes.tcl]
            set fh [open $f r]; set t [read $fh]; close $fh
            regexp -line {^\s*MB1\s+\{w\s+([0-9.]+)} $t -> w
            lab1_edit $f {^(\s*MB1\s+\{w\s+)[0-9.]+} "\\1[format %.2f [expr {$w * 2}]]"
        }
        swapped_input_pair {
            lab1_edit [file join $dir delaycell.spice] {^(XM1 OUTN) INP } {\1 INN }
            lab1_edit [file join $dir delaycell.spice] {^(XM2 OUTP) INN } {\1 INP }
        }
        default { error "unknown lab1 case $name" }
    }
}

# Gain cases (issue 48): the reference with its pairs resized, graded at the grader's own
# corners (the gain row's kind changes with the corner).  `expect` gives, per condition, the
# gain row's verdict and what its note must say: monostable (A(0) is the figure), bistable
# (2 L / trip width, L the level a latched cell drives) or holds (a trip past L: the cell
# does not flip when a latched cell drives it; the figure then falls under 1).  The layout
# rows PASS: the reference's layout script draws the new sizes.
#   gain_monostable  issue 48's hand-in (shared/cases/c-lab1-gain-monostable/sub): input pair
#                    L = 1.5 um, latch at 0.42 um.  With the constant-gm bias of its day A(0)
#                    was 0.75 at tt and its ring died; on the reference's servo bias (issue 49:
#                    weaker loads) A(0) is about 6 at tt and its ring runs, at ss/1.62 V/125 C
#                    it is monostable under 1 and its ring dies, at ff bistable and running
#   latch_holds      input pair 0.42 um at L = 1 um against a latch of 4 um: the latch holds
#                    against a latched cell's level at every corner; its ring stands still
proc lab1_gain_cases {} {
    return {
        {name gain_monostable
         pairs {M1 {w 2.20 l 1.5 nf 1} M3 {w 0.42 l 0.15 nf 1}}
         expect {tt_1.8V_27C {PASS monostable} {tt_1.8V_27C RC-extracted} {PASS monostable}
                 ss_1.62V_125C {FAIL monostable} ff_1.98V_-40C {PASS bistable}}}
        {name latch_holds
         pairs {M1 {w 0.42 l 1 nf 1} M3 {w 4.00 l 0.15 nf 2}}
         expect {tt_1.8V_27C {FAIL holds} {tt_1.8V_27C RC-extracted} {FAIL holds}
                 ss_1.62V_125C {FAIL holds} ff_1.98V_-40C {FAIL holds}}}
    }
}
# The `sizes` dict of a sizes.tcl text (its `derived` figures left out).
proc lab1_sizes_of {text} {
    set si [interp create -safe]
    $si eval $text
    set s [$si eval {set sizes}]
    interp delete $si
    return $s
}
# The note's words for each kind (labs/lab1-delaycell/grade.tcl, gain_note).
proc lab1_gain_kind {note} {
    if {[string match "*monostable: A(0)*" $note]} { return monostable }
    if {[string match "*bistable*the ring stalls*" $note]} { return holds }
    if {[string match "*bistable*2 L / trip width*" $note]} { return bistable }
    return unknown
}
# Write gain case C into DIR: the reference with M1/M2 and M3/M4 (the pairs) at the case's
# sizes, in the schematic and in sizes.tcl alike.
proc lab1_gain_case_make {c dir} {
    lab1_copy_ref $dir
    foreach {dev s} [dict get $c pairs] {
        set twin [dict get {M1 M2 M3 M4} $dev]
        dict with s {
            foreach d [list $dev $twin] {
                lab1_edit [file join $dir delaycell.spice] "^(X$d \\S+ \\S+ \\S+ VSS sky130_fd_pr__nfet_01v8) W=\\S+ L=\\S+ nf=\\S+" \
                    "\\1 W=[format %g $w] L=[format %g $l] nf=$nf"
                lab1_edit [file join $dir sizes.tcl] "^(\\s*$d\\s+)\\{\[^\}\]*\\}" \
                    "\\1{w [format %.2f $w] l [format %g $l] nf $nf}"
            }
        }
    }
}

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
# rows) and the RC-extracted figures are simulated.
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
        {name no_guard_ring fail {leaf_drc_magic} pass {leaf_drc_klayout rcx_net_c rcx_terminals cell_dc_gain}
         why "taps / guard ring left out: Magic drc(full) tap rules fail"}
        {name sizes_disagree fail {leaf_lvs} pass {leaf_drc_magic leaf_drc_klayout}
         why "sizes.tcl has MB1 at another width than the schematic: LVS property error"}
        {name swapped_input_pair fail {leaf_lvs cell_delay} pass {leaf_drc_magic leaf_drc_klayout}
         why "M1/M2 gates swapped in the schematic: the cell inverts (delay ~3 ns) and LVS fails"}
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

# Layouts that CI plants faults into (lib/plant.tcl), one register call
# each.  Every fault is made at test time from the good layout.  To add a
# layout (Lab 2's ILFD array, Lab 3's prescaler): write a prepare proc that
# returns {cell mag|gds schematic} for the good layout and register it with
# the generic faults of lib/plant_magic.tcl (spacing/short/open by label),
# e.g.
#   ivdl::plant::register lab2_ilfd faults_lab2_prepare [faults_generic \
#       {net T1 layer metal1} {nets {T1 T2} layer metal1} {net T3 layer metal1}]
set faults_top [file normalize [file join [file dirname [info script]] .. .. ..]]
# lab4::counters_pins: the counters' interface order
source [file join $faults_top labs lab4-divider vlog2spice.tcl]
# lvs_edges_files, lvs_edges_expect: the issue-36 case files and what LVS must say of them
source [file join $faults_top tests cases lvs_edges.tcl]

# The four generic layout faults by label: spacing cut beside SPACING's wire,
# a bar shorting SHORT {A B}, the wire under OPEN cut.  Each arg is a dict
# {net N | nets {A B}, layer L}; OPEN may add {klayout RE}: the deck
# category the cut must raise (a pin stub cut off its net is floating metal,
# m3.x), else the deck count must stay the same.
proc faults_generic {spacing short open} {
    set rule(metal1) {met1\.2 ^m1\.2$}; set rule(metal2) {met2\.2 ^m2\.2$}
    set rule(metal3) {met3\.2 ^m3\.2$}; set rule(metal4) {met4\.2 ^m4\.2$}
    set rule(locali) {li\.3 ^li\.3$}
    lassign $rule([dict get $spacing layer]) rm rk
    return [list \
        [dict create name spacing_cut kind spacing args $spacing \
             expect [dict create lvs match drc_magic $rm drc_klayout $rk] \
             why "block [dict get $spacing layer] half a spacing rule from [dict get $spacing net]: DRC fails in Magic and KLayout, LVS still matches"] \
        [dict create name short kind short args $short \
             expect {lvs mismatch drc_magic same drc_klayout same} \
             why "[join [dict get $short nets] -] bridged in [dict get $short layer]: LVS mismatch"] \
        [dict create name open kind open args $open \
             expect [dict create lvs mismatch drc_magic same drc_klayout \
                         [expr {[dict exists $open klayout] ? [dict get $open klayout] : "same"}]] \
             why "[dict get $open net] wire cut in [dict get $open layer]: LVS mismatch"]]
}

# ---- Lab 1 leaf: drawn by the reference layout script; faults by the
# leaf's own planter (tests/cases/lab1/plant_fault.tcl, also used by the
# Lab 1 known-bad cases)
proc faults_lab1_prepare {dir} {
    set ref [file join $::faults_top labs lab1-delaycell reference]
    set lay [file join $dir layout]
    file delete -force $lay
    file mkdir $lay
    ivdl::eda::magic $lay [file join $ref layout_delaycell.tcl] \
        [dict create IVDL_SIZES [file join $ref sizes.tcl] IVDL_OUTDIR $lay]
    if {![file exists [file join $lay delaycell.mag]]} { error "lab1 reference layout script wrote no delaycell.mag" }
    return [dict create cell delaycell mag $lay schematic [file join $ref delaycell.spice]]
}
set faults_lab1_planter [file join $faults_top tests cases lab1 plant_fault.tcl]

# ---- LVS at its edges (issue 36): pins swapped on the .subckt line only, and a
# width or length just past, or just inside, the kit's netgen tolerance
# (ivdl::eda::netgen_tolerance).  The layout stays the good one; the schematic
# LVS reads is the damaged one.

# The schematic a damage gives, from the reference one (a command prefix for a
# fault's `schematic`, called with {in out}).
proc faults_sch_copy {file in out} { file copy -force $file $out }
set faults_lab1_lvs {}
dict for {n f} [lvs_edges_files] {
    set e [lvs_edges_expect [file join $faults_top labs lab1-delaycell reference delaycell.spice] $f delaycell]
    lappend faults_lab1_lvs [dict create name [file rootname $n] kind lvs planter "" \
        schematic [list faults_sch_copy $f] expect [dict create lvs $e drc_magic same drc_klayout same] \
        why "schematic [file tail $f] against the good leaf: LVS [expr {$e eq "match" ? "matches" : "fails on $e only"}], DRC unchanged"]
}

ivdl::plant::register lab1_leaf faults_lab1_prepare [concat $faults_lab1_lvs [list \
    [dict create name spacing_cut kind spacing planter $faults_lab1_planter \
         expect {lvs match drc_magic {met1\.2} drc_klayout {^m1\.2$}} \
         why "met1 block 0.07 um from the OUTP bar: DRC fails in Magic and KLayout, LVS still matches"] \
    [dict create name tail_half_width kind width planter $faults_lab1_planter env {IVDL_FAULT_DEVICE XMB1} \
         expect {lvs property drc_magic same drc_klayout same} \
         why "injection tail MB1 drawn at half width: LVS property error, DRC clean"] \
    [dict create name ring_tap_open kind open planter $faults_lab1_planter \
         expect {lvs mismatch drc_magic same drc_klayout same} \
         why "T1 stub cut: LVS mismatch, DRC clean"] \
    [dict create name outputs_shorted kind short planter $faults_lab1_planter \
         expect {lvs mismatch drc_magic same drc_klayout same} \
         why "OUTP-OUTN met1 bridge: LVS mismatch, DRC clean"]]]

# ---- Lab 4 counters: the routed GDS of the OpenROAD flow.  test_lab4.tcl
# builds it (run.tcl runs this stage after the labs); run alone, the flow's
# P&R step is run here.
proc faults_lab4_prepare {dir} {
    set cf [file join $::faults_top labs lab4-divider counters_flow.tcl]
    set srcs [concat [list $cf] [glob [file join $::faults_top labs lab4-divider reference *]]]
    set newest [tcl::mathfunc::max {*}[lmap f $srcs {file mtime $f}]]
    # the Lab 4 reference grade's flow folder (tests/test_lab4.tcl, runner B before this stage)
    foreach w [list [file join $::faults_top build cases lab4 work reference flow] [file join $dir lab4]] {
        set gds [file join $w pnr orfs results sky130hd lab4_counters base 6_final.gds]
        set sch [file join $w pnr lvs divider_counters_sch.spice]
        if {[file exists $gds] && [file exists $sch] && [file mtime $gds] >= $newest} {
            return [dict create cell divider_counters gds $gds schematic $sch port_order $lab4::counters_pins]
        }
    }
    puts "  (faults: no current counters layout: running the Lab 4 P&R step)"
    set w [file join $dir lab4]
    set rc [catch {exec tclsh $cf -work $w -steps pnr 2>@1} out]
    if {![file exists $gds] || ![file exists $sch]} { error "Lab 4 P&R gave no layout:\n[string range $out end-800 end]" }
    return [dict create cell divider_counters gds $gds schematic $sch port_order $lab4::counters_pins]
}
# mis-size on the reference side: the flip-flop's Q pull-down (X5 of
# sky130_fd_sc_hd__dfrtp_1, W 0.65 um) scaled by FACTOR in the schematic's
# copy of the kit cells; the routed layout keeps the kit's width
proc faults_lab4_dff_w {factor in out} {
    set t [lvs_edges_slurp $in]
    if {![regexp -line {^\.include (.*sky130_fd_sc_hd\.spice)$} $t -> kit]} { error "no kit include in [file tail $in]" }
    set k [lvs_edges_slurp $kit]
    set re {(\.subckt sky130_fd_sc_hd__dfrtp_1 [^\n]*\n(?:[^\n]*\n)*?X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=)650000u}
    if {![regsub $re $k "\\1[expr {round(650000 * $factor)}]u" k]} { error "dfrtp_1 X5 not found in the kit netlist" }
    set kc [file join [file dirname $out] sky130_fd_sc_hd_misized.spice]
    lvs_edges_spit $kc $k
    lvs_edges_spit $out [string map [list $kit $kc] $t]
}
set faults_nfet_w_tol [dict get [ivdl::eda::netgen_tolerance sky130_fd_pr__nfet_01v8] w]
ivdl::plant::register lab4_counters faults_lab4_prepare [concat \
    [faults_generic {net mc layer metal2} {nets {out rst_n} layer metal3} \
         {net clk layer metal3 klayout {^m3\.x$}}] \
    [list [dict create name dff_half_width kind size planter "" schematic {faults_lab4_dff_w 0.5} \
               expect {lvs property drc_magic same drc_klayout same} \
               why "flip-flop Q pull-down at half width against the layout: LVS property error"] \
          [dict create name dff_w_past kind size planter "" schematic [list faults_lab4_dff_w [expr {1 + 1.2 * $faults_nfet_w_tol}]] \
               expect {lvs property drc_magic same drc_klayout same} \
               why "flip-flop Q pull-down W 1.2x the netgen tolerance wider than drawn: LVS property error"] \
          [dict create name dff_w_within kind size planter "" schematic [list faults_lab4_dff_w [expr {1 + 0.8 * $faults_nfet_w_tol}]] \
               expect {lvs match drc_magic same drc_klayout same} \
               why "flip-flop Q pull-down W 0.8x the netgen tolerance wider: inside it, LVS matches"] \
          [dict create name port_swap kind pins planter "" schematic {lvs_edges_swap_pins divider_counters mc out} \
               expect {lvs pins drc_magic same drc_klayout same} \
               why "mc and out swapped on the schematic's .subckt line only: LVS fails on the pin order"]]]

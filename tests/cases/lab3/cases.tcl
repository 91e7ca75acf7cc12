# Lab 3 known-bad submissions, generated from the reference at test time.
#   lab3_case_make NAME DIR   writes the submission for case NAME into DIR
#   lab3_cases                list of {name mc {points} fail {rows} pass {rows} why}
#                             (mc: the MC points that show the fault and
#                             measure the rows that must still pass -- CI cost)

set lab3_ref [file normalize [file join [file dirname [info script]] .. .. .. labs lab3-prescaler reference]]

proc lab3_cases {} {
    return {
        {name enable_wrong_edge mc {1 2} fail {prescaler_ratio} pass {prescaler_glitch prescaler_current prescaler_timing_margin}
         why "enable register (MC sample) clocked on the rising edge of the /4 output -- the edge on which the counters change MC -- instead of the falling one: it takes the old MC, so with MC toggled by the counters' stand-in the period that should be 33 counts 32 (ratio row, MC toggled on OUT); static MC hides it"}
        {name commit_wrong_mux_edge mc {1} fail {prescaler_timing_margin} pass {prescaler_current}
         why "phase-change commit (copy register C of phase k) clocked on the rising edge of the lagging phase k+1 instead of its falling edge: the old phase is dropped 3 Tin early, while both phases are high, outside the window the step is timed for (timing-margin row; the count survives because the mux ORs the two phases)"}
        {name leading_phase mc {1} fail {prescaler_ratio} pass {prescaler_glitch prescaler_current}
         why "pointer steps to the leading phase (k -> k-1): MC=1 gives 31"}
        {name mc_without_enable mc {1} fail {prescaler_ratio} pass {prescaler_glitch prescaler_current prescaler_timing_margin}
         why "MC used as the step enable without the /4 decode: the pointer steps every mux cycle, MC=1 gives 36"}
    }
}

proc lab3_edit {file from to} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set n [regsub -all -line -- $from $t $to t]
    if {$n == 0} { error "case edit: '$from' not found in [file tail $file]" }
    set fh [open $file w]; puts -nonewline $fh $t; close $fh
}

proc lab3_case_make {name dir} {
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy $::lab3_ref $dir
    set f [file join $dir prescaler.spice]
    switch -- $name {
        enable_wrong_edge { lab3_edit $f {^XFE Q2B MC } {XFE Q2 MC } }
        commit_wrong_mux_edge { lab3_edit $f {^(XC[0-7] PH[0-7] .*)sky130_fd_sc_hd__dfrtn_1$} {\1sky130_fd_sc_hd__dfrtp_1} }
        leading_phase {
            # mux2 A1 input of bit k: R(k-1) -> R(k+1)
            for {set k 0} {$k < 8} {incr k} {
                set p [expr {($k + 7) % 8}]; set n [expr {($k + 1) % 8}]
                lab3_edit $f "^(XMR$k R$k) R$p " "\\1 R$n "
            }
        }
        mc_without_enable {
            lab3_edit $f {^XST MCL Q1 Q2B VSS VSS VDD VDD STEP sky130_fd_sc_hd__and3_1$} \
                {XST MCL VSS VSS VDD VDD STEP sky130_fd_sc_hd__buf_2}
        }
        default { error "unknown lab3 case $name" }
    }
}

# Layout faults, planted at test time into the reference layout: the
# mis-sized device is drawn from a copy of the reference netlist with XCB0 (an
# input device of converter 0) at 1.5 times its width, LVS against the reference; the
# others are planted by plant_layout_fault.tcl into the assembled layout.
#   lab3_layout_cases   list of {name kind fail {rows} pass {rows} why}
set lab3_planter [file normalize [file join [file dirname [info script]] plant_layout_fault.tcl]]
proc lab3_layout_cases {} {
    return {
        {name layout_missized kind width fail {prescaler_lvs} pass {prescaler_drc_klayout prescaler_drc_magic}
         why "converter 0 input device XCB0 drawn at W=3 instead of 2 um: netgen property error"}
        {name layout_short kind short fail {prescaler_lvs} pass {prescaler_drc_klayout prescaler_drc_magic}
         why "met3 bridge between the PH0 and PH1 risers: LVS mismatch, DRC clean"}
        {name layout_open kind open fail {prescaler_lvs} pass {prescaler_drc_klayout prescaler_drc_magic}
         why "PH3 riser cut between the front end and the logic: LVS mismatch, DRC clean"}
        {name layout_spacing kind spacing fail {prescaler_drc_klayout prescaler_drc_magic} pass {prescaler_lvs}
         why "met2 block 0.07 um from the VDD strap: both DRC tools fail, LVS still matches"}
    }
}
# the netlist the mis-sized layout is drawn from (written into DIR)
proc lab3_missized_netlist {dir} {
    file mkdir $dir
    set f [file join $dir prescaler.spice]
    file copy -force [file join $::lab3_ref prescaler.spice] $f
    lab3_edit $f {^(XCB0 CO0 N0 TAIL0 VSS sky130_fd_pr__nfet_01v8) w=2 } {\1 w=3 }
    return $f
}

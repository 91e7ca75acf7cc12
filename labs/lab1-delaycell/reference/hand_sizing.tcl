#!/usr/bin/env tclsh
# hand_sizing.tcl -- hand sizing of the ILFD delay cell (latch-ring cell) from the kit models.
#
# usage: tclsh hand_sizing.tcl OUTDIR ?SIZES_OUT?
#   OUTDIR: scratch folder for ngspice decks/logs (outside the repo tree).
#   Writes sizes.tcl (default next to this script) and prints every number it computes.
#
# (a) runs ngspice on the kit models (sky130.lib.spice, tt 27 C and ss -40 C)
#     to extract Vth, k' (square law), gm/Id and Cgg per um^2 of nfet_01v8 and
#     pfet_01v8 at the lengths used below, and the operating point of the array's own
#     bias (Lab 2 reference ilfd_bias.spice: VBP, VBN at tt).  No datasheet number is typed in.
# (b) derives the sizes for the latch ring:
#     - array = plain 4-stage differential ring (cell k pair 1 from cell k-1, last stage
#       crossed): 8 phases 45 deg apart, 45 deg per stage, f0 = 1/(8 tpd).
#     - pair 2 of each cell is cross-coupled on its own outputs, as wide as pair 1: RF+ opens
#       pair 1 and RF- the latch, so each cell passes on RF+ and holds on RF-; the hold sets
#       the low lock edge (a fast ring races through a stage within one input cycle).
#       Measured choice: see latch_ratio below.
#     - loads: PMOS M7/M8 in triode, gate VBP from the array's bias (a replica servo: VBP
#       makes a replica load carry a poly target resistor's current at the same drop, so the
#       loads' large-signal resistance follows the poly resistor: Lab 2 ilfd_bias.spice
#       header).  L = 0.15: the lowest |Vtp|, the most overdrive left at 1.62 V.  Weak
#       diodes M5/M6 only clamp the low level.
#     - tails: DC mirror tails MT (gate VBN, same L as the bias mirror) set a floor of the
#       pair current; the injection devices MB (RF 0.8 V DC +- 0.5 V, antiphase) carry the
#       rest and inject.
#     - no design capacitor: node C = device gate/drain C + the array's MEASURED wiring C
#       (Lab 2 layout, effective phase C) + the prescaler mux load of the Lab 2 bench.
# (c) writes sizes.tcl (dict device -> {w l nf}, plus derived figures).
#
# Two numbers are not hand analysis and are labelled CALIBRATION: k_ls (large-signal delay of
# the stage against the RC estimate), computed here from the saved tt lock band of the
# RC-extracted Lab 2 array, and k_inj (mean injection-tail current against the saturated
# square law), measured once on that array at tt (lock bench).

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require ivdl
package require cmdline
set usage "usage: tclsh hand_sizing.tcl OUTDIR ?SIZES_OUT? ?-bias ILFD_BIAS.spice -report STUDY_REPORT?"
# -bias/-report: size for another bias cell, k_ls calibrated on that bias's study report
# (tools/ilfd_sizing_study.tcl -swept 1 on the array drawn with sizes.tcl and that bias)
set pos {}
while {[llength $argv] && ![string match -* [lindex $argv 0]]} { lappend pos [lindex $argv 0]; set argv [lrange $argv 1 end] }
if {[catch {cmdline::getoptions argv {{bias.arg "" "bias cell"} {report.arg "" "study report"}} $usage} opt]
    || [llength $pos] < 1 || [llength $pos] > 2 || [llength $argv]} { puts stderr $usage; exit 2 }
set outdir [file normalize [lindex $pos 0]]
# where sizes.tcl goes (default beside this script; checks write elsewhere)
set sizes_out [expr {[llength $pos] > 1 ? [file normalize [lindex $pos 1]] : [file join $here sizes.tcl]}]
foreach k {bias report} {
    if {[dict get $opt $k] ne "" && ![file readable [dict get $opt $k]]} { puts stderr "-$k: cannot read [dict get $opt $k]"; exit 2 }
}
# k_ls belongs to the array the bias drives: a bias without the report of its own array would
# be sized with another array's calibration
if {([dict get $opt bias] eq "") != ([dict get $opt report] eq "")} { puts stderr "-bias and -report go together (k_ls is calibrated on the tt band of the array with that bias)"; exit 2 }
# the report k_ls is calibrated on (see k_ls below)
set k_ls_report [file normalize [expr {[dict get $opt report] ne "" ? [dict get $opt report]
    : [file join $here .. .. lab2-ilfd layout recentre servo-vsd026-slow.txt]}]]
# read first: a report without the band stops the script before any ngspice run
set fh [open $k_ls_report r]; set rep [read $fh]; close $fh
if {![regexp -line {^swept tt_1.8V_27C\s+band ([\d.]+)-([\d.]+) GHz} $rep -> band_lo band_hi]} {
    puts stderr "no tt band in $k_ls_report (a report of tools/ilfd_sizing_study.tcl -swept 1)"; exit 2
}
file mkdir $outdir
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[file exists $pdk/sky130A]} { set pdk $pdk/sky130A }
set modellib $pdk/libs.tech/combined/sky130.lib.spice

proc say {args} { puts [join $args " "] }
proc fmt {x} { return [format %.4g $x] }

# ---------------------------------------------------------------- spec
set fin_lo 1.6e9; set fin_hi 2.4e9
set fin_c [expr {($fin_lo+$fin_hi)/2.0}]
set f0 [expr {$fin_c/8.0}]
set ibudget 2e-3
set pi 3.141592653589793
set phi_stage [expr {45*$pi/180}]
set gain_min [expr {1.0/cos($phi_stage)}]
set gain_margin 1.414 ;# start-up with the tail current swinging with the RF, ss/125 C gm loss
set gain_tgt [expr {$gain_min*$gain_margin}]
say "SPEC fin_center_hz [fmt $fin_c] f0_target_hz [fmt $f0] tpd_target_s [fmt [expr {1/(8*$f0)}]] ibudget_a $ibudget"
say "SPEC phase_per_stage_deg 45 gain_min [fmt $gain_min] (1/cos45) gain_target [fmt $gain_tgt]"

# ---------------------------------------------------------------- design choices (with reasons)
set vrf_dc 0.8   ;# RF common mode (bench), RF amplitude 0.5 V per side, antiphase
set arf 0.5
set l_in 0.15    ;# input/latch pair L: minimum -- least gate C per gm; the node C is the array's
                  ;# wiring and the mux load (measured), not the pairs' gates
set l_p  0.15    ;# triode load L: minimum -- lowest |Vtp|, most triode overdrive at 1.62 V;
                  ;# the bias diode (ilfd_bias MP1, L 0.18) is near it, so the loads track it
set l_d  1.0     ;# clamp diode L: long and narrow (0.42) -> weak, only limits the low level
set l_b  0.15    ;# injection L: minimum, largest current per gate C at the RF swing
set l_t  1.0     ;# DC tail L: the bias mirror's L (ilfd_bias MN2, VBN) -> MT mirrors it
set latch_ratio 1.0 ;# W(pair 2)/W(pair 1).  RF+ feeds pair 1's tail, RF- the latch's: each cell is a
                  ;# latch, transparent on RF+ and holding on RF-, and the ring steps one stage per
                  ;# input cycle (/8).  The hold must stop a fast ring from racing through a stage in
                  ;# one cycle (the low lock edge); measured on the RC-extracted array at tt with the
                  ;# converter load (tools/ilfd_sizing_study.tcl; locked/unlocked points):
                  ;# ratio 0.5, loads 3 um: 1.5-2.0 GHz; 0.5, loads 4: 1.8-2.4 (not 1.7, 2.6);
                  ;# 0.75, loads 4: 1.4-2.2 (not 2.4); 1.0, loads 5: 1.4-2.4 (not 2.6);
                  ;# 1.25, loads 5: 2.4 lost.  A stronger latch widens the band downwards, a
                  ;# stronger load moves it up.  ss/1.62 V/125 C races (/7 at 1.8 GHz) up to
                  ;# ratio 1.0 and holds at 1.25: the common-band row wants both (open).
set i_ilfd_tgt 0.9e-3 ;# array current target under RF drive: 45 % of the 2 mA budget
set dc_share 0.25 ;# share of the pair current from the DC mirror tail (the rest: injection device)
set v_sw 0.7     ;# large-signal swing per side: the full switch (2 i_t) drives the triode load past
                  ;# its Vov, the load saturates and limits the low level near VDD - 0.7 V
                  ;# (measured: 1.62-1.67 V differential peak on the RC-extracted array at tt)
set w_in 2.00    ;# input pair, two fingers of 1 um at L = 0.15: the smallest whose hard-switching
                  ;# check below passes; the node C is the wiring and the converter, not the pairs
set c_wire 20e-15 ;# wiring per phase node: Lab 2 layout, effective phase C measured 15.6-20.9 fF
                  ;# (C-only extraction, couplings weighted by 1-cos of the phase step); upper end
set c_mux 24.8e-15 ;# the prescaler's input per ILFD tap (Lab 3: one CML-to-CMOS converter per phase,
                  ;# a tap drives the P input of one and the N input of another, Miller on the
                  ;# latter): measured 24 fF per tap on the extracted prescaler; the Lab 2 bench's
                  ;# `phaseload` (kit devices + the extracted input wiring) gives 24.8 fF
# k_ls: CALIBRATION (not hand), computed below (a'') from a measurement: f0 measured / f of the
#   RC estimate 1/(8*0.69 R C), R the hand's load resistance of the load as drawn (sizes.tcl
#   beside this script) at this bias.  f0 measured is the centre of the tt lock band / 8 of the
#   RC-extracted Lab 2 array with the converter load (tools/ilfd_sizing_study.tcl -swept 1, the
#   report named by k_ls_report; tests/test_lab2.tcl holds it to the Lab 2 grader's tt band).
#   Small because the RC estimate misses most of the real node C: the kit's Cdd at AD = AS = 0
#   has no junction C, and the leaf's own wiring is not in c_wire; and the stage must overcome
#   its latch and its saturating load.
set k_inj 0.17   ;# CALIBRATION (not hand): mean injection current / saturated square-law estimate:
                  ;# the tail node sits ~0.1-0.3 V, MB run in triode and velocity-saturated at L = 0.15

# ---------------------------------------------------------------- (a) kit extraction
set lens [lsort -unique -real [list $l_in $l_p $l_d $l_b $l_t]]
proc charz_deck {modellib corner temp lens} {
    set d "* kit characterisation $corner $temp\n.lib $modellib $corner\n.option temp=$temp\n"
    append d "VDN dn 0 0.9\nVGN gn 0 0.9\nVSP sp 0 1.8\nVDP dp 0 0.9\nVGP gp 0 0.9\n"
    set i 0
    foreach l $lens {
        # W = 10 um per device; per-um values are divided out below
        append d "XN$i dn gn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=$l nf=1\n"
        append d "XP$i dp gp sp sp sky130_fd_pr__pfet_01v8 W=10 L=$l nf=1\n"
        incr i
    }
    append d ".control\n"
    # gate sweep for Vth / k' / gm/Id (Vds = 0.9 V)
    set i 0
    foreach l $lens {
        set n "@m.xn$i.msky130_fd_pr__nfet_01v8"
        set p "@m.xp$i.msky130_fd_pr__pfet_01v8"
        foreach vg {0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
            append d "alter VGN dc = $vg\nalter VGP dc = [expr {1.8-$vg}]\nop\n"
            append d "echo RESULT n $l $vg \$&${n}\[id\] \$&${n}\[gm\] \$&${n}\[vth\] \$&${n}\[cgg\] \$&${n}\[cdd\]\n"
            append d "echo RESULT p $l $vg \$&${p}\[id\] \$&${p}\[gm\] \$&${p}\[vth\] \$&${p}\[cgg\] \$&${p}\[cdd\]\n"
        }
        incr i
    }
    append d "quit\n.endc\n.end\n"
    return $d
}
# ngspice through the shared runner (spinit, timeout, log scan); the deck
# repeats RESULT keys per device and point, so the lines are read from the log
proc run_ng {outdir name deck pdk} {
    set r [ivdl::spice::run1 $name $deck {} -area [file join lab1 hand_sizing] -quiet 1]
    if {![dict get $r ok]} { puts stderr "ngspice problem ([dict get $r log]): [dict get $r error]"; exit 1 }
    set f [open [dict get $r log] r]; set log [read $f]; close $f
    set res {}
    foreach line [split $log \n] { if {[string match "RESULT *" $line]} { lappend res [lrange $line 1 end] } }
    if {![llength $res]} { puts stderr "no RESULT in [dict get $r log]"; exit 1 }
    return $res
}
set K [dict create]
foreach {corner temp} {tt 27 ss -40} {
    set res [run_ng $outdir charz_${corner} [charz_deck $modellib $corner $temp $lens] $pdk]
    foreach r $res {
        lassign $r typ l vg id gm vth cgg cdd
        dict set K $corner $typ $l $vg [list [expr {abs($id)/10.0}] [expr {$gm/10.0}] [expr {abs($vth)}] [expr {$cgg/(10.0*$l)}] [expr {abs($cdd)/10.0}]]
    }
}
# Vth = model vth at |Vgs|=0.9; k' from the square law at two strong-inversion points
proc kit {K corner typ l} {
    set p [dict get $K $corner $typ $l]
    lassign [dict get $p 0.9] id09 gm09 vth cgg09 cdd09
    lassign [dict get $p 1.2] id12
    # sqrt(I) linear in Vgs: slope s -> k'W/L = 2 s^2 (W = 1 um here)
    set s [expr {(sqrt($id12)-sqrt($id09))/0.3}]
    set kp [expr {2*$s*$s*$l}]
    set vt_sq [expr {0.9 - sqrt($id09)/$s}]
    return [list vth $vth vt_sq $vt_sq kp $kp cgg_um2 $cgg09 cdd_um $cdd09]
}
set kitpar [dict create]
foreach corner {tt ss} {
    foreach typ {n p} {
        foreach l $lens {
            set kk [kit $K $corner $typ $l]
            dict set kitpar $corner $typ $l $kk
            say "KIT $corner ${typ}fet_01v8 L=$l Vth_model [fmt [dict get $kk vth]] Vth_sqlaw [fmt [dict get $kk vt_sq]] kprime_A/V2 [fmt [dict get $kk kp]] Cgg_F/um2@0.9V [fmt [dict get $kk cgg_um2]] Cdd_F/um [fmt [dict get $kk cdd_um]]"
        }
    }
}
# ---------------------------------------------------------------- (a') the array's bias at tt
# VBP (load gate) and VBN (DC tail gate) come from the Lab 2 bias cell, kit devices only.
set bias_spice [file normalize [expr {[dict get $opt bias] ne "" ? [dict get $opt bias]
    : [file join $here .. .. lab2-ilfd reference ilfd_bias.spice]}]]
set bdeck "* ilfd_bias operating point\n.lib $modellib tt\n.include $bias_spice\n.option temp=27\n"
append bdeck "VDD vdd 0 1.8\nXB vdd 0 vbp vbn ilfd_bias\n.control\nop\n"
append bdeck "echo RESULT bias \$&v(vbp) \$&v(vbn)\nquit\n.endc\n.end\n"
lassign [lindex [run_ng $outdir bias_tt $bdeck $pdk] 0] - vbp_tt vbn_tt
say "BIAS tt 1.8 V 27 C (ilfd_bias.spice op): VBP_V [fmt $vbp_tt] VBN_V [fmt $vbn_tt]"

# ---------------------------------------------------------------- (a'') k_ls from the measured band
# the load as drawn (the reference sizes.tcl) and the tt band the array drawn with it locked over
set si [interp create -safe]
set fh [open [file join $here sizes.tcl] r]; $si eval [read $fh]; close $fh
set w_drawn [dict get [$si eval {set sizes}] M7 w]
interp delete $si
set f0_meas [expr {($band_lo+$band_hi)/2.0*1e9/8.0}]

# ---------------------------------------------------------------- (b) derivation
# 1. pair current i_t (mean, under RF drive): array = 4 cells x 2 pairs
set i_t [expr {$i_ilfd_tgt/8.0}]
set i_tdc_tgt [expr {$dc_share*$i_t}]
set i_inj_tgt [expr {$i_t-$i_tdc_tgt}]
# DC tail MT: square law at VBN (saturated: the tail node sits above Vov)
set kp_t [dict get $kitpar tt n $l_t kp]; set vt_t [dict get $kitpar tt n $l_t vt_sq]
set vov_t [expr {$vbn_tt-$vt_t}]
set wl_t [expr {$i_tdc_tgt/(0.5*$kp_t*$vov_t*$vov_t)}]
set w_t [format %.2f [expr {max(0.42, round($wl_t*$l_t))}]]
set i_tdc [expr {0.5*$kp_t*$w_t/$l_t*$vov_t*$vov_t}]
say "DERIVE i_t_A [fmt $i_t] dc_share $dc_share: DC tail kp [fmt $kp_t] Vt [fmt $vt_t] Vov(VBN) [fmt $vov_t] W/L [fmt $wl_t] -> W_t $w_t L $l_t i_tdc_A [fmt $i_tdc]"
# injection MB: clipped square law, gate = vrf_dc + arf cos(th); mean current per W/L
set kp_b [dict get $kitpar tt n $l_b kp]; set vt_b [dict get $kitpar tt n $l_b vt_sq]
set n 720; set m 0
for {set i 0} {$i < $n} {incr i} {
    set vov [expr {$vrf_dc + $arf*cos(2*$pi*$i/$n) - $vt_b}]
    if {$vov > 0} { set m [expr {$m + 0.5*$kp_b*$vov*$vov/$n}] }
}
set wl_b [expr {$i_inj_tgt/($m*$k_inj)}]
set nf_b 2
# rounded UP to whole um per finger: the lock range grows with the injection width
set w_b [format %.2f [expr {$nf_b*max(0.42, ceil($wl_b*$l_b/$nf_b))}]]
set i_inj [expr {$k_inj*$m*$w_b/$l_b}]
set i_t [expr {$i_tdc+$i_inj}]
say "DERIVE injection target_A [fmt $i_inj_tgt] kp [fmt $kp_b] Vt [fmt $vt_b] mean_Id_per_sq_A(square law) [fmt $m] k_inj $k_inj W/L [fmt $wl_b] -> W_b $w_b L $l_b nf $nf_b i_inj_A [fmt $i_inj] i_t_A [fmt $i_t]"
# 2./3. node C and load: the node C is fixed by the wiring and the converter (measured) plus
#    the devices on the node; the load R is what makes the stage delay 1/(8 f0) at that C:
#    tpd = 0.69 R C / k_ls  ->  R_load = k_ls / (8 f0 0.69 C).  At balance each load carries
#    i_t and drops v_bal = R_load i_t (triode):
#    I = k'p S (Vov - Vsd/2) Vsd  ->  S = 1/(R k'p (Vov - v_bal/2)).
#    C depends on the load's drain width: two passes.
set cg_in [dict get $kitpar tt n $l_in cgg_um2]
set cg_d  [dict get $kitpar tt p $l_d cgg_um2]
set cd_p [dict get $kitpar tt p $l_p cdd_um]
set cd_pd [dict get $kitpar tt p $l_d cdd_um]
set cd_n [dict get $kitpar tt n $l_in cdd_um]
set kp_p [dict get $kitpar tt p $l_p kp]; set vtp [dict get $kitpar tt p $l_p vt_sq]
set vov_p [expr {1.8-$vbp_tt-$vtp}]
set nf_in 2
set w_2 [format %.2f [expr {max($nf_in*0.42, $latch_ratio*$w_in)}]]
set w_d 0.42
# the hand's triode resistance of a load of width w at balance (it carries i_t):
#   1 = R k'p S (Vov - R i_t/2)  ->  the smaller root of (k'p S i_t/2) R^2 - k'p S Vov R + 1 = 0
proc r_triode {w} {
    global kp_p l_p vov_p i_t
    set a [expr {$kp_p*$w/$l_p*$i_t/2.0}]; set b [expr {$kp_p*$w/$l_p*$vov_p}]
    expr {($b - sqrt($b*$b - 4*$a))/(2*$a)}
}
proc node_c {w_l} {
    global c_wire c_mux cg_d w_d l_d cd_pd cd_p cg_in l_in w_in w_2 cd_n
    expr {$c_wire + $c_mux + $cg_d*$w_d*$l_d + $cd_pd*$w_d + $cd_p*$w_l + $cg_in*$l_in*($w_in+$w_2) + $cd_n*($w_in+$w_2)}
}
set r_drawn [r_triode $w_drawn]
set k_ls [expr {$f0_meas*8*0.69*$r_drawn*[node_c $w_drawn]}]
say "CALIBRATE k_ls: tt band [fmt $band_lo]-[fmt $band_hi] GHz ([file tail $k_ls_report]) -> f0_meas_hz [fmt $f0_meas]; load as drawn W $w_drawn R_ohm [fmt $r_drawn] c_node_F [fmt [node_c $w_drawn]] -> k_ls [fmt $k_ls]"
set w_l 3.0
foreach pass {1 2} {
    # per node: wire + converter + own diode gate + drains of M5, M7; gate of the next pair 1
    # + own latch gate + drains of own M1, M3
    set c_node [node_c $w_l]
    set r_load [expr {$k_ls/(8*$f0*0.69*$c_node)}]
    set v_bal [expr {$r_load*$i_t}]
    set wl_l [expr {1.0/($r_load*$kp_p*($vov_p-$v_bal/2))}]
    set w_l [format %.2f [expr {max(0.42, round($wl_l*$l_p/0.5)*0.5)}]]
}
set vsw $v_sw
say "DERIVE c_wire_F [fmt $c_wire] c_mux_F [fmt $c_mux] Cgg_in_F/um2 [fmt $cg_in] W_in $w_in L_in $l_in nf $nf_in latch W_2 $w_2 c_node_F [fmt $c_node]"
say "DERIVE r_load_ohm [fmt $r_load] v_bal_V [fmt $v_bal] load kp [fmt $kp_p] |Vtp| [fmt $vtp] Vov(VBP) [fmt $vov_p] W/L [fmt $wl_l] -> W_load $w_l L $l_p (large-signal swing v_sw $v_sw V)"
# clamp diode M5/M6: minimum width, long: at the low level (VDD - vsw) it carries
set kp_d [dict get $kitpar tt p $l_d kp]; set vtd [dict get $kitpar tt p $l_d vt_sq]
set i_d [expr {0.5*$kp_d*$w_d/$l_d*pow(max(0,$vsw-$vtd),2)}]
say "DERIVE diode W $w_d L $l_d: current at the low level [fmt $i_d] A = [fmt [expr {100*$i_d/(2*$i_t)}]] % of 2 i_t (clamp only)"
# 4. switching check: square-law Vov of an input device at i_t/2
set kp_in [dict get $kitpar tt n $l_in kp]
set vov_in [expr {sqrt($i_t/($kp_in*$w_in/$l_in))}]
say "DERIVE pair Vov_V [fmt $vov_in] sqrt2_Vov_V [fmt [expr {sqrt(2)*$vov_in}]] vsw/(sqrt2 Vov) [fmt [expr {$vsw/(sqrt(2)*$vov_in)}]] (hard switching: > 1)"
# 5. gain (balanced, small signal): gm1 R; latch gm2 R = gm1 R sqrt(latch_ratio)
set gm_in [expr {2*($i_t/2)/$vov_in}]
set gain_p1 [expr {$gm_in*$r_load}]
set gain_p2 [expr {$gain_p1*sqrt($latch_ratio)}]
set gain_est [expr {$gain_p1/abs(1.0-$gain_p2)}]
say "DERIVE gm_in_S [fmt $gm_in] gm1_R [fmt $gain_p1] latch gm2_R [fmt $gain_p2] ([expr {$gain_p2 < 1 ? "< 1: monostable" : ">= 1: bistable"}]) gain_est gm1R/|1-gm2R| [fmt $gain_est] (need >= [fmt $gain_tgt])"
if {$gain_est < $gain_tgt} { say "WARNING gain_est below target" }
# current and frequency estimates
set i_cell [expr {2*$i_t}]
set i_ilfd [expr {4*$i_cell}]
set f0_est [expr {$k_ls/(8*0.69*$r_load*$c_node)}]
say "DERIVE i_cell_A [fmt $i_cell] i_ilfd_A [fmt $i_ilfd] (budget $ibudget) f0_est_hz [fmt $f0_est] lock_centre_fin_hz [fmt [expr {8*$f0_est}]] tpd_est_s [fmt [expr {1/(8*$f0_est)}]]"
if {$i_ilfd > $ibudget} { say "WARNING current budget exceeded" }

# ---------------------------------------------------------------- (c) sizes.tcl
proc dev {w l nf} { return [list w $w l $l nf $nf] }
set sizes [dict create]
foreach m {M1 M2} { dict set sizes $m [dev $w_in $l_in $nf_in] }
foreach m {M3 M4} { dict set sizes $m [dev $w_2 $l_in $nf_in] }
foreach m {M5 M6} { dict set sizes $m [dev $w_d $l_d 1] }
foreach m {M7 M8} { dict set sizes $m [dev $w_l $l_p 1] }
foreach m {MB1 MB2} { dict set sizes $m [dev $w_b $l_b $nf_b] }
foreach m {MT1 MT2} { dict set sizes $m [dev $w_t $l_t 1] }
set f [open $sizes_out w]
puts $f "# written by hand_sizing.tcl -- do not edit by hand"
puts $f "set sizes \{"
dict for {m v} $sizes { puts $f "    $m \{$v\}"; say "SIZE $m $v" }
puts $f "\}"
puts $f "set derived \{"
foreach {k v} [list gain_min [fmt $gain_min] gain_target [fmt $gain_tgt] gain_est [fmt $gain_est] \
    f0_target [fmt $f0] f0_est [fmt $f0_est] i_t [fmt $i_t] i_cell [fmt $i_cell] i_ilfd [fmt $i_ilfd] \
    r_load [fmt $r_load] c_node [fmt $c_node] c_wire [fmt $c_wire] vsw [fmt $vsw] vbp_tt [fmt $vbp_tt] vbn_tt [fmt $vbn_tt] i_tdc [fmt $i_tdc] i_inj [fmt $i_inj] latch_ratio $latch_ratio vrf_dc $vrf_dc arf $arf vov_in [fmt $vov_in] k_ls [fmt $k_ls] k_inj $k_inj] {
    puts $f "    $k $v"
    say "DERIVED $k $v"
}
puts $f "\}"
close $f
say "WROTE $sizes_out"

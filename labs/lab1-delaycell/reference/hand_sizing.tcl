#!/usr/bin/env tclsh
# hand_sizing.tcl -- hand sizing of the ILFD delay cell (latch-ring cell) from the kit models.
#
# usage: tclsh hand_sizing.tcl OUTDIR ?SIZES_OUT?
#   OUTDIR: scratch folder for ngspice decks/logs (outside the repo tree).
#   Writes sizes.tcl (default next to this script) and prints every number it computes.
#
# (a) runs ngspice on the kit models (sky130.lib.spice, tt 27 C and ss -40 C)
#     to extract Vth, k' (square law), gm/Id and Cgg per um^2 of nfet_01v8 and
#     pfet_01v8 at the lengths used below. No datasheet number is typed in.
# (b) derives the sizes for the latch ring:
#     - array = plain 4-stage differential ring (cell k pair 1 from cell k-1, last stage
#       crossed): 8 phases 45 deg apart, 45 deg per stage, f0 = 1/(8 tpd).
#     - pair 2 of each cell is cross-coupled on its own outputs (regenerative latch): the
#       pairs switch hard, so the tail's fin component reaches fin/8 through the 7th/9th
#       switching harmonics (4/(pi k)), see hand_analysis.tcl.
#     - loads: PMOS M7/M8 in triode (VBP = 0 V), weak diodes M5/M6 only clamp the low level.
#     - tails: injection devices MB only (RF 0.8 V DC +- 0.5 V, antiphase); DC tails MT off
#       at VBN = 0 (minimum devices, kept for a Lab 2 trim current).
#     - no design capacitor: node C = device gate/drain C + wiring estimate.
# (c) writes sizes.tcl (dict device -> {w l nf}, plus derived figures).
#
# Two numbers are not hand analysis and are labelled CALIBRATION: k_ls (large-signal delay of a
# hard-switching latch stage against the RC estimate) and k_inj (mean injection-tail current
# against the saturated square law), both from the tt latch-ring lock bench.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. .. lib]
package require ivdl
if {[llength $argv] < 1} { puts stderr "usage: tclsh hand_sizing.tcl OUTDIR ?SIZES_OUT?"; exit 2 }
set outdir [file normalize [lindex $argv 0]]
# where sizes.tcl goes (default beside this script; checks write elsewhere)
set sizes_out [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $here sizes.tcl]}]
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
set l_in 0.3     ;# input/latch pair L: longer than minimum for gate C (sets f0 without a capacitor)
set l_p  0.3     ;# triode load L: weak load (high R) at moderate area
set l_d  1.0     ;# clamp diode L: long and narrow (0.42) -> weak, only limits the low level
set l_b  0.15    ;# injection L: minimum, largest current per gate C at the RF swing
set l_t  1.0     ;# DC tail L (off at VBN=0; minimum-width placeholder for a Lab 2 trim)
set i_ilfd_tgt 0.8e-3 ;# array current target: 40 % of the 2 mA budget (ss/ff spread, bias block)
set c_wire 15e-15 ;# wiring estimate per output node (pre-layout; the extraction in Lab 2 replaces it)
set k_ls 0.17    ;# CALIBRATION (not hand): f0(latch ring, lock centre)/f(RC estimate 1/(8*0.69 R C)), tt ring
                  ;# bench: each stage must first overpower its own latch, and the tail conducts only
                  ;# while the RF gate is above Vt, so a stage takes ~6 RC instead of 0.69 RC
set k_inj 0.17   ;# CALIBRATION (not hand): mean ring current / saturated square-law estimate of the
                  ;# injection devices, tt ring bench: the tail node sits ~0.1-0.3 V, MB run in triode
                  ;# and velocity-saturated at L = 0.15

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
# ---------------------------------------------------------------- (b) derivation
# 1. tail current per pair i_t (mean, under RF drive): array = 4 cells x 2 pairs
set i_t_tgt [expr {$i_ilfd_tgt/8.0}]
# injection MB: clipped square law, gate = vrf_dc + arf cos(th); mean current per W/L
set kp_b [dict get $kitpar tt n $l_b kp]; set vt_b [dict get $kitpar tt n $l_b vt_sq]
set n 720; set m 0
for {set i 0} {$i < $n} {incr i} {
    set vov [expr {$vrf_dc + $arf*cos(2*$pi*$i/$n) - $vt_b}]
    if {$vov > 0} { set m [expr {$m + 0.5*$kp_b*$vov*$vov/$n}] }
}
set wl_b [expr {$i_t_tgt/($m*$k_inj)}]
set nf_b 2
set w_b [format %.2f [expr {$nf_b*max(0.42, round($wl_b*$l_b/$nf_b))}]]
set i_t [expr {$k_inj*$m*$w_b/$l_b}]
say "DERIVE i_t_target_A [fmt $i_t_tgt] inj kp [fmt $kp_b] Vt [fmt $vt_b] mean_Id_per_sq_A(square law) [fmt $m] k_inj $k_inj W/L [fmt $wl_b] -> W_b $w_b L $l_b nf $nf_b i_t_A [fmt $i_t]"
# 2. output swing: hard switching steers both tails (pair 1 and the latch agree) to one side,
#    so one load carries 2 i_t: single-ended swing = 2 i_t R.  Hard switching needs the pair's
#    input amplitude vsw >> sqrt(2) Vov: take vsw = 0.8 V (half the supply minus the tail headroom).
set vsw 0.8
set r_load [expr {$vsw/(2*$i_t)}]
# triode load M7/M8, VBP = 0: R = 1/(k'p W/L (VDD-|Vtp|)) (Vsd -> 0 value; over the swing the
# channel pinches at the low end, but the square-law k' underestimates the short-L current:
# the two roughly cancel, checked in the ring bench)
set kp_p [dict get $kitpar tt p $l_p kp]; set vtp [dict get $kitpar tt p $l_p vt_sq]
set wl_l [expr {1.0/($r_load*$kp_p*(1.8-$vtp))}]
set w_l [format %.2f [expr {max(0.42, round($wl_l*$l_p/0.5)*0.5)}]]
say "DERIVE vsw_V $vsw r_load_ohm [fmt $r_load] load kp [fmt $kp_p] |Vtp| [fmt $vtp] W/L [fmt $wl_l] -> W_load $w_l L $l_p"
# clamp diode M5/M6: minimum width, long: at the low level (VDD - vsw) it carries
set kp_d [dict get $kitpar tt p $l_d kp]; set vtd [dict get $kitpar tt p $l_d vt_sq]
set w_d 0.42
set i_d [expr {0.5*$kp_d*$w_d/$l_d*pow(max(0,$vsw-$vtd),2)}]
say "DERIVE diode W $w_d L $l_d: current at the low level [fmt $i_d] A = [fmt [expr {100*$i_d/(2*$i_t)}]] % of 2 i_t (clamp only)"
# 3. node C for f0: large-signal stage delay tpd = 1/(8 f0), RC estimate tpd = 0.69 R C / k_ls
set c_node_need [expr {$k_ls/(8*$f0*0.69*$r_load)}]
set cg_in [dict get $kitpar tt n $l_in cgg_um2]
set cg_p  [dict get $kitpar tt p $l_p cgg_um2]
set cg_d  [dict get $kitpar tt p $l_d cgg_um2]
set cd_p [dict get $kitpar tt p $l_p cdd_um]
set cd_n [dict get $kitpar tt n $l_in cdd_um]
# per node: wire + own diode gate + drains of M5, M7 (fixed); gate of next pair 1 + own
# latch gate (pair 2 of the same cell) + drains of own M1, M3 (nf=2 -> shared drain, W/2 each)
set c_fixed [expr {$c_wire + $cg_d*$w_d*$l_d + $cd_p*($w_d+$w_l)}]
set c_per_win [expr {2*$cg_in*$l_in + $cd_n}]
set w_in_raw [expr {($c_node_need-$c_fixed)/$c_per_win}]
set nf_in 2
set w_in [format %.2f [expr {$nf_in*max(0.42, round($w_in_raw/$nf_in))}]]
set c_node [expr {$c_per_win*$w_in + $c_fixed}]
say "DERIVE c_node_need_F [fmt $c_node_need] Cgg_in_F/um2 [fmt $cg_in] Cdd_n_F/um [fmt $cd_n] Cdd_p_F/um [fmt $cd_p] c_fixed_F [fmt $c_fixed] W_in_raw [fmt $w_in_raw] -> W_in $w_in L_in $l_in nf $nf_in c_node_F [fmt $c_node]"
# 4. hard switching check: square-law Vov of an input device at i_t/2
set kp_in [dict get $kitpar tt n $l_in kp]
set vov_in [expr {sqrt($i_t/($kp_in*$w_in/$l_in))}]
say "DERIVE pair Vov_V [fmt $vov_in] sqrt2_Vov_V [fmt [expr {sqrt(2)*$vov_in}]] vsw/(sqrt2 Vov) [fmt [expr {$vsw/(sqrt(2)*$vov_in)}]] (hard switching: >> 1)"
# 5. gain (balanced, small signal, pair 1): gm1 R; latch: gm2 R > 1 (regenerative)
set gm_in [expr {2*($i_t/2)/$vov_in}]
set gain_p1 [expr {$gm_in*$r_load}]
# with the latch (same size, same current): A = gm1 R / |1 - gm2 R| at the balance point
set gain_est [expr {$gain_p1/abs(1.0-$gain_p1)}]
say "DERIVE gm_in_S [fmt $gm_in] gm1_R [fmt $gain_p1] latch gm2_R [fmt $gain_p1] (> 1: bistable, hard switching) gain_est gm1R/|1-gm2R| [fmt $gain_est] (need >= [fmt $gain_tgt])"
if {$gain_est < $gain_tgt} { say "WARNING gain_est below target" }
# 6. DC tail: minimum device, off at VBN = 0
set w_t 0.42
say "DERIVE dc tail W $w_t L $l_t (off at VBN = 0)"
# current and frequency estimates
set i_cell [expr {2*$i_t}]
set i_ilfd [expr {4*$i_cell}]
set f0_est [expr {$k_ls/(8*0.69*$r_load*$c_node)}]
say "DERIVE i_cell_A [fmt $i_cell] i_ilfd_A [fmt $i_ilfd] (budget $ibudget) f0_est_hz [fmt $f0_est] lock_centre_fin_hz [fmt [expr {8*$f0_est}]] tpd_est_s [fmt [expr {1/(8*$f0_est)}]]"
if {$i_ilfd > $ibudget} { say "WARNING current budget exceeded" }

# ---------------------------------------------------------------- (c) sizes.tcl
proc dev {w l nf} { return [list w $w l $l nf $nf] }
set sizes [dict create]
foreach m {M1 M2 M3 M4} { dict set sizes $m [dev $w_in $l_in $nf_in] }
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
    r_load [fmt $r_load] c_node [fmt $c_node] c_wire [fmt $c_wire] vsw $vsw vrf_dc $vrf_dc arf $arf vov_in [fmt $vov_in] k_ls $k_ls k_inj $k_inj] {
    puts $f "    $k $v"
    say "DERIVED $k $v"
}
puts $f "\}"
close $f
say "WROTE $sizes_out"

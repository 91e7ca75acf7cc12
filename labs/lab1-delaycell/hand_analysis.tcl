#!/usr/bin/env tclsh
# Lab 1 hand analysis: every number hand-analysis.md quotes is computed here.
#   tclsh labs/lab1-delaycell/hand_analysis.tcl ?-md FILE?
# Runs the reference hand-sizing script (kit parameters by ngspice), two kit
# characterisations (Vth mismatch, poly reference over temperature and
# corner), draws the leaf for its area, then works the analysis of
# hand-analysis.md.in and prints every figure.  With -md it also writes the
# handout from the template (make keeps labs/lab1-delaycell/hand-analysis.md
# current; a test checks the committed copy is what this script writes).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
package require cmdline
set opts {{md.arg "" "write hand-analysis.md from the template to FILE"}}
array set o [cmdline::getoptions argv $opts "tclsh hand_analysis.tcl ?-md FILE?"]

set pi 3.141592653589793
set F [dict create]
proc fig {key value {fmt %.3g}} {
    global F
    set v [format $fmt $value]
    dict set F $key $v
    puts [format "  %-28s %s" $key $v]
    return $value
}
proc say {s} { puts "\n$s" }

# ---------------------------------------------------------------- inputs
set ref [file join $here reference]
lassign [ivdl::grade::read_sizes [file join $ref sizes.tcl] {M1 M3 MB1 MT1 M5 M7}] ok sizes
if {!$ok} { error $sizes }
set si [interp create -safe]
set fh [open [file join $ref sizes.tcl] r]; $si eval [read $fh]; close $fh
set D [$si eval {set derived}]
interp delete $si

say "Kit parameters (reference hand_sizing.tcl, ngspice on the kit models)"
set work [ivdl::build lab1 hand_analysis]
set log [exec tclsh [file join $ref hand_sizing.tcl] [file join $work sizing] [file join $work sizes.tcl] 2>@1]
set K {}
foreach line [split $log \n] {
    if {[regexp {^KIT (\S+) (\S)fet_01v8 L=(\S+) Vth_model \S+ Vth_sqlaw (\S+) kprime_A/V2 (\S+) Cgg_F/um2@0.9V (\S+)} $line -> c t l vt kp cg]} {
        dict set K $c $t $l [dict create vt $vt kp $kp cgg $cg]
    }
}
set l_in [dict get $sizes M1 l]; set w_in [dict get $sizes M1 w]
set l_b [dict get $sizes MB1 l];  set w_b [dict get $sizes MB1 w]
set kp_in [dict get $K tt n $l_in kp]; set vt_in [dict get $K tt n $l_in vt]
set kp_b [dict get $K tt n $l_b kp];   set vt_b [dict get $K tt n $l_b vt]
fig kp_n_in_uA_V2 [expr {$kp_in*1e6}]
fig vt_n_in_V $vt_in
fig kp_n_inj_uA_V2 [expr {$kp_b*1e6}]
fig vt_n_inj_V $vt_b

# ---------------------------------------------------------------- 1 oscillation condition
say "1. Oscillation condition of the 8-phase array"
# A 4-stage differential ring (one inversion) gives 8 phases 45 deg apart: each
# cell supplies 45 deg.  Pair 2 is cross-coupled on the cell's own outputs
# (regeneration: it subtracts gm2 from the load conductance), so one cell is
# A(jw) = gm1 / (G_L - gm2 + jwC).  Monostable (A(0) > 0): A(0) cos45 >= 1 ->
# A(0) >= 1/cos45.  Bistable (A(0) < 0 at balance): output step / trip width >= 1.
set phi [fig phase_per_cell_deg 45 %.1f]
set gmin [fig gain_min [expr {1.0/cos($phi*$pi/180)}]]
fig latch_width_ratio [expr {[dict get $sizes M3 w] / $w_in}] %.2f
# square law at the pair current i_t/2 (hand_sizing.tcl's estimate): gm2 = gm1 sqrt(W2/W1)
set gm1r [expr {[dict get $D i_t] / [dict get $D vov_in] * [dict get $D r_load]}]
set gm2r [fig gm2r_estimate [expr {$gm1r * sqrt([dict get $sizes M3 w] / $w_in)}] %.2f]
dict set F latch_kind_estimate [expr {$gm2r < 1 ? "monostable" : "bistable"}]
fig gain_estimate [expr {$gm1r / abs(1.0 - $gm2r)}] %.2f
# margin sqrt(2): start-up with the tail current swinging with the RF, and
# the ss/125 C corner where gm falls
set gmargin [fig gain_row_limit [expr {$gmin*sqrt(2)}] %.2f]

# ---------------------------------------------------------------- 2 free-running frequency
say "2. Free-running frequency against load and current"
set R [dict get $D r_load]
set C [dict get $D c_node]
set k_ls [dict get $D k_ls]
fig r_load_kohm [expr {$R/1e3}]
fig c_node_fF [expr {$C*1e15}]
set f_lin [expr {tan($phi*$pi/180)/(2*$pi*$R*$C)}]
fig f0_linear_MHz [expr {$f_lin/1e6}]
fig f0_large_signal_MHz [expr {$k_ls*$f_lin/1e6}]
foreach dc {0.5 1.0 2.0} {
    fig f0_MHz_at_C_x$dc [expr {$k_ls*tan($phi*$pi/180)/(2*$pi*$R*$C*$dc)/1e6}]
}
# the output band the ring must reach: fin/8
set fin_lo [lindex [ivdl::spec::limit ilfd_lock_range] 0]
set fin_hi [lindex [ivdl::spec::limit ilfd_lock_range] 1]
fig f0_band_lo_MHz [expr {$fin_lo*1e3/8}]
fig f0_band_hi_MHz [expr {$fin_hi*1e3/8}]
# delay window: 4 stages and one inversion make half a period: T = 8 tpd
fig tpd_window_lo_ps [expr {1e12/(8*$fin_hi*1e9/8)}] %.0f
fig tpd_window_hi_ps [expr {1e12/(8*$fin_lo*1e9/8)}] %.0f

# ---------------------------------------------------------------- 3 lock range
say "3. Injection lock range against injection strength"
# Injection current: square-law device, gate at VRF_DC + ARF cos(wt), clipped at 0.
set vrf [dict get $D vrf_dc]; set arf 0.5
set n 720; set a0 0; set a1 0
for {set i 0} {$i < $n} {incr i} {
    set th [expr {2*$pi*$i/$n}]
    set vov [expr {$vrf + $arf*cos($th) - $vt_b}]
    set id [expr {$vov > 0 ? 0.5*$kp_b*$w_b/$l_b*$vov*$vov : 0}]
    set a0 [expr {$a0 + $id/$n}]
    set a1 [expr {$a1 + 2*$id*cos($th)/$n}]
}
fig inj_dc_uA [expr {$a0*1e6}]
fig inj_fund_uA [expr {$a1*1e6}]
# Divide-by-8 through the tail: the tail's fin component reaches the output at
# f0 only through the 7th and 9th harmonics of the pair's switching function.
# Hard switching (square wave): S_k = 4/(pi k).  Soft switching of a square-law
# pair with input amplitude A and overdrive Vov: computed numerically.
set it [dict get $D i_t]
set vov_in [expr {sqrt(2*($it/2)/($kp_in*$w_in/$l_in))}]
set A [dict get $D vsw]
fig pair_vov_V $vov_in
fig input_amplitude_V $A
proc pair_harm {A vov k} {
    # normalised differential current of a square-law pair, input A cos(th)
    set n 2048; set s 0; set pi 3.141592653589793
    set vmax [expr {sqrt(2)*$vov}]
    for {set i 0} {$i < $n} {incr i} {
        set th [expr {2*$pi*$i/$n}]
        set v [expr {$A*cos($th)}]
        if {abs($v) >= $vmax} { set y [expr {$v > 0 ? 1.0 : -1.0}] } else {
            set y [expr {$v/$vov*sqrt(1 - $v*$v/(4*$vov*$vov))}]
        }
        set s [expr {$s + 2*$y*cos($k*$th)/$n}]
    }
    return $s
}
set s1 [pair_harm $A $vov_in 1]
set s7 [pair_harm $A $vov_in 7]
set s9 [pair_harm $A $vov_in 9]
fig switch_h1 $s1
fig switch_h7 $s7
fig switch_h9 $s9
fig switch_h7_hard [expr {4/(7*$pi)}]
# Adler: dw/w0 = (1/2Q) * I_eff / I_osc; ring of 4 single-pole cells at phase
# phi: Q = (w/2) dphi/dw over the loop = 4 * sin(2 phi)/4
set Q [fig ring_Q [expr {4*sin(2*$phi*$pi/180)/4}]]
set itot [expr {$it + $a0}]
set i_osc [expr {$itot*$s1}]
set i_eff [expr {0.5*$a1*(abs($s7) + abs($s9))}]
fig injection_ratio [expr {$i_eff/$i_osc}]
set lr [fig lock_halfwidth_pct [expr {100*$i_eff/$i_osc/(2*$Q)}] %.2f]
set lr_hard [fig lock_halfwidth_hard_pct [expr {100*0.5*$a1*(4/(7*$pi)+4/(9*$pi))/($itot*4/$pi)/(2*$Q)}] %.2f]
fig lock_halfwidth_needed_pct [expr {100*($fin_hi-$fin_lo)/($fin_hi+$fin_lo)}] %.1f

# ---------------------------------------------------------------- 4 current
say "4. Current budget"
set icell [dict get $D i_cell]
fig i_cell_uA [expr {$icell*1e6}]
fig i_ilfd_estimate_mA [expr {[dict get $D i_ilfd]*1e3}]
fig i_budget_mA [ivdl::spec::limit ilfd_current]

# ---------------------------------------------------------------- 5 area (leaf drawn by the reference)
say "5. Area"
set lay [ivdl::eda::magic_flow [file join $ref layout_delaycell.tcl] [file join $ref sizes.tcl] \
             delaycell [file join $work layout]]
set leaf [lindex [dict get $lay bbox] 2]
fig leaf_area_um2 $leaf %.0f
# 4 cells + 2 dummies, routing and guard ring x2, bias block ~ 2 leaves
set arr [fig ilfd_area_estimate_mm2 [expr {(6*$leaf*2 + 2*$leaf)/1e6}] %.4f]
fig ilfd_area_limit_mm2 [ivdl::spec::limit ilfd_area]

# ---------------------------------------------------------------- 6 phase spacing from mismatch
say "6. Phase-spacing error from mismatch"
set r [ivdl::spice::run1 kit_mismatch [ivdl::spice::deck [file join $here benches kit_vth_mismatch.spice] \
          [dict create corner tt_mm temp 27 seed 1 runs 30 wn $w_in ln $l_in \
               wp [dict get $sizes M5 w] lp [dict get $sizes M5 l]]] {sigma_vth_n_mv sigma_vth_p_mv} -area [file join lab1 hand_analysis spice] -quiet 1]
if {![dict get $r ok]} { error [dict get $r error] }
set svn [fig sigma_vth_n_mV [dict get $r results sigma_vth_n_mv]]
set svp [fig sigma_vth_p_mV [dict get $r results sigma_vth_p_mv]]
# pair offset: both inputs' Vth, plus the diode loads' Vth through gm_p/gm_n (~1/2)
set svos [fig sigma_vos_est_mV [expr {sqrt(2*$svn*$svn + 2*0.25*$svp*$svp)}]]
# zero-crossing shift of a sine of amplitude A: dt/T = Vos/(2 pi A); half the 2 % budget to mismatch
set perr [ivdl::spec::limit ilfd_phase_error]
set vos_max [fig vos_limit_mV [expr {0.5*$perr/100*2*$pi*$A*1e3}] %.1f]
fig phase_err_3sigma_pct [expr {3*$svos/1e3/(2*$pi*$A)*100}] %.2f

# ---------------------------------------------------------------- 7 PVT spread
say "7. PVT spread of the free-running frequency"
set rr {}
set jobs {}
foreach c {tt hh ll} {
    lappend jobs [dict create name polyres_$c expect {r_-40 r_27 r_125} \
        text [ivdl::spice::deck [file join $here benches kit_polyres.spice] [dict create corner $c rlen 10]]]
}
set pr [ivdl::spice::run_jobs $jobs -area [file join lab1 hand_analysis spice] -quiet 1]
set rs {}
dict for {name j} $pr {
    if {![dict get $j ok]} { error [dict get $j error] }
    foreach t {-40 27 125} { lappend rs [dict get $j results r_$t] }
}
set rnom [dict get $pr polyres_tt results r_27]
# the brief's PVT row moves MOS corners, supply and temperature; the resistor
# keeps its tt section there, so only its temperature coefficient counts.
# The hh/ll sections are the careful sign-off beyond the row.
set rt {}
foreach t {-40 125} { lappend rt [dict get $pr polyres_tt results r_$t] }
fig poly_r_tt_m40C_pct [expr {100*([lindex $rt 0]/$rnom - 1)}] %.1f
fig poly_r_tt_125C_pct [expr {100*([lindex $rt 1]/$rnom - 1)}] %.1f
fig poly_r_all_min_pct [expr {100*([tcl::mathfunc::min {*}$rs]/$rnom - 1)}] %.1f
fig poly_r_all_max_pct [expr {100*([tcl::mathfunc::max {*}$rs]/$rnom - 1)}] %.1f
# gate capacitance per area at ss against tt (oxide corner), from the kit extraction
set cg_tt [dict get $K tt n $l_in cgg]
set cg_ss [dict get $K ss n $l_in cgg]
set dc [expr {abs($cg_ss/$cg_tt - 1)}]
fig cgg_ss_vs_tt_pct [expr {100*($cg_ss/$cg_tt - 1)}] %.1f
# f0 ~ 1/(R C) with R servoed to the poly reference
set rmin [tcl::mathfunc::min {*}$rt $rnom]; set rmax [tcl::mathfunc::max {*}$rt $rnom]
set spread_hi [expr {1/(($rmin/$rnom)*(1 - $dc)) - 1}]
set spread_lo [expr {1 - 1/(($rmax/$rnom)*(1 + $dc))}]
fig f0_spread_up_pct [expr {100*$spread_hi}] %.1f
fig f0_spread_down_pct [expr {100*$spread_lo}] %.1f
set rmin [tcl::mathfunc::min {*}$rs]; set rmax [tcl::mathfunc::max {*}$rs]
fig f0_spread_rcorners_up_pct [expr {100*(1/(($rmin/$rnom)*(1 - $dc)) - 1)}] %.1f
fig f0_spread_rcorners_down_pct [expr {100*(1 - 1/(($rmax/$rnom)*(1 + $dc)))}] %.1f
# a band common to all corners needs lock half-width >= spread + common half-width
set cb [ivdl::spec::limit ilfd_common_band]
set need [expr {100*([lindex $cb 1]-[lindex $cb 0])/([lindex $cb 1]+[lindex $cb 0])}]
fig common_halfwidth_pct $need %.1f
fig lock_needed_for_common_pct [expr {$need + 100*max($spread_hi, $spread_lo)}] %.1f

# ---------------------------------------------------------------- write the handout
if {$o(md) ne ""} {
    set fh [open [file join $here hand-analysis.md.in] r]; set t [read $fh]; close $fh
    set map {}
    dict for {k v} $F { lappend map @$k@ $v }
    set t [string map $map $t]
    if {[regexp {@[a-z0-9_]+@} $t left]} { error "hand-analysis.md.in: $left has no figure" }
    set fh [open $o(md) w]; puts -nonewline $fh $t; close $fh
    puts "\nwrote $o(md)"
}

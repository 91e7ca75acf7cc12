#!/usr/bin/env tclsh
# hand_sizing.tcl -- hand sizing of the ILFD delay cell from the kit models.
#
# usage: tclsh hand_sizing.tcl OUTDIR
#   OUTDIR: scratch folder for ngspice decks/logs (outside the repo tree).
#   Writes sizes.tcl next to this script and prints every number it computes.
#
# (a) runs ngspice on the kit models (sky130.lib.spice, tt 27 C and ss -40 C)
#     to extract Vth, k' (square law), gm/Id and Cgg per um^2 of nfet_01v8 and
#     pfet_01v8 at the lengths used below. No datasheet number is typed in.
# (b) derives every W/L from the brief:
#     - ring array: 4 cells, two 2-stage rings (IL1,IL2) and (IL3,IL4) closed
#       through pair 1 (input 90 deg earlier), coupled through pair 2 (input
#       45 deg earlier) -> 8 phases 45 deg apart. Pair-1 and pair-2 inputs
#       are equal-amplitude phasors 45 deg apart: |sum| = 2cos(22.5)=1.848 and
#       the sum leads by 67.5 deg, so each cell's RC pole supplies 67.5 deg:
#       f0 = tan(67.5)/(2 pi R C), and |A|*1.848*cos(67.5) >= 1 -> |A| >= 1.414
#       (same as the 4-stage ring with 45 deg per stage, 1/cos 45).
#     - f0 = fin_center/8 = 250 MHz, ILFD current <= 2 mA.
#     - load C = next-stage gate C (two input gates per node: pair 1 of one
#       cell, pair 2 of another) + own diode gate + drains + wiring estimate.
# (c) writes sizes.tcl (dict device -> {w l nf}, plus derived figures).
#
# One number is not from hand analysis and is labelled so: k_ls, the ratio of
# the large-signal ring frequency to the linear 67.5-degree estimate, taken
# from the schematic ring bench (benches/ring4_freerun.spice) at tt.

set here [file dirname [file normalize [info script]]]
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
set vdd_min 1.62
set pi 3.141592653589793
set phi_stage [expr {67.5*$pi/180}]
set gain_min [expr {1.0/(2*cos(22.5*$pi/180)*cos($phi_stage))}]
set gain_margin 1.6   ;# 60 % over the oscillation condition (mismatch, corners)
set gain_tgt [expr {$gain_min*$gain_margin}]
say "SPEC fin_center_hz [fmt $fin_c] f0_target_hz [fmt $f0] ibudget_a $ibudget"
say "SPEC phase_per_stage_deg 67.5 gain_min [fmt $gain_min] (1/cos45 = [fmt [expr {1/cos($pi/4)}]]) gain_target [fmt $gain_tgt]"

# ---------------------------------------------------------------- design choices (with reasons)
set vsw 0.35     ;# drop across the load at balance (replica-regulated). At ss/1.62 V the output
                  ;# CM is 1.27 V: input Vgs ~0.65 V leaves ~0.6 V for the tail devices.
set l_in 0.7     ;# input pair L: gate area sets the node C (no extra capacitor) and matching
set l_p  0.5     ;# load L
set l_b  0.5     ;# injection device L
set l_t  1.0     ;# DC tail L (output resistance, matching)
set vrf_dc 0.8   ;# RF common mode (bench)
set i_t  32e-6   ;# tail current per pair (cell = 2*i_t). Low on purpose: f0 ~ I/(C Vsw),
                  ;# so a low current keeps the gate-C-only load small (area), budget has margin.
set c_wire 5e-15 ;# wiring estimate per output node (pre-layout; the extraction in Lab 2 replaces it)
set k_ls 0.35    ;# CALIBRATION (not hand): f_ring(large signal)/f_linear(67.5 deg), tt schematic ring bench (ring4_freerun)
set k_rf 1.15    ;# CALIBRATION (not hand): f(with 1 V pk diff RF at 0.8 V CM)/f(free-running), tt ring
                  ;# bench: the RF swing raises the mean injection-tail current (square law), +42 % ring current
set inj_frac 0.4 ;# DC share of the tail current carried by the injection device at RF DC

# ---------------------------------------------------------------- (a) kit extraction
set lens [lsort -unique -real [list $l_in $l_p $l_b $l_t]]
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
proc run_ng {outdir name deck pdk} {
    set dir $outdir/$name; file mkdir $dir
    set f [open $pdk/libs.tech/combined/spinit r]; set si [read $f]; close $f
    set f [open $dir/.spiceinit w]; puts $f $si; puts $f "set num_threads=1"; close $f
    set f [open $dir/deck.spice w]; puts $f $deck; close $f
    catch {exec sh -c "cd $dir && ngspice -b deck.spice > log 2>&1"}
    set f [open $dir/log r]; set log [read $f]; close $f
    foreach line [split $log \n] {
        if {[regexp -nocase {\m(error|fatal|aborted|no such file|could not find)\M} $line] \
            && ![regexp -nocase {warning|gmin step} $line]} {
            puts stderr "ngspice problem in $dir/log: $line"; exit 1
        }
    }
    set res {}
    foreach line [split $log \n] { if {[string match "RESULT *" $line]} { lappend res [lrange $line 1 end] } }
    if {![llength $res]} { puts stderr "no RESULT in $dir/log"; exit 1 }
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
# gm/Id table for the input length (tt)
foreach vg {0.5 0.6 0.7 0.8 0.9 1.0} {
    lassign [dict get $K tt n $l_in $vg] id gm vth cgg cdd
    say "KIT tt nfet L=$l_in Vgs $vg Id/W_A/um [fmt $id] gm/Id [fmt [expr {$gm/$id}]] Vov [fmt [expr {$vg-$vth}]] Cgg_F/um2 [fmt $cgg]"
}
# interpolation of the tt input-device table: given Id/W, return gm/Id and Cgg/um2
proc interp_in {K l jd} {
    set prev {}
    foreach vg [lsort -real [dict keys [dict get $K tt n $l]]] {
        lassign [dict get $K tt n $l $vg] id gm vth cgg cdd
        if {$prev ne {} && $id >= $jd} {
            lassign $prev id0 gm0 c0
            set t [expr {(log($jd)-log($id0))/(log($id)-log($id0))}]
            return [list [expr {$gm0/$id0 + $t*($gm/$id-$gm0/$id0)}] [expr {$c0+$t*($cgg-$c0)}]]
        }
        set prev [list $id $gm $cgg]
    }
    error "current density $jd out of table"
}

# ---------------------------------------------------------------- (b) derivation
# load resistance at balance (replica: drop vsw at i_t through one load side)
set r_load [expr {$vsw/$i_t}]
# linear-ring C, corrected by the large-signal factor
set f0_free [expr {$f0/$k_rf}]
say "DERIVE f0_free_target_hz [fmt $f0_free] (= f0/k_rf, k_rf $k_rf: lock centre under RF drive at fin/8)"
set c_node [expr {tan($phi_stage)/(2*$pi*$f0_free*$r_load) * $k_ls}]
say "DERIVE r_load_ohm [fmt $r_load] c_node_linear_F [fmt [expr {$c_node/$k_ls}]] k_ls $k_ls c_node_F [fmt $c_node]"
# load M7/M8: triode resistor r_load at the worst corner (ss, -40 C, 1.62 V) with VBP >= 0.1 V,
# at average Vsd = vsw/2:  1/R = k'p (W/L) (Vsg-|Vtp|-Vsd/2)
set kp_ss [dict get $kitpar ss p $l_p kp]
set vtp_ss [dict get $kitpar ss p $l_p vt_sq]
set vov_ss [expr {$vdd_min-0.1-$vtp_ss-$vsw/2}]
set wl_load [expr {1.0/($r_load*$kp_ss*$vov_ss)}]
set w_l [format %.2f [expr {max(0.42, round($wl_load*$l_p/0.5)*0.5)}]]
say "DERIVE load ss/-40: kp [fmt $kp_ss] |Vtp| [fmt $vtp_ss] Vov_avail [fmt $vov_ss] W/L [fmt $wl_load] -> W_load $w_l L $l_p"
# diode M5/M6: only a clamp (keeps the low level above the tail headroom), W/L 1/4 of the load
set w_d [format %.2f [expr {max(0.42, round($w_l/4/0.1)*0.1)}]]
say "DERIVE diode W $w_d L $l_p (W/L = 1/4 of load)"
# C on a node: 2 input gates (next pair-1, other cell pair-2) + own diode gate + drains + wire.
set cg_in [dict get $kitpar tt n $l_in cgg_um2]
set cg_p  [dict get $kitpar tt p $l_p cgg_um2]
set cd_p [dict get $kitpar tt p $l_p cdd_um]
set cd_n [dict get $kitpar tt n $l_in cdd_um]
# fixed part: wire + own diode gate + drains of M5, M7 (pfet Cdd/um) ; the input-dependent part:
# 2 next-stage gates (2 Cgg W L) + own M1/M3 drains (2 * W/2 with nf=2 sharing the drain)
set c_fixed [expr {$c_wire + $cg_p*$w_d*$l_p + $cd_p*($w_d+$w_l)}]
set c_per_win [expr {2*$cg_in*$l_in + $cd_n}]
set w_in_raw [expr {($c_node-$c_fixed)/$c_per_win}]
set nf_in 2
set w_in [format %.2f [expr {$nf_in*max(0.42, round($w_in_raw/$nf_in/0.1)*0.1)}]]
say "DERIVE Cgg_in_F/um2 [fmt $cg_in] Cdd_n_F/um [fmt $cd_n] Cdd_p_F/um [fmt $cd_p] c_fixed_F [fmt $c_fixed] W_in_raw [fmt $w_in_raw] -> W_in $w_in L_in $l_in nf $nf_in"
# gain check: input device at i_t/2
set jd [expr {$i_t/2/$w_in}]
lassign [interp_in $K $l_in $jd] gmid_in cgg_chk
set gm_in [expr {$gmid_in*$i_t/2}]
set gain_est [expr {$gm_in*$r_load}]
say "DERIVE Id_in_A [fmt [expr {$i_t/2}]] Id/W [fmt $jd] gm/Id [fmt $gmid_in] gm_in_S [fmt $gm_in] gain_est [fmt $gain_est] (need >= [fmt $gain_tgt])"
if {$gain_est < $gain_tgt} { say "WARNING gain_est below target" }
# injection MB: carries inj_frac*i_t at Vgs = RF DC (tt), Vds ~ 0.6 V (square law)
set kp_n [dict get $kitpar tt n $l_b kp]
set vtn [dict get $kitpar tt n $l_b vt_sq]
set wl_b [expr {2*$inj_frac*$i_t/($kp_n*pow($vrf_dc-$vtn,2))}]
set w_b [format %.2f [expr {max(0.42, round($wl_b*$l_b/0.1)*0.1)}]]
say "DERIVE injection kp [fmt $kp_n] Vtn [fmt $vtn] W/L [fmt $wl_b] -> W_b $w_b L $l_b"
# DC tail MT: rest of i_t at VBN ~ Vtn + 0.2 V
set kp_t [dict get $kitpar tt n $l_t kp]
set wl_t [expr {2*(1-$inj_frac)*$i_t/($kp_t*0.2*0.2)}]
set w_t [format %.2f [expr {max(0.42, round($wl_t*$l_t/0.1)*0.1)}]]
say "DERIVE dc tail kp [fmt $kp_t] W/L [fmt $wl_t] -> W_t $w_t L $l_t (Vov 0.2 V)"
# current and frequency estimates
set i_cell [expr {2*$i_t}]
set i_bias [expr {2*$i_t + $vsw/$r_load}]    ;# two replica branches of one tail each
set i_ilfd [expr {4*$i_cell + $i_bias}]
set c_tot [expr {$c_per_win*$w_in + $c_fixed}]
set f0_est [expr {$k_ls*tan($phi_stage)/(2*$pi*$r_load*$c_tot)}]
set f0_rf_est [expr {$f0_est*$k_rf}]
say "DERIVE i_cell_A [fmt $i_cell] i_bias_A [fmt $i_bias] i_ilfd_A [fmt $i_ilfd] (budget $ibudget) c_tot_F [fmt $c_tot] f0_free_est_hz [fmt $f0_est] f0_with_rf_est_hz [fmt $f0_rf_est]"
if {$i_ilfd > $ibudget} { say "WARNING current budget exceeded" }
# poly reference resistor for the bias (res_high_po, w=0.35): sheet R from the kit is measured in
# the ring bench; length chosen for r_load:
say "DERIVE bias: replica drop vsw $vsw V at i_t -> R_ref = r_load = [fmt $r_load] ohm (res_high_po_0p35, l ~ 10 um)"

# ---------------------------------------------------------------- (c) sizes.tcl
proc dev {w l nf} { return [list w $w l $l nf $nf] }
set sizes [dict create]
foreach m {M1 M2 M3 M4} { dict set sizes $m [dev $w_in $l_in $nf_in] }
foreach m {M5 M6} { dict set sizes $m [dev $w_d $l_p 1] }
foreach m {M7 M8} { dict set sizes $m [dev $w_l $l_p 1] }
foreach m {MB1 MB2} { dict set sizes $m [dev $w_b $l_b 1] }
foreach m {MT1 MT2} { dict set sizes $m [dev $w_t $l_t 1] }
set f [open $sizes_out w]
puts $f "# written by hand_sizing.tcl -- do not edit by hand"
puts $f "set sizes \{"
dict for {m v} $sizes { puts $f "    $m \{$v\}"; say "SIZE $m $v" }
puts $f "\}"
puts $f "set derived \{"
foreach {k v} [list gain_min [fmt $gain_min] gain_target [fmt $gain_tgt] gain_est [fmt $gain_est] \
    f0_target [fmt $f0] f0_free_est [fmt $f0_est] f0_rf_est [fmt $f0_rf_est] k_rf $k_rf i_t [fmt $i_t] i_cell [fmt $i_cell] i_ilfd [fmt $i_ilfd] \
    r_load [fmt $r_load] c_node [fmt $c_tot] vsw $vsw vrf_dc $vrf_dc k_ls $k_ls] {
    puts $f "    $k $v"
}
puts $f "\}"
close $f
say "WROTE $sizes_out"

# Lab 3 (the 32/33 prescaler): the figures of labs/lab3-prescaler/benches/prescaler_ratio.spice
# (counts, narrowest MX pulse, mean supply current, phase-step margins, restored-phase
# delays, MC bits) held against known answers and against an own deck of the reference.

set lab3_bench [file normalize [file join $here .. labs lab3-prescaler benches prescaler_ratio.spice]]
set lab3_fig_dir [file join $here cases figures]

# ---- a made-up prescaler: every net the bench reads is an ideal PWL source ----
# Times at fin = 2.0 GHz, the bench's own: t0 = 2 ns, one output period skipped, four judged.
namespace eval lab3fig {
    variable tin 0.5e-9 t0 2e-9 vdd 1.8 tr 40e-12
    variable tstart [expr {2e-9 + 33 * 0.5e-9}]
    variable tstop  [expr {2e-9 + 33 * 0.5e-9 + 5 * 33 * 0.5e-9 + 2 * 0.5e-9}]
}
# A 0/VDD square wave toggling at the midpoints TOGGLES (sorted), starting at level INIT:
# PWL points, edges of tr, so that the half-supply crossings are exactly the toggles.
proc lab3fig::square {init toggles} {
    variable tr; variable vdd
    set lv [expr {$init ? $vdd : 0}]
    set p [list 0 $lv]
    foreach t $toggles {
        lappend p [expr {$t - $tr / 2}] $lv
        set lv [expr {$lv > 0 ? 0 : $vdd}]
        lappend p [expr {$t + $tr / 2}] $lv
    }
    return $p
}
proc lab3fig::pwl {name n1 n2 pts} {
    return "$name $n1 $n2 pwl([join [lmap x $pts { format %.6g $x }] { }])"
}
# The made-up DUT and its known figures.  ORDER a: the narrowest MX pulse (a low one, 1.7 Tin)
# early and the widest late, the phase steps' add margins {2.9 1.35 2.2 3.1} and removal margins
# {1.8 2.6 0.95 2.3}; ORDER b: everything reversed (the narrowest a high pulse of 0.45 Tin, a
# glitch, late).
# PHREF: the bench's window at the DUT's restored phases (1) or at the ideal ones (0).
proc lab3fig::dut {file order phref} {
    variable tin; variable t0; variable tstart; variable tstop
    set expect {}
    set lines [list "* made-up prescaler for the bench's known-answer test (tests/cases/figures/lab3.tcl)" \
                   ".subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT"]
    # OUT: one rise before the window, then periods of 33 33 32 33 33 Tin; 16 Tin high
    set rises [list 4e-9 20.5e-9]
    foreach p {33 33 32 33 33} { lappend rises [expr {[lindex $rises end] + $p * $tin}] }
    set tog {}
    foreach r $rises { lappend tog $r [expr {$r + 16 * $tin}] }
    lappend lines [pwl VOUT OUT VSS [square 0 $tog]]
    set inwin [lmap r $rises { expr {$r > $tstart && $r < $tstop ? $r : [continue]} }]
    dict set expect counts {33 33 32 33}
    # MC bits (mode 2): the bench's kit flop toggles MC on every OUT rise after reset; the
    # bit of a period is MC 16 Tin before the period starts
    set bits {}
    foreach r [lrange $inwin 0 3] {
        set tm [expr {$r - 16 * $tin}]
        lappend bits [expr {[llength [lmap x $rises { expr {$x < $tm ? 1 : [continue]} }]] % 2}]
    }
    dict set expect mcbits $bits
    set tre [lindex $inwin 4]
    # MX: pulses of 4 Tin, one of 1.7 and one of 5.3
    set w [lrepeat 21 4.0]
    # order b's narrowest, 0.45 Tin, lies just past the row's limit (0.5 Tin): a glitch
    set narrow [expr {$order eq "a" ? 1.7 : 0.45}]
    if {$order eq "a"} { lset w 1 $narrow; lset w 17 5.3 } else { lset w 2 5.3; lset w 18 $narrow }
    set tog [list 19e-9]
    foreach x $w { lappend tog [expr {[lindex $tog end] + $x * $tin}] }
    lappend lines [pwl VMX MX VSS [square 0 $tog]]
    dict set expect glitch $narrow
    # supply current: 0.6137 mA, 1.2417 mA from 40 to 60 ns; the mean over the bench's window
    # (from the window's start to the last OUT rise it times)
    set ip [list 0 0.6137e-3 40e-9 0.6137e-3 40.1e-9 1.2417e-3 60e-9 1.2417e-3 60.1e-9 0.6137e-3 200e-9 0.6137e-3]
    lappend lines "IDD VDD VSS pwl([join $ip { }])"
    set ts {}; set is {}
    foreach {a b} $ip { lappend ts $a; lappend is $b }
    dict set expect idd [expr {[fig::mean $ts $is $tstart $tre] * 1e3}]
    # restored phases PH0..PH7: rise k Tin + DR_k, fall (k + 4) Tin + DF_k after t0 (mod 8 Tin)
    set dr {0.40 0.47 0.42 0.45 0.41 0.44 0.43 0.46}
    set df {0.31 0.29 0.30 0.33 0.28 0.32 0.30 0.27}
    foreach k {0 1 2 3 4 5 6 7} {
        set ev {}
        for {set m -1} {$m < 14} {incr m} {
            foreach {kind x} [list r [expr {$t0 + ($k + [lindex $dr $k] + 8 * $m) * $tin}] f [expr {$t0 + ($k + 4 + [lindex $df $k] + 8 * $m) * $tin}]] {
                if {$x > 0.1e-9} { lappend ev [list $x $kind] }
            }
        }
        set ev [lsort -real -index 0 $ev]
        lappend lines [pwl VPH$k PH$k VSS [square [expr {[lindex $ev 0 1] eq "f"}] [lmap e $ev { lindex $e 0 }]]]
    }
    dict set expect phdelay [list [expr {[::tcl::mathop::+ {*}$dr] / 8.0}] [expr {[::tcl::mathop::+ {*}$df] / 8.0}] \
                                 [expr {[tcl::mathfunc::max {*}$dr] - [tcl::mathfunc::min {*}$dr]}]]
    # phase steps j = 0..3: SEL(j+1) rises (add), then SELj falls (removal); SEL0 high from
    # the start.  The bench's margins: add 4 - (d - DF_old)/Tin with d the rise after
    # t0 + (k-1) Tin, removal 3 - (d - DR_k)/Tin with d the fall after t0 + (k+5) Tin
    set add {2.9 1.35 2.2 3.1}; set rem {1.8 2.6 0.95 2.3}
    if {$order eq "b"} { set add [lreverse $add]; set rem [lreverse $rem] }
    set seltog [dict create 0 {} 1 {} 2 {} 3 {} 4 {} 5 {} 6 {} 7 {}]
    set gotadd {}; set gotrem {}
    foreach j {0 1 2 3} {
        set k [expr {$j + 1}]
        set base [expr {$t0 + ($k - 1 + 4 - [lindex $add $j] + [lindex $df $j]) * $tin}]
        set m [expr {int(ceil(($tstart + 2e-9 + $j * 16e-9 - $base) / (8 * $tin)))}]
        set ta [expr {$base + 8 * $m * $tin}]
        set base [expr {$t0 + ($j + 5 + 3 - [lindex $rem $j] + [lindex $dr $j]) * $tin}]
        set m [expr {int(ceil(($ta - $base) / (8 * $tin)))}]
        set tf [expr {$base + 8 * $m * $tin}]
        dict lappend seltog $k $ta
        dict lappend seltog $j $tf
        # what the bench reads with its window at the ideal phases (PHREF 0)
        lappend gotadd [expr {$phref ? [lindex $add $j] : [lindex $add $j] - [lindex $df $j]}]
        lappend gotrem [expr {$phref ? [lindex $rem $j] : [lindex $rem $j] - [lindex $dr $j]}]
    }
    foreach k {0 1 2 3 4 5 6 7} {
        lappend lines [pwl VSEL$k SEL$k VSS [square [expr {$k == 0}] [lsort -real [dict get $seltog $k]]]]
    }
    dict set expect steps 4
    dict set expect margin_add [tcl::mathfunc::min {*}$gotadd]
    dict set expect margin_rem [tcl::mathfunc::min {*}$gotrem]
    dict set expect margin [tcl::mathfunc::min {*}$gotadd {*}$gotrem]
    lappend lines ".ends prescaler"
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
    return $expect
}
proc lab3fig::deck {dut phref mcs} {
    return [ivdl::spice::deck $::lab3_bench [dict create corner tt vdd 1.8 temp 27 dut $dut fin 2.0 mc $mcs \
        vcm 1.45 vsw 0.35 rsrc 1000 trf 1 stepdiv 6 nskip 1 nper 4 phref $phref \
        stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]]
}

fig::kat "lab3 prescaler_ratio.spice on a made-up prescaler, unequal pulses, margins and phase delays in both orders: counts, narrowest MX pulse, mean current, add/removal margins, phase delays and MC bits as built" {
    set dir [ivdl::build figures lab3_dut]
    file mkdir $dir
    set jobs {}; set want {}
    foreach {name order phref} {a_ph a 1 b_ph b 1 b_ideal b 0} {
        set f [file join $dir $name.spice]
        dict set want $name [lab3fig::dut $f $order $phref]
        lappend jobs [list lab3_kat_$name [lab3fig::deck $f $phref {1 2}] {}]
    }
    set res [fig::run_all $jobs -timeout 300]
    foreach {name order phref} {a_ph a 1 b_ph b 1 b_ideal b 0} {
        set r [dict get $res lab3_kat_$name]; set e [dict get $want $name]
        foreach m {1 2} {
            set got [dict get $r counts_2.0_$m]
            if {[lmap x $got { expr {round($x)} }] ne [dict get $e counts] || [llength $got] != 4} { error "$name MC $m counts $got, built [dict get $e counts]" }
            # widths to 0.01 Tin (the made-up edges are exact; the bench interpolates its
            # steps); the widest pulse is 5.3 Tin.  The row passes 1.7 Tin and fails the glitch
            fig::near "$name MC $m narrowest MX pulse (Tin)" [dict get $r glitch_2.0_$m] [dict get $e glitch] 0 0.01
            set v [ivdl::spec::judge prescaler_glitch [dict get $r glitch_2.0_$m]]
            if {$v ne [expr {$order eq "a" ? "PASS" : "FAIL"}]} { error "$name MC $m: prescaler_glitch $v on a narrowest pulse of [dict get $e glitch] Tin" }
            # the mean current to 0.5 %: half of it, its peak (1.24 mA) or a mean over another
            # window (0.76 mA from t = 0) are 5 % and more away
            fig::near "$name MC $m mean supply current (mA)" [dict get $r idd_2.0_$m] [dict get $e idd] 0.005
            if {[dict get $r steps_2.0_$m] != 4} { error "$name MC $m: [dict get $r steps_2.0_$m] steps, built 4" }
            foreach k {margin_add margin_rem margin} {
                fig::near "$name MC $m $k (Tin)" [dict get $r ${k}_2.0_$m] [dict get $e $k] 0 0.01
            }
            if {$phref} {
                foreach v [dict get $r phdelay_2.0_$m] x [dict get $e phdelay] what {rise fall spread} {
                    fig::near "$name MC $m phase delay $what (Tin)" $v $x 0 0.005
                }
            }
        }
        if {[lmap x [dict get $r mcbits_2.0_2] { expr {round($x)} }] ne [dict get $e mcbits]} {
            error "$name MC bits [dict get $r mcbits_2.0_2], built [dict get $e mcbits]"
        }
    }
    expr 1
}

# ---- the reference, own deck and own measurement ----
# The Lab 3 reference at tt, 1.8 V, 27 C, 2.0 GHz, MC 0, 1 and toggled by OUT (the grader's
# three points), one process each: tests/cases/figures/lab3_indep.spice writes the waveforms;
# here they are measured (crossings interpolated on the computed timepoints) and held against
# the rows the Lab 3 reference test saved.
proc lab3fig::measure {file} {
    variable tin; variable t0; variable vdd; variable tstart
    set names [list out mx idd mc {*}[lmap k {0 1 2 3 4 5 6 7} { string cat ph $k }] {*}[lmap k {0 1 2 3 4 5 6 7} { string cat sel $k }]]
    set w [fig::wave $file $names]
    set t [dict get $w t]
    set vth [expr {$vdd / 2}]
    # OUT rises in the window: four whole periods after the first, in input cycles
    set rise [lmap c [fig::crossings $t [dict get $w out] $vth $tstart] { expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]} }]
    if {[llength $rise] < 5} { error "$file: [llength $rise] OUT rises in the window" }
    set rise [lrange $rise 0 4]
    set counts {}; set bits {}
    foreach a [lrange $rise 0 end-1] b [lrange $rise 1 end] {
        lappend counts [expr {($b - $a) / $tin}]
        lappend bits [expr {[lab3fig::at $t [dict get $w mc] [expr {$a - 16 * $tin}]] > $vth}]
    }
    # every MX pulse, high and low, between two crossings inside the window
    set cx [lmap c [fig::crossings $t [dict get $w mx] $vth $tstart] { lindex $c 0 }]
    set widths [lmap a [lrange $cx 0 end-1] b [lrange $cx 1 end] { expr {($b - $a) / $tin} }]
    # mean supply current from the window's start to the last OUT rise timed
    set idd [expr {[fig::mean $t [dict get $w idd] $tstart [lindex $rise end]] * 1e3}]
    # the restored phases' delays from the ideal edges (rise at t0 + k Tin, fall 4 Tin later)
    set dr {}; set df {}
    foreach k {0 1 2 3 4 5 6 7} {
        set c [fig::crossings $t [dict get $w ph$k] $vth $tstart]
        set r [lindex [lsearch -inline -index 1 $c rise] 0]
        set f [lindex [lsearch -inline -index 1 $c fall] 0]
        lappend dr [lab3fig::wrap [expr {$r - $t0 - $k * $tin}]]
        lappend df [lab3fig::wrap [expr {$f - $t0 - ($k + 4) * $tin}]]
    }
    # each phase step: SELk rises while the old phase k-1 is high (it must before PH(k-1)
    # falls); SELk falls while PHk and PH(k+1) are low (before PHk rises again): the margin is
    # the time left to that edge of the restored phase, in Tin
    set madd {}; set mrem {}
    foreach k {0 1 2 3 4 5 6 7} {
        set old [expr {($k + 7) % 8}]
        foreach c [fig::crossings $t [dict get $w sel$k] $vth $tstart] {
            lassign $c ts s
            if {$s eq "rise"} {
                set next [lab3fig::next_edge [expr {$t0 + ($old + 4) * $tin + [lindex $df $old] * $tin}] $ts]
                lappend madd [expr {($next - $ts) / $tin}]
            } else {
                set next [lab3fig::next_edge [expr {$t0 + $k * $tin + [lindex $dr $k] * $tin}] $ts]
                lappend mrem [expr {($next - $ts) / $tin}]
            }
        }
    }
    return [dict create counts $counts mcbits $bits widths $widths idd $idd add $madd rem $mrem dr $dr df $df]
}
# x folded into (-4, 4] Tin
proc lab3fig::wrap {x} {
    variable tin
    set y [expr {$x - 8 * $tin * floor($x / (8 * $tin))}]
    return [expr {($y > 4 * $tin ? $y - 8 * $tin : $y) / $tin}]
}
# the first time base + m * 8 Tin after T
proc lab3fig::next_edge {base t} {
    variable tin
    return [expr {$base + 8 * $tin * ceil(($t - $base) / (8 * $tin))}]
}
# V at time X (linear)
proc lab3fig::at {t v x} {
    set i 0
    foreach a [lrange $t 0 end-1] b [lrange $t 1 end] {
        if {$x >= $a && $x <= $b} {
            set va [lindex $v $i]; set vb [lindex $v $i+1]
            return [expr {$b > $a ? $va + ($vb - $va) * ($x - $a) / ($b - $a) : $va}]
        }
        incr i
    }
    error "time $x outside the waveform"
}

fig::indep "lab3 reference at tt, 2.0 GHz, MC 0/1/toggled, own deck and edge code: counts, narrowest MX pulse, supply current and step margin equal the rows Lab 3 saved" {
    set lab3_ref [file normalize [file join $here .. labs lab3-prescaler reference prescaler.spice]]
    set jobs {}
    foreach m {0 1 2} {
        lappend jobs [list lab3_indep_mc$m [ivdl::spice::deck [file join $lab3_fig_dir lab3_indep.spice] \
            [dict create dut $lab3_ref mc $m stdcells [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]] {}]
    }
    fig::run_all $jobs -timeout 1200
    set meas {}
    foreach m {0 1 2} { dict set meas $m [lab3fig::measure [file join [ivdl::build figures] lab3_indep_mc$m wave.txt]] }
    set cond tt_1.8V_27C
    # counts: every period 32 at MC 0, 33 at MC 1, 32 + the MC bit when toggled
    foreach m {0 1 2} tag {0 1 {toggled on OUT}} {
        set row [fig::row lab3 prescaler_ratio "$cond fin 2.0 GHz MC=$tag, *"]
        set mine [lmap c [dict get $meas $m counts] { expr {abs($c - round($c)) < 0.25 ? int(round($c)) : $c} }]
        if {$mine ne [dict get $row measured]} { error "MC $tag: counts [dict get $row measured], own count $mine" }
        set want [expr {$m == 2 ? [lmap b [dict get $meas 2 mcbits] { expr {32 + $b} }] : [lrepeat 4 [expr {32 + $m}]]}]
        if {$mine ne $want} { error "MC $tag: own count $mine, expected $want from MC" }
    }
    # the narrowest pulse over the three points, to 0.5 %: both decks step by Tin/6 and
    # interpolate the crossings linearly (they agree to 0.1 %); the three points' narrowest
    # pulses lie 1.3-1.6 % apart at tt (a worst taken the wrong way), their widest 4 Tin and more
    set all {}
    foreach m {0 1 2} { foreach x [dict get $meas $m widths] { lappend all [list $x "MC $m"] } }
    lassign [ivdl::rows::worst min $all] gmin where
    lassign [ivdl::rows::worst max $all] gmax
    puts [format "      MX pulses: narrowest %.3f Tin (%s), widest %.3f Tin" $gmin $where $gmax]
    fig::near "prescaler_glitch at $cond (Tin)" [dict get [fig::row lab3 prescaler_glitch "$cond, every pulse"] measured] $gmin 0.005
    # the measured current (the row less the ILFD's budget), the greatest of the three, to
    # 0.5 %: the three points' currents lie 0.4-1.5 % apart
    set row [fig::row lab3 prescaler_current $cond]
    set ilfd [ivdl::spec::limit ilfd_current]
    lassign [ivdl::rows::worst max [lmap m {0 1 2} { list [dict get $meas $m idd] "MC $m" }]] imax
    puts [format "      supply current: %s mA (MC 0/1/toggled)" [join [lmap m {0 1 2} { format %.4f [dict get $meas $m idd] }] /]]
    fig::near "prescaler_current at $cond less the ILFD budget (mA)" [expr {[dict get $row measured] - $ilfd}] $imax 0.005
    # the step margin at MC 1: the least over every add and removal, to 0.05 Tin (add and
    # removal differ by 0.5 Tin at tt)
    set ad [dict get $meas 1 add]; set rm [dict get $meas 1 rem]
    if {![llength $ad] || ![llength $rm]} { error "no phase step seen at MC 1" }
    lassign [ivdl::rows::worst min [concat [lmap x $ad { list $x add }] [lmap x $rm { list $x remove }]]] mmin
    puts [format "      MC 1: %d steps, add %.3f, removal %.3f Tin" [llength $ad] [tcl::mathfunc::min {*}$ad] [tcl::mathfunc::min {*}$rm]]
    fig::near "prescaler_timing_margin at $cond MC=1 (Tin)" [dict get [fig::row lab3 prescaler_timing_margin "$cond MC=1"] measured] $mmin 0 0.05
}

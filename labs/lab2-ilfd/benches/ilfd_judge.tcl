# ilfd_judge.tcl -- the Lab 2 figures of one run, read from the waveform the deck writes
# (ilfd_lock.spice: wrdata columns time v1..v4 = o(k)p-o(k)n, i(VDD), v(vbpm)).  Judged here
# in Tcl rather than in ngspice's control language: a nutmeg loop over every timepoint cost a
# third of a run's CPU (measured: 80 s of 254 s at tt/2.0 GHz).
#   ilfd::wave FILE                          -> dict t v1 v2 v3 v4 i vbp (lists)
#   ilfd::judge_lock WAVE FIN TSTOP          -> the fixed-frequency figures (keys below)
#   ilfd::judge_free WAVE TSTOP              -> the free-running figures (RF at DC)
#   ilfd::judge_sweep WAVE SWEEP             -> the swept-injection figures (locked spans)
namespace eval ilfd {}

proc ilfd::wave {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set lines [split [string trim $text] \n]
    set names {t v1 v2 v3 v4 i vbp}
    foreach n $names { set $n {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != 7} { error "[file tail $file]: a row of [llength $l] columns, not 7" }
        lassign $l a b c d e f g
        lappend t $a; lappend v1 $b; lappend v2 $c; lappend v3 $d; lappend v4 $e; lappend i $f; lappend vbp $g
    }
    if {[llength $t] < 100} { error "[file tail $file]: [llength $t] timepoints" }
    set w {}
    foreach n $names { dict set w $n [set $n] }
    return $w
}

# Rising zero crossings of V (linear interpolation) after TMIN, with hysteresis HYS: a
# crossing counts only after V has been below -HYS since the last one.
proc ilfd::rises {t v hys tmin} {
    set out {}; set armed 0
    set tp [lindex $t 0]; set vp [lindex $v 0]
    foreach tc [lrange $t 1 end] vc [lrange $v 1 end] {
        if {$vp < -$hys} { set armed 1 }
        if {$armed && $vp < 0 && $vc >= 0 && $tc > $tmin} {
            lappend out [expr {$tp - $vp * ($tc - $tp) / ($vc - $vp)}]
            set armed 0
        }
        set tp $tc; set vp $vc
    }
    return $out
}

# First crossing of zero in direction DIR (rise|fall) after TD (as `meas ... when v=0 td=`).
proc ilfd::cross_after {t v td dir} {
    set n [llength $t]
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} { set m [expr {($lo + $hi) / 2}]; if {[lindex $t $m] < $td} { set lo $m } else { set hi $m } }
    for {set k [expr {max($lo, 1)}]} {$k < $n} {incr k} {
        set va [lindex $v [expr {$k-1}]]; set vb [lindex $v $k]
        set ta [lindex $t [expr {$k-1}]]; set tb [lindex $t $k]
        if {$tb < $td} continue
        if {($dir eq "rise" && $va < 0 && $vb >= 0) || ($dir eq "fall" && $va > 0 && $vb <= 0)} {
            set tc [expr {$ta - $va * ($tb - $ta) / ($vb - $va)}]
            if {$tc >= $td} { return $tc }
        }
    }
    return ""
}

# time-weighted mean, max and min of V over the timepoints in [FROM, TO] (trapezoids)
proc ilfd::stats {t v from to} {
    set s 0.0; set mx -1e30; set mn 1e30
    set tp ""; set vp ""; set t0 ""
    foreach tc $t vc $v {
        if {$tc >= $from && $tc <= $to} {
            if {$t0 eq ""} { set t0 $tc }
            if {$tp ne "" && $tp >= $from} { set s [expr {$s + 0.5 * ($vc + $vp) * ($tc - $tp)}] }
            set mx [expr {max($mx, $vc)}]; set mn [expr {min($mn, $vc)}]
            set t1 $tc
        }
        set tp $tc; set vp $vc
    }
    if {$t0 eq "" || $t1 <= $t0} { error "no timepoints in [format %.3g $from]-[format %.3g $to] s" }
    return [list [expr {$s / ($t1 - $t0)}] $mx $mn]
}

# The fixed-frequency figures (the rules of the Lab 2 handout):
#   lock (all of): per_err_pct = mean output period over the last 20 cycles vs 8/FIN, |.| < 0.1 %;
#     drift_deg = max-min over those 21 rising crossings of the output phase against the input
#     grid (one input cycle = 45 output degrees), < 20 deg (a slip or a beat shows here even when
#     the mean ratio looks right: false locks to /7../9); rising crossings of o1p-o1n (50 mV
#     hysteresis, after 5 ns) at least 60 % of the run's output cycles; run_margin_ns >= 0
#   pullin_ns: the last crossing whose phase (mod one input cycle) is > 10 deg from its final
#     value; run_margin_ns: from pull-in to the first of the judged 21 crossings
#   phase_err_pct: max over k of |t_k - t_0 - k T/8| / T (rising crossings of o(k+1)p-o(k+1)n
#     for k = 0..3, falling for k = 4..7), the worse of the last two full cycles
#   idd_ma, amp_v, vbp: over the second half of the run
proc ilfd::judge_lock {w fin tstop} {
    set t [dict get $w t]
    set v1 [dict get $w v1]
    set tr [rises $t $v1 0.05 5e-9]
    set nrise [llength $tr]
    set r [dict merge [second_half $w $tstop] [dict create nrise $nrise fout_mhz 0 per_err_pct 100 \
               drift_deg 360 pullin_ns -1 run_margin_ns -1 phase_err_pct 100 lock 0]]
    set amp [dict get $r amp_v]
    if {$nrise < 22 || $amp <= 0.1} { return $r }
    set tnom [expr {8.0 / $fin}]
    set tk [lrange $tr end-20 end]
    set tper [expr {([lindex $tk 20] - [lindex $tk 0]) / 20.0}]
    set perr [expr {($tper - $tnom) / $tnom * 100}]
    set dev [lmap x $tk k [lsearch -all $tk *] { expr {($x - [lindex $tk 0] - $k * $tnom) / $tnom * 360} }]
    set drift [expr {[tcl::mathfunc::max {*}$dev] - [tcl::mathfunc::min {*}$dev]}]
    set tl [lindex $tr end]
    set tpull 0
    foreach x $tr {
        set e [expr {($x - $tl) * $fin}]
        if {abs($e - floor($e + 0.5)) * 45 > 10} { set tpull $x }
    }
    set margin [expr {([lindex $tk 0] - $tpull) * 1e9}]
    set ncyc [expr {($tstop - 5e-9) * $fin / 8.0}]
    set lk [expr {abs($perr) < 0.1 && $drift < 20 && $nrise >= 0.6 * $ncyc && $margin >= 0}]
    # phase spacing over the last two full cycles
    set perr8 [phase_spacing $w [lrange $tr end-2 end-1] $tper]
    dict set r fout_mhz [expr {1e-6 / $tper}]
    dict set r per_err_pct $perr
    dict set r drift_deg $drift
    dict set r pullin_ns [expr {$tpull * 1e9}]
    dict set r run_margin_ns $margin
    dict set r phase_err_pct $perr8
    dict set r lock [expr {int($lk)}]
    return $r
}

# The free-running figures (RF at DC): judge_lock's keys (lock 0), with fout_mhz the
# ring's own frequency: the mean period of the rising crossings of o1p-o1n in the second half
# of the run (a ring started from an imbalance has settled by then; how far the reference's
# still is: tools/phase_wiring.tcl), at least 3 periods there; fout_mhz 0 when the ring does
# not run (under 0.1 V amplitude, or too few crossings there).
proc ilfd::judge_free {w tstop} {
    set tr [rises [dict get $w t] [dict get $w v1] 0.05 [expr {0.5 * $tstop}]]
    set r [dict merge [second_half $w $tstop] [dict create nrise [llength $tr] fout_mhz 0 tper_s 0 \
               per_err_pct 100 drift_deg 360 pullin_ns -1 run_margin_ns -1 phase_err_pct 100 lock 0]]
    if {[llength $tr] < 4 || [dict get $r amp_v] <= 0.1} { return $r }
    set tper [expr {([lindex $tr end] - [lindex $tr 0]) / ([llength $tr] - 1)}]
    dict set r tper_s $tper
    dict set r fout_mhz [expr {1e-6 / $tper}]
    return $r
}

# Over the second half of a run of TSTOP (s): amp_v (half the p-p of o1p-o1n), idd_ma (the
# mean current drawn from VDD), vbp (the mean VBP).
proc ilfd::second_half {w tstop} {
    set t [dict get $w t]
    set tw [expr {0.5 * $tstop}]
    lassign [stats $t [dict get $w v1] $tw $tstop] - vmax vmin
    dict create amp_v [expr {($vmax - $vmin) / 2.0}] idd_ma [expr {-1e3 * [lindex [stats $t [dict get $w i] $tw $tstop] 0]}] \
        vbp [lindex [stats $t [dict get $w vbp] $tw $tstop] 0]
}

# Phase spacing error, % of the period TPER: for each output cycle starting at a rising
# crossing of v1 in STARTS, max over k of |t_k - t_0 - k T/8| / T, t_k the first crossing after
# start - T/16 of o(k+1)p-o(k+1)n rising (k = 0..3) or falling (k = 4..7); the worst cycle.
# CYCLES (a swept input): a lambda giving the input's cycle count at a time; the spacing is
# then held against the input's own phase, |N(t_k) - N(t_0) - k| / 8 (a chirp shortens the
# period within the cycle: against a fixed T/8 grid, 2 GHz/us reads ~0.15 % more).
proc ilfd::phase_spacing {w starts tper {cycles {}}} {
    set t [dict get $w t]
    set worst 0
    foreach t0 $starts {
        set td [expr {$t0 - $tper / 16}]
        set ph {}
        foreach dir {rise fall} {
            foreach k {v1 v2 v3 v4} {
                set x [cross_after $t [dict get $w $k] $td $dir]
                if {$x eq ""} { return 100 }
                lappend ph $x
            }
        }
        foreach x $ph k {0 1 2 3 4 5 6 7} {
            if {[llength $cycles]} {
                set e [expr {abs(([apply $cycles $x] - [apply $cycles [lindex $ph 0]] - $k) / 8.0 * 100)}]
            } else {
                set e [expr {abs(($x - [lindex $ph 0]) / $tper * 100 - 12.5 * $k)}]
            }
            set worst [expr {max($worst, $e)}]
        }
    }
    return $worst
}

# The swept-injection figures.  SWEEP: dict fin (Hz, the start), frate (Hz/s), tsw (s, the
# ramp's start), win (output cycles judged at once).  The input's cycle count at time t is
# N(t) = fin t + frate max(t - tsw, 0)^2 / 2; a window of WIN+1 output rising crossings is
# locked when the input advanced 8 cycles per output cycle over it within 0.1 % and the
# output's phase against the input stayed within 20 output degrees (the fixed-frequency
# rules, read against the moving input).  Returns dict spans {{f_start f_end} ...}: the input
# frequencies at the first crossing of the first and the last crossing of the last window
# of every run of locked windows, in sweep order (an acquisition, then an exit); and, for
# every frequency F in the sweep's `at` list, dict at F -> {lock phase_err_pct idd_ma fin}:
# the output cycle whose input frequency is nearest F, locked when inside a locked run, its
# phase spacing over it and the next cycle (the fixed rules, T = the local period) and the
# supply current over those two cycles.
proc ilfd::judge_sweep {w sweep} {
    set fin [dict get $sweep fin]; set k [dict get $sweep frate]; set tsw [dict get $sweep tsw]
    set win [dict get $sweep win]
    set tr [rises [dict get $w t] [dict get $w v1] 0.05 5e-9]
    set cycles [list x "expr {$fin * \$x + 0.5 * $k * max(\$x - $tsw, 0.0) ** 2}"]
    set n [lmap x $tr { apply $cycles $x }]
    set f [lmap x $tr { expr {$fin + $k * max($x - $tsw, 0.0)} }]
    set locked {}
    for {set j 0} {$j + $win < [llength $tr]} {incr j} {
        set n0 [lindex $n $j]
        set dev [lmap m [lsearch -all [lrange $n $j [expr {$j+$win}]] *] {
            expr {([lindex $n [expr {$j+$m}]] - $n0 - 8.0 * $m) / 8.0 * 360}
        }]
        set drift [expr {[tcl::mathfunc::max {*}$dev] - [tcl::mathfunc::min {*}$dev]}]
        set perr [expr {abs([lindex $dev end]) / 360.0 / $win * 100}]
        lappend locked [expr {$drift < 20 && $perr < 0.1}]
    }
    set spans {}; set a -1; set inlock {}
    foreach l [concat $locked 0] j [lsearch -all [concat $locked 0] *] {
        if {$l && $a < 0} { set a $j }
        if {!$l && $a >= 0} {
            lappend spans [list [lindex $f $a] [lindex $f [expr {$j - 1 + $win}]]]
            lappend inlock [list $a [expr {$j - 1 + $win}]]
            set a -1
        }
    }
    set at {}
    # (not through expr: a lone frequency would come back as a double, 2000000000.0)
    set fs {}
    if {[dict exists $sweep at]} { set fs [dict get $sweep at] }
    foreach F $fs {
        set j -1; set bd 1e99
        foreach x [lrange $f 0 end-3] i [lsearch -all [lrange $f 0 end-3] *] {
            if {abs($x - $F) < $bd} { set bd [expr {abs($x - $F)}]; set j $i }
        }
        set r [dict create lock 0 phase_err_pct 100 idd_ma 0 fin $F]
        if {$j >= 0} {
            set in 0
            foreach s $inlock { lassign $s a b; if {$j >= $a && $j + 2 <= $b} { set in 1 } }
            set t0 [lindex $tr $j]; set t2 [lindex $tr [expr {$j + 2}]]
            dict set r idd_ma [expr {-1e3 * [lindex [stats [dict get $w t] [dict get $w i] $t0 $t2] 0]}]
            dict set r fin [lindex $f $j]
            if {$in} {
                dict set r lock 1
                dict set r phase_err_pct [phase_spacing $w [lrange $tr $j [expr {$j+1}]] [expr {($t2 - $t0) / 2.0}] $cycles]
            }
        }
        dict set at $F $r
    }
    return [dict create spans $spans nrise [llength $tr] at $at]
}

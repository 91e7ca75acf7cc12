# Lab 1 figure cross-checks (issue 35; tests/cases/figures/common.tcl says how).
# Figures of labs/lab1-delaycell/grade.tcl:
#   cell_dc_gain  V/V per corner and RC-extracted at tt; note "idd N uA" (delaycell_dcgain.spice)
#   cell_delay    ps, mean of the rising and the falling edge (delaycell_delay.spice)
#   cell_offset   mV, max |offset| over the mismatch MC; note mean and sigma (delaycell_offset_mc.spice)
# The grader takes no worst over points itself: each corner is its own row, and the one
# greatest value (max |offset| over the runs) is taken inside the deck, so it is held by the
# known-answer tests below (both signs of the greatest |offset|), not by ivdl::rows::worst.
namespace eval lab1fig {
    variable figdir [file dirname [file normalize [info script]]]
    variable labs [file normalize [file join $figdir .. .. .. labs]]
    variable benches [file join $labs lab1-delaycell benches]
}

# The lab's own bench template, filled as grade.tcl fills it.
proc lab1fig::bench {name subst} {
    variable benches
    return [ivdl::spice::deck [file join $benches $name] $subst]
}
# A fixture of this folder (a made-up cell or an own deck); with MAP, a copy with the
# string map applied, written to build/figures/lab1_fixtures/AS (its path returned).
proc lab1fig::fixture {name {map {}} {as ""}} {
    variable figdir
    set src [file join $figdir $name]
    if {![llength $map]} { return $src }
    set fh [open $src r]; set text [read $fh]; close $fh
    foreach {k -} $map {
        if {[string first $k $text] < 0} { error "fixture $name: no '$k' in it" }
    }
    set new [string map $map $text]
    set out [file join [ivdl::build figures lab1_fixtures] $as]
    set fh [open $out w]; puts -nonewline $fh $new; close $fh
    return $out
}
# The numbers of a fixture's .param lines (name -> value; no unit suffixes).
proc lab1fig::params {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set p {}
    foreach {- line} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {- k v} [regexp -all -inline {(\w+)=([-+0-9.eE]+)(?=\s|$)} $line] { dict set p $k $v }
    }
    return $p
}
proc lab1fig::wavefile {job file} { file join [ivdl::build figures] $job $file }
# v(a) - v(b) of a fig::wave dict.
proc lab1fig::diff {w a b} { lmap x [dict get $w $a] y [dict get $w $b] { expr {$x - $y} } }

# ---------------------------------------------------------------- known answers
# The latch of lab1_dut_gain.spice: y = yo + ll*tanh((x - vos + kk*y)/ww).  Along a branch
# x(y) = ww*atanh((y-yo)/ll) - kk*y + vos; a branch ends where dx/dy = 0, at
# (y-yo)/ll = +-s, s = sqrt(1 - ww/(kk*ll)): the upper branch at the falling trip, the lower
# at the rising one.  Levels at |x| = 0.3 V: tanh of more than 70, i.e. yo +- ll exactly.
proc lab1fig::latch_expect {ll yo kk ww vos} {
    set s [expr {sqrt(1.0 - $ww / ($kk * $ll))}]
    set a [expr {$ww * 0.5 * log((1.0 + $s) / (1.0 - $s))}]
    set down [expr {$a - $kk * ($yo + $ll * $s) + $vos}]
    set up [expr {-$a - $kk * ($yo - $ll * $s) + $vos}]
    set hi [expr {$yo + $ll}]; set lo [expr {$yo - $ll}]
    return [dict create up $up down $down hi $hi lo $lo gain [expr {($hi - $lo) / ($up - $down)}]]
}

# Tolerances: the bench steps at most 0.2 ns on a 6 mV/ns ramp and the fixture jumps within
# one step, so a trip point is known to one step, 1.2 mV (1.3 allowed); the gain's
# denominator (166 mV) then to 2.4 mV, 1.5 %.  A factor 2 is 100 %, a swapped trip pair
# gives a negative gain and trips 166 mV off, a level taken twice (2*vhi or -2*vlo for
# vhi - vlo) 9 %.  The supply current is one ideal source: 0.1 %.
fig::kat "lab1 dc gain: the bench's gain, trip points and idd on a made-up latch of known folds (unequal trips and levels)" {
    set dut [lab1fig::fixture lab1_dut_gain.spice]
    set p [lab1fig::params $dut]
    set x [lab1fig::latch_expect {*}[lmap k {ll yo kk ww vos} { dict get $p $k }]]
    set r [fig::run lab1_kat_gain [lab1fig::bench delaycell_dcgain.spice \
               [dict create corner tt vdd 1.8 temp 27 dut $dut]] {gain idd trip_up_mv trip_down_mv}]
    fig::near "idd (A)" [dict get $r idd] 137.9e-6 0.001
    fig::near "trip_up_mv" [dict get $r trip_up_mv] [expr {1000 * [dict get $x up]}] 0 1.3
    fig::near "trip_down_mv" [dict get $r trip_down_mv] [expr {1000 * [dict get $x down]}] 0 1.3
    fig::near "gain" [dict get $r gain] [dict get $x gain] 0.015
}

# Delay: the fixture's crossings are exact; the bench interpolates on 5 ps steps
# (0.5 ps seen), 2 ps allowed, where tplh and tphl lie 166 / 145 ps apart, the mean 83 / 72 ps
# from either (a max or min for the mean), a factor 2 150 ps or more.  Both cases: the
# rising output the slower one, then the falling one.
foreach {case tlh thl} {{rise slower} 377 211 {fall slower} 196 341} {
    fig::kat "lab1 delay: the bench's tplh, tphl, tpd on a made-up cell of known edge delays ($case: $tlh / $thl ps)" [format {
        set dut [lab1fig::fixture lab1_dut_delay.spice {".param tlh=377p thl=211p" ".param tlh=%1$sp thl=%2$sp"} lab1_dut_delay_%1$s_%2$s.spice]
        set r [fig::run lab1_kat_delay_%1$s [lab1fig::bench delaycell_delay.spice \
                   [dict create corner tt vdd 1.8 temp 27 dut $dut]] {tpd_ps tplh_ps tphl_ps}]
        fig::near tplh_ps [dict get $r tplh_ps] %1$s 0 2
        fig::near tphl_ps [dict get $r tphl_ps] %2$s 0 2
        fig::near tpd_ps [dict get $r tpd_ps] [expr {(%1$s + %2$s) / 2.0}] 0 2
    } $tlh $thl]
}

# Offset MC: the bench's deck on lab1_dut_offset.spice, and the same netlist text with its
# .control replaced by a loop that reads each run's draw (node lab1_vos) after the same
# setseed and mc_source calls: each run's true offset.  lab1_sign = 1, then -1 (every draw
# negated): the greatest |offset| is once a negative value, once a positive one, so a signed
# max, a -min or a least |offset| FAILs one of the two.  The fixture's lag cancels in the
# mean of the trips (0.01 mV seen): 0.1 mV allowed on each run, the max, the mean and sigma,
# where the signed max or -min lies 14 mV off, a factor 2 24 mV, a population sigma for the
# sample one (n-1) 1.7 mV.
proc lab1fig::offset_truth_deck {bench_text seed runs} {
    if {![regexp {^(.*\n)\.control\n} $bench_text -> net]} { error "offset bench: no .control" }
    append net ".control\nlet k = 0\nsetseed $seed\nwhile k < $runs\n  mc_source\n  op\n"
    append net "  let lab1v = v(lab1_vos)\n  echo RESULT lab1_vos_\$&k \$&lab1v\n  let k = k + 1\nend\nquit\n.endc\n.end\n"
    return $net
}
proc lab1fig::std {xs} {
    set m [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ([llength $xs] - 1))}]]
}
foreach {case sgn} {{draws as drawn: greatest |offset| negative} 1 {draws negated: greatest |offset| positive} -1} {
    fig::kat "lab1 offset MC: the bench's max |offset|, mean, sigma over 8 runs on a made-up latch of known per-run offsets ($case)" [format {
        set seed 1; set runs 8
        set dut [lab1fig::fixture lab1_dut_offset.spice {".param lab1_sign=1" ".param lab1_sign=%1$s"} lab1_dut_offset_%2$s.spice]
        set text [lab1fig::bench delaycell_offset_mc.spice \
                      [dict create corner tt_mm vdd 1.8 temp 27 dut $dut seed $seed runs $runs]]
        set job lab1_kat_offset_%2$s
        set r [fig::run_all [list [list $job $text {offset_max_mv offset_mean_mv offset_sigma_mv runs}] \
                                 [list ${job}_truth [lab1fig::offset_truth_deck $text $seed $runs] {}]]]
        set truth {}
        for {set k 0} {$k < $runs} {incr k} { lappend truth [expr {1000 * [dict get $r ${job}_truth lab1_vos_$k]}] }
        # the case must be the one named: greatest |offset| of the named sign, well apart
        # from the greatest of the other sign and from the least |offset|, not at either end
        set abs [lmap v $truth { expr {abs($v)} }]
        set kmax [lsearch -exact $abs [tcl::mathfunc::max {*}$abs]]
        set vmax [lindex $truth $kmax]
        set other [expr {%1$s > 0 ? [tcl::mathfunc::max {*}$truth] : -[tcl::mathfunc::min {*}$truth]}]
        if {%1$s * $vmax >= 0 || abs($vmax) - $other < 5 || $kmax in [list 0 [expr {$runs - 1}]]
            || [tcl::mathfunc::min {*}$abs] > 0.5 * abs($vmax)} {
            error "fixture: the draws ($truth mV) are not the case named"
        }
        set fh [open [file join [ivdl::build figures] $job ngspice.log] r]; set log [read $fh]; close $fh
        set seen 0
        foreach {- k v} [regexp -all -inline -line {^RESULT offset_run (\d+) (\S+)} $log] {
            fig::near "run $k offset (mV)" [expr {1000 * $v}] [lindex $truth $k] 0 0.1
            incr seen
        }
        if {$seen != $runs} { error "the bench printed $seen offset_run lines, not $runs" }
        lassign [lab1fig::std $truth] m s
        expr {[dict get $r $job runs] == $runs
              && [fig::near offset_max_mv [dict get $r $job offset_max_mv] [expr {abs($vmax)}] 0 0.1]
              && [fig::near offset_mean_mv [dict get $r $job offset_mean_mv] $m 0 0.1]
              && [fig::near offset_sigma_mv [dict get $r $job offset_sigma_mv] $s 0 0.1]}
    } $sgn [expr {$sgn > 0 ? "pos" : "neg"}]]
}

# ---------------------------------------------------------------- independent
# The reference cell at tt 1.8 V 27 C; the RC-extracted leaf is the netlist the Lab 1
# reference test extracted in this run (the one its RC-extracted rows were measured on).
proc lab1fig::duts {} {
    variable labs
    set rc [file join [ivdl::build cases lab1 work reference magic rc] delaycell_rc.spice]
    if {![file isfile $rc]} { error "no RC-extracted leaf $rc: the Lab 1 reference test has not run" }
    return [list "tt_1.8V_27C" [file join $labs lab1-delaycell reference delaycell.spice] \
                 "tt_1.8V_27C RC-extracted" $rc]
}
proc lab1fig::own {name subst} {
    variable labs
    return [ivdl::spice::deck [fixture $name] [dict merge [dict create corner tt vdd 1.8 temp 27 labs $labs] $subst]]
}
proc lab1fig::tag {cond} { expr {[string match "*RC*" $cond] ? "rc" : "sch"} }

# Gain: output step between the flat holds at +-0.3 V over the input's trip width, the trips
# found as vod's zero crossings and the input there taken from the triangle as defined here.
# The bench ramps at 6 mV/ns with no hold; the ramp here has the same slew (the figure
# moves 3 % between 10 and 5 mV/ns: the latch's trips lag the ramp); 0.5 % seen, 2 % allowed,
# a factor 2 50 %.  idd: the ground lead at the bench's operating point (input 0: the
# balanced latch on the schematic, a latched state on the RC leaf, whose wiring is not
# symmetric; the same state as the bench's, 0.1 uA the same seen); a latched and the
# balanced state draw 1.2 % apart, so 2 % allowed, where half the current is 50 % off.
fig::indep "lab1 dc gain and idd: the reference at tt (schematic and RC-extracted) by an own ramp-and-hold deck" {
    set T 100
    set t1 [expr {20 + $T}]; set t2 [expr {$t1 + 40}]; set t3 [expr {$t2 + $T}]; set t4 [expr {$t3 + 20}]
    set pwl [list 0 -0.3 20n -0.3 ${t1}n 0.3 ${t2}n 0.3 ${t3}n -0.3 ${t4}n -0.3]
    set jobs {}
    foreach {cond dut} [lab1fig::duts] {
        lappend jobs [list lab1_indep_gain_[lab1fig::tag $cond] \
                          [lab1fig::own lab1_indep_gain.spice [dict create dut $dut pwl $pwl tstop ${t4}n]] {idd_gnd vod_op}]
    }
    set r [fig::run_all $jobs]
    foreach {cond dut} [lab1fig::duts] {
        set job lab1_indep_gain_[lab1fig::tag $cond]
        set w [fig::wave [lab1fig::wavefile $job lab1_gain.txt] {p n}]
        set t [dict get $w t]; set vod [lab1fig::diff $w p n]
        set c [fig::crossings $t $vod 0]
        if {[lmap x $c {lindex $x 1}] ne {rise fall}} { error "$cond: vod crossings $c, not one rise then one fall" }
        set xu [expr {-0.3 + 0.6 * ([lindex $c 0 0] * 1e9 - 20) / $T}]
        set xd [expr {0.3 - 0.6 * ([lindex $c 1 0] * 1e9 - $t2) / $T}]
        set lo [fig::mean $t $vod 10e-9 20e-9]
        set hi [fig::mean $t $vod [expr {($t2 - 20) * 1e-9}] [expr {$t2 * 1e-9}]]
        set gain [expr {($hi - $lo) / ($xu - $xd)}]
        set row [fig::row lab1 cell_dc_gain $cond]
        fig::near "$cond cell_dc_gain (row [dict get $row measured])" [dict get $row measured] $gain 0.02
        if {![regexp {idd ([0-9.]+) uA} [dict get $row note] -> idd]} { error "$cond: no idd in the note '[dict get $row note]'" }
        fig::near "$cond idd uA (note; own op vod [format %.3g [dict get $r $job vod_op]] V)" $idd [expr {1e6 * [dict get $r $job idd_gnd]}] 0.02
    }
    expr 1
}

# Delay: every edge of the cell's input (the driver's output) from 6 ns on, paired with the
# output's next crossing of the same sense before the input's next edge; tpd the mean of the
# rising and the falling delays.  Own source (0.7 V per side, 60 ps edges, 6 ns period) into
# the same driver cell; 0.5 % seen, 2 % allowed (9 ps at tt), where tplh and tphl lie 11 %
# apart (a max or min taken for the mean is 5 % off) and a factor 2 is 50 %.
proc lab1fig::edge_delays {t vin vout from} {
    set ci [fig::crossings $t $vin 0 $from]
    set co [fig::crossings $t $vout 0 $from]
    set d [dict create rise {} fall {}]
    foreach c $ci next [lrange $ci 1 end] {
        lassign $c tc sense
        set tn [expr {$next eq "" ? 1e99 : [lindex $next 0]}]
        foreach o $co {
            if {[lindex $o 0] <= $tc} continue
            if {[lindex $o 0] < $tn && [lindex $o 1] eq $sense} { dict lappend d $sense [expr {[lindex $o 0] - $tc}] }
            break
        }
    }
    return $d
}
fig::indep "lab1 delay: the reference at tt (schematic and RC-extracted) driven and loaded as in the bench, every edge measured" {
    set jobs {}
    foreach {cond dut} [lab1fig::duts] {
        lappend jobs [list lab1_indep_delay_[lab1fig::tag $cond] \
                          [lab1fig::own lab1_indep_delay.spice [dict create dut $dut pulse {-0.7 0.7 0.5n 60p 60p 2.94n 6n} tstop 14n]] {}]
    }
    fig::run_all $jobs
    foreach {cond dut} [lab1fig::duts] {
        set w [fig::wave [lab1fig::wavefile lab1_indep_delay_[lab1fig::tag $cond] lab1_delay.txt] {ap an op on}]
        set d [lab1fig::edge_delays [dict get $w t] [lab1fig::diff $w ap an] [lab1fig::diff $w op on] 6e-9]
        if {![llength [dict get $d rise]] || ![llength [dict get $d fall]]} { error "$cond: edges paired: $d" }
        set tplh [expr {1e12 * [tcl::mathop::+ {*}[dict get $d rise]] / [llength [dict get $d rise]]}]
        set tphl [expr {1e12 * [tcl::mathop::+ {*}[dict get $d fall]] / [llength [dict get $d fall]]}]
        set row [fig::row lab1 cell_delay $cond]
        fig::near "$cond cell_delay ps (row; own tplh [format %.1f $tplh] tphl [format %.1f $tphl])" \
            [dict get $row measured] [expr {($tplh + $tphl) / 2}] 0.02
    }
    expr 1
}

# Offset: an own MC deck of the same circuit, its kit devices in the bench's order, so the
# row's seed draws the same samples run by run; an own triangle (+-0.25 V at the bench's
# 8 mV/ns, a flat top), each run's trips found in Tcl, the offset their mean.  Each run
# agrees with the bench's to within one 0.2 ns step of the ramp (1.6 mV, 1.4 mV seen):
# max |offset| 2 mV allowed (0.1 seen), where the greatest positive offset lies 7.6 mV under
# the greatest |offset|, a factor 2 23 mV; mean 0.6 mV allowed (its sign flipped is 2.6 mV
# off); sigma 0.5 mV allowed (3 %).
proc lab1fig::split_runs {w} {
    set runs {}; set cur {}; set prev -1
    foreach t [dict get $w t] v [lab1fig::diff $w p n] {
        if {$t < $prev} { lappend runs $cur; set cur {} }
        lappend cur $t $v
        set prev $t
    }
    lappend runs $cur
    return $runs
}
fig::indep "lab1 offset: the reference's 30-run mismatch MC (same seed, same samples) by an own deck and trip finding" {
    set row [fig::row lab1 cell_offset "tt_mm 1.8V 27C*"]
    if {![regexp {seed (\d+)} [dict get $row cond] -> seed]} { error "no seed in '[dict get $row cond]'" }
    if {![regexp {mean (\S+) sigma (\S+) mV, (\d+) runs} [dict get $row note] -> mean sigma runs]} { error "note '[dict get $row note]'" }
    set T 62.5
    set pwl [list 0 -0.25 5n -0.25 [expr {5 + $T}]n 0.25 [expr {15 + $T}]n 0.25 [expr {15 + 2 * $T}]n -0.25]
    fig::run lab1_indep_offset [lab1fig::own lab1_indep_offset.spice \
        [dict create corner tt_mm dut [file join $::lab1fig::labs lab1-delaycell reference delaycell.spice] \
             pwl $pwl tstop [expr {15 + 2 * $T}]n seed $seed runs $runs]] {}
    set offs {}
    foreach run [lab1fig::split_runs [fig::wave [lab1fig::wavefile lab1_indep_offset lab1_offset.txt] {p n}]] {
        set c [fig::crossings [lmap {a b} $run {set a}] [lmap {a b} $run {set b}] 0]
        if {[lmap x $c {lindex $x 1}] ne {rise fall}} { error "run [llength $offs]: vod crossings $c" }
        set xu [expr {-0.25 + 0.5 * ([lindex $c 0 0] * 1e9 - 5) / $T}]
        set xd [expr {0.25 - 0.5 * ([lindex $c 1 0] * 1e9 - 15 - $T) / $T}]
        lappend offs [expr {1000 * ($xu + $xd) / 2}]
    }
    if {[llength $offs] != $runs} { error "[llength $offs] runs written, not $runs" }
    lassign [lab1fig::std $offs] m s
    set mx [tcl::mathfunc::max {*}[lmap v $offs { expr {abs($v)} }]]
    expr {[fig::near "cell_offset max |offset| mV (row)" [dict get $row measured] $mx 0 2]
          && [fig::near "cell_offset mean mV (note)" $mean $m 0 0.6]
          && [fig::near "cell_offset sigma mV (note)" $sigma $s 0 0.5]}
}

# Lab 1 figure cross-checks (issue 35; tests/cases/figures/common.tcl says how).
# Figures of labs/lab1-delaycell/grade.tcl:
#   cell_dc_gain  V/V per corner and RC-extracted at tt; note "idd N uA" (delaycell_dcgain.spice)
#   cell_delay    ps, T/8 of the ring of four cells running free (benches/delay_ring.tcl:
#                 Lab 2's deck, judged by ilfd::judge_free)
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
# at the rising one (no fold when kk*ll <= ww: monostable).  The balanced point y = 0 lies at
# x0 = vos - ww*atanh(yo/ll), where dy/dx = A(0) = g/(1 - kk*g), g = (ll/ww)(1 - (yo/ll)^2):
# negative when kk*g > 1 (bistable).  A latched cell (x = y, started high) settles at the fixed
# point L of y = yo + ll*tanh(((1+kk)*y - vos)/ww); the bench's figure is 2 L / (up - down).
proc lab1fig::latch_expect {ll yo kk ww vos} {
    set g [expr {$ll / $ww * (1.0 - ($yo / $ll) ** 2)}]
    set a0 [expr {$g / (1.0 - $kk * $g)}]
    set x0 [expr {$vos - $ww * 0.5 * log((1.0 + $yo / $ll) / (1.0 - $yo / $ll))}]
    set e [dict create a0 $a0 x0 $x0 bistable [expr {$a0 < 0}]]
    if {$a0 > 0} { return [dict set e gain $a0] }
    set lev [expr {$yo + $ll}]
    for {set i 0} {$i < 50} {incr i} { set lev [expr {$yo + $ll * tanh(((1.0 + $kk) * $lev - $vos) / $ww)}] }
    set s [expr {sqrt(1.0 - $ww / ($kk * $ll))}]
    set a [expr {$ww * 0.5 * log((1.0 + $s) / (1.0 - $s))}]
    set down [expr {$a - $kk * ($yo + $ll * $s) + $vos}]
    set up [expr {-$a - $kk * ($yo - $ll * $s) + $vos}]
    return [dict merge $e [dict create level $lev up $up down $down gain [expr {2 * $lev / ($up - $down)}]]]
}

# Three made-up cells of known answers (the fixture as it is, and two copies with other
# parameters): a bistable latch of unequal trips, a monostable cell whose balanced point is
# off zero input, and a latch whose trips lie past its latched level (it holds: gain under 1).
# Tolerances: the bench samples the S-curve in steps of L/125 (3.6 mV of vod); at a fold x(y)
# is flat to second order, 0.12 mV off at most here: 0.3 mV allowed on a trip, 0.5 % on the
# gain, where a factor 2 is 100 %, a swapped trip pair gives a negative gain, L taken once
# instead of twice 50 %, and a trip read at the balanced point instead of the fold a width off
# by 80 mV or more.  A(0) comes from an AC analysis at the servo's point (vod held to 1/100 of
# the input there): 0.5 % allowed (the monostable cell's 6.8 against the latch's -4.5: a sign
# or the kind swapped is far off); the balanced input 0.02 mV; the level 1 mV (the fixed
# point, exact).  The supply current is one ideal source: 0.1 %.
fig::kat "lab1 dc gain: the bench's kind, A(0), balanced input, level, trips, gain and idd on three made-up cells of known answers" {
    set cells [list latch {} monostable {ww=0.004 ww=0.1 kk=0.23 kk=0.1} holds {kk=0.23 kk=2.0 ww=0.004 ww=0.1}]
    set jobs {}
    foreach {name map} $cells {
        set dut [lab1fig::fixture lab1_dut_gain.spice $map lab1_dut_gain_$name.spice]
        lappend jobs [list lab1_kat_gain_$name [lab1fig::bench delaycell_dcgain.spice \
                          [dict create corner tt vdd 1.8 temp 27 dut $dut]] {gain a0 bistable idd vid_bal_mv}]
        dict set duts $name $dut
    }
    set res [fig::run_all $jobs]
    foreach {name map} $cells {
        set r [dict get $res lab1_kat_gain_$name]
        set p [lab1fig::params [dict get $duts $name]]
        set x [lab1fig::latch_expect {*}[lmap k {ll yo kk ww vos} { dict get $p $k }]]
        if {[dict get $r bistable] != [dict get $x bistable]} { error "$name: bistable [dict get $r bistable], known [dict get $x bistable]" }
        fig::near "$name idd (A)" [dict get $r idd] 137.9e-6 0.001
        fig::near "$name a0" [dict get $r a0] [dict get $x a0] 0.005
        # the servo's point: vod = -vid/100, so vid = x0 A(0) / (A(0) + 1/100)
        set a0 [dict get $x a0]
        fig::near "$name vid_bal_mv" [dict get $r vid_bal_mv] [expr {1000 * [dict get $x x0] * $a0 / ($a0 + 0.01)}] 0 0.02
        if {[dict exists $x level]} {
            fig::near "$name level_mv" [dict get $r level_mv] [expr {1000 * [dict get $x level]}] 0 1.0
        }
        if {[dict exists $x up]} {
            fig::near "$name trip_up_mv" [dict get $r trip_up_mv] [expr {1000 * [dict get $x up]}] 0 0.3
            fig::near "$name trip_down_mv" [dict get $r trip_down_mv] [expr {1000 * [dict get $x down]}] 0 0.3
        }
        fig::near "$name gain" [dict get $r gain] [dict get $x gain] 0.005
    }
    expr 1
}

# Delay: the row's figure from a judged ring (ilfd::judge_free, then delayring::figure, as
# grade.tcl takes it) on made-up waveforms of a ring settling to a known period T (from 20 %
# slow, then from 20 % fast) over its first half: the figure is T/8, 0.01 ps allowed (linear
# interpolation of a sine sampled every 5 ps), where T/4 or T is 100 % off and the period of the
# whole run 2 % or more; a ring that stops yields no figure.
source [file join $lab1fig::benches delay_ring.tcl]
fig::kat "lab1 delay: the row's figure is T/8 of the ring's period over the second half (made-up rings settling to 5.123 and 3.3 ns from slow and from fast; one that stops)" {
    set bad {}
    foreach {T k} {5.123e-9 0.2 3.3e-9 -0.2} {
        set w [fig::settling_ring $T $k -1.2e-3]
        lassign [delayring::figure [ilfd::judge_free $w 100e-9]] tpd note
        puts [format "      ring settling to %.3f ns: %.3f ps (%s)" [expr {$T * 1e9}] $tpd $note]
        if {abs($tpd - $T * 1e12 / 8) > 0.01} { lappend bad "T $T: [format %.3f $tpd] ps, want [expr {$T * 1e12 / 8}]" }
    }
    set w [fig::stopping_ring -1.2e-3]
    if {![catch {delayring::figure [ilfd::judge_free $w 100e-9]} msg] || ![string match "*does not run*" $msg]} {
        lappend bad "a ring that stops at 40 ns: '$msg'"
    }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

# Offset MC: the bench's deck on lab1_dut_offset.spice, and the same netlist text with its
# .control replaced by a loop that reads each run's draw (node lab1_vos) after the same
# setseed and mc_source calls: each run's true offset.  lab1_sign = 1, then -1 (every draw
# negated): the greatest |offset| is once a negative value, once a positive one, so a signed
# max, a -min or a least |offset| FAILs one of the two.  The fixture's lag cancels in the
# mean of the trips (0.01 mV seen): 0.1 mV allowed on each run, the max, the mean and sigma,
# where (seed 4) the signed max or -min lies 12 mV off, a factor 2 22 mV, a population sigma
# for the sample one (n-1) 1.5 mV.  The draws follow the seed and every mismatched device of
# the deck, the bias cell's too: seed 4 gives both named cases with the servo bias (issue 49;
# seed 1 did with the constant-gm bias); a deck that changes them is told so ("not the case
# named").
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
        set seed 4; set runs 8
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

# Gain, every row of it: tt, ss and ff on the schematic and tt RC-extracted.  Own decks
# (lab1_indep_gain_op.spice, lab1_indep_gain.spice): the kind and A(0) by finite differences
# of servoed operating points (vod at 0 and +-2 mV; the bench: AC at its servo's point), the
# latched level L and its CM from a two-cell loop (the bench: one cell on its own outputs);
# for a bistable cell the S-curve by an own servo (gain 50, no low pass; the bench: 100 behind
# a low pass) in steps of L/400 (the bench: L/125), its folds found here in Tcl, the gain
# 2 L / (fold up - fold down).  A(0) against the bench's AC: 0.1 % seen, 1 % allowed; the
# gain: 0.1 % seen, 1 % allowed (a factor 2 is 50 %, the kind swapped a figure of the other
# kind, L once for twice 50 %, a trip taken at the balanced point instead of the fold 100 %
# or more).  idd: the ground lead at the balanced point, the bench's supply lead at its own
# balanced point (0.05 % seen), 0.5 % allowed.
proc lab1fig::gain_duts {} {
    variable labs
    set sch [file join $labs lab1-delaycell reference delaycell.spice]
    return [concat [lab1fig::duts] [list ss_1.62V_125C $sch ff_1.98V_-40C $sch]]
}
proc lab1fig::corner_of {cond} {
    if {![regexp {^(\w+)_([0-9.]+)V_(-?[0-9]+)C} $cond -> p vdd temp]} { error "condition $cond: not a corner" }
    return [dict create corner $p vdd $vdd temp $temp]
}
proc lab1fig::gtag {cond} { string map {" " _ . p - m} $cond }
# The fold of an S-curve file (vt, outp, outn, x) on one side: the greatest input (up) or the
# least (down), read as 2 V past 2 V (the bench's convention: no input within the rails flips it).
proc lab1fig::fold {file side} {
    set w [fig::wave $file {p n x}]
    set xs [dict get $w x]
    if {[llength $xs] < 100} { error "$file: [llength $xs] points" }
    if {$side eq "up"} { return [expr {min(2.0, [tcl::mathfunc::max {*}$xs])}] }
    return [expr {max(-2.0, [tcl::mathfunc::min {*}$xs])}]
}
fig::indep "lab1 dc gain and idd: the reference at every row (tt, ss, ff; tt RC-extracted) by own finite differences and an own S-curve" {
    set jobs {}
    foreach {cond dut} [lab1fig::gain_duts] {
        lappend jobs [list lab1_indep_gainop_[lab1fig::gtag $cond] \
                          [lab1fig::own lab1_indep_gain_op.spice [dict merge [lab1fig::corner_of $cond] [dict create dut $dut]]] \
                          {idd_gnd x_p x_n vod_p vod_n level cml}]
    }
    set op [fig::run_all $jobs]
    set curves {}; set own {}
    foreach {cond dut} [lab1fig::gain_duts] {
        set o [dict get $op lab1_indep_gainop_[lab1fig::gtag $cond]]
        set a0 [expr {([dict get $o vod_p] - [dict get $o vod_n]) / ([dict get $o x_p] - [dict get $o x_n])}]
        dict set own $cond a0 $a0
        if {$a0 > 0} continue
        set L [dict get $o level]
        lappend curves [list lab1_indep_gain_[lab1fig::gtag $cond] \
                            [lab1fig::own lab1_indep_gain.spice [dict merge [lab1fig::corner_of $cond] \
                                 [dict create dut $dut cm [dict get $o cml] level $L step [expr {$L / 400}]]]] {}]
    }
    if {[llength $curves]} { fig::run_all $curves }
    foreach {cond dut} [lab1fig::gain_duts] {
        set row [fig::row lab1 cell_dc_gain $cond]
        set a0 [dict get $own $cond a0]
        set kind [expr {$a0 > 0 ? "monostable" : "bistable"}]
        if {![string match "*$kind*" [dict get $row note]]} {
            error "$cond: own A(0) [format %.4g $a0] ($kind), the row's note '[dict get $row note]'"
        }
        if {$kind eq "monostable"} {
            set gain $a0
        } else {
            if {![regexp {A\(0\) (-?[0-9.e+-]+) at balance} [dict get $row note] -> ra0]} {
                error "$cond: no A(0) in the note '[dict get $row note]'"
            }
            fig::near "$cond A(0) (note)" $ra0 $a0 0.01 0.01
            set job lab1_indep_gain_[lab1fig::gtag $cond]
            set up [lab1fig::fold [lab1fig::wavefile $job lab1_scurve_down.txt] up]
            set dn [lab1fig::fold [lab1fig::wavefile $job lab1_scurve_up.txt] down]
            set L [dict get $op lab1_indep_gainop_[lab1fig::gtag $cond] level]
            set gain [expr {2 * $L / ($up - $dn)}]
            puts [format "      %-28s own trips %+.2f/%+.2f mV, L %.1f mV" $cond [expr {1e3 * $up}] [expr {1e3 * $dn}] [expr {1e3 * $L}]]
        }
        puts [format "      %-28s %-10s row %-8.5g own %-8.5g (A(0) own %.4g)" $cond $kind [dict get $row measured] $gain $a0]
        fig::near "$cond cell_dc_gain ($kind; row [dict get $row measured])" [dict get $row measured] $gain 0.01
        if {![regexp {idd ([0-9.]+) uA} [dict get $row note] -> idd]} { error "$cond: no idd in the note '[dict get $row note]'" }
        set o [dict get $op lab1_indep_gainop_[lab1fig::gtag $cond]]
        fig::near "$cond idd uA (note)" $idd [expr {1e6 * [dict get $o idd_gnd]}] 0.005
    }
    expr 1
}

# Delay: each row against the array it stands for, the RC-extracted ILFD of the Lab 2
# reference test in this run, running free (RF at DC, the converter load on every tap) at the
# same corner: its saved waveform reread, own rising crossings of o1p-o1n after 75 ns, T the
# mean of the whole cycles there, the row against T/8.  The Lab 1 ring is four leaves with the
# track's C lumped per phase (RC-extracted leaf) or the schematic's estimate (phase_wiring.tcl);
# the array has its wiring distributed: 0.5-2.9 % apart seen, 4 % allowed, where a factor 2 is
# 50 % and the bench this row had before (a driven chain, 20 fF on top of the extracted leaf)
# read 25 % over the array at tt.
fig::indep "lab1 delay: every row (tt, ss, ff; tt RC-extracted) against T/8 of the RC-extracted array running free at its corner (Lab 2's saved runs, own crossings)" {
    set bad {}; set nrows 0
    foreach r [fig::rows lab1] {
        if {[dict get $r id] ne "cell_delay"} continue
        set cond [dict get $r cond]
        set p [lindex $cond 0]
        set wf [file join [ivdl::build cases lab2 work reference spice] rc_free_$p wave0.txt]
        if {![file isfile $wf]} { error "no free-running run of the RC-extracted array at $p ($wf): the Lab 2 reference test has not run" }
        set w [fig::wave $wf {v1}]
        set rs [lmap x [fig::crossings [dict get $w t] [dict get $w v1] 0.0 75e-9] { expr {[lindex $x 1] eq "rise" ? [lindex $x 0] : [continue]} }]
        if {[llength $rs] < 4} { error "$p: [llength $rs] rising crossings after 75 ns in $wf" }
        set tpd [expr {1e12 * ([lindex $rs end] - [lindex $rs 0]) / ([llength $rs] - 1) / 8}]
        puts [format "      %-28s row %-8s array T/8 %.1f ps (%s)" $cond [dict get $r measured] $tpd [dict get $r note]]
        if {[catch {fig::near "$cond cell_delay ps" [dict get $r measured] $tpd 0.04} msg]} { lappend bad $msg }
        incr nrows
    }
    if {$nrows < 4} { error "lab1.rows: $nrows cell_delay rows, not 4 or more" }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

# The wiring model the rows are measured with: phase_wiring.tcl's track_c against the
# extractions of this run (the Lab 2 array's flat C-only netlist and the Lab 1 leaf's, both
# reference tests), ilfd::track_ceff's mean over the eight phases; the file rounds to 0.01 fF,
# 0.05 fF allowed.  (sch_c is held by the rows above: the schematic rows against the array.)
fig::indep "lab1 delay: the bench's track C (phase_wiring.tcl) is that of this run's extractions of the reference array and leaf" {
    set ac [file join [ivdl::build cases lab2 work reference layout magic conly] ilfd_c.spice]
    set lc [file join [ivdl::build cases lab1 work reference magic conly] delaycell_c.spice]
    foreach f [list $ac $lc] { if {![file isfile $f]} { error "no $f: the lab's reference test has not run" } }
    set t [ilfd::track_ceff $ac $lc [file join $lab1fig::labs lab2-ilfd reference ilfd.spice]]
    set mean [expr {[tcl::mathop::+ {*}[dict values $t]] / 8.0}]
    puts [format "      track C per phase node %s fF: mean %.3f, phase_wiring.tcl %.3f" [lmap {n c} $t { format %s=%.2f $n $c }] $mean [expr {$ilfd::track_c * 1e15}]]
    fig::near "track_c fF" [expr {$ilfd::track_c * 1e15}] $mean 0 0.05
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

# Lab 2 figure cross-checks (issue 35): ilfd_lock_range, ilfd_common_band, ilfd_phase_error,
# ilfd_current, ilfd_area (labs/lab2-ilfd/grade.tcl).
#
# Known answer (seconds, no build/ state): the judge (ilfd_judge.tcl) on made-up piecewise-
# linear waveforms whose crossings are placed exactly (unequal spacing errors, the worst phase
# first and last, the worse cycle first and second, rise and fall apart); the lab's own deck
# (ilfd_lock.spice through ilfd_bench.tcl) on a made-up ring of ideal sources
# (lab2_ring.spice: known spacing errors, a known non-round supply current, a known locked
# band); the grader's reductions (ilfd_bench.tcl: the worst current of a point, the worst MC
# seed, the common band, the span of the -fins points) on unequal inputs in both orders.
# Independent (the reference, tt unless said): an own transient of the RC-extracted array at
# 2.0 GHz (lab2_ref_tran.spice: own sources, a sense source in the supply, single-ended
# phases) measured here; the reference test's saved waveforms (the sweeps at tt and the two
# extremes, the free-running runs) reread with this file's own crossing and frequency-ratio
# code; the layout's bounding box from its GDS (klayout's Python module).
source [file join $here .. labs lab2-ilfd benches ilfd_bench.tcl]
namespace eval lab2fig {
    variable dir [file dirname [file normalize [info script]]]
    variable ref [file join [ivdl::top] build cases lab2 work reference]
    variable kat_runs {}
}

# ---- made-up waveforms for the judge: piecewise linear through chosen crossings

# The samples on grid T of a signal that crosses zero at the times of CROSS ({time rise|fall},
# sorted), linear with slope 1/TAU within TAU of a crossing and at +-1 between: linear
# interpolation between two samples around a crossing lands on it exactly.
proc lab2fig::pwl {t cross tau} {
    set out {}; set i 0; set n [llength $cross]
    foreach x $t {
        while {$i < $n && [lindex $cross $i 0] <= $x} { incr i }
        # the crossings before and after x
        set v [expr {$i > 0 ? ([lindex $cross $i-1 1] eq "rise" ? 1.0 : -1.0) : ([lindex $cross 0 1] eq "rise" ? -1.0 : 1.0)}]
        set d 1e99
        if {$i > 0} { set d [expr {$x - [lindex $cross $i-1 0]}] }
        if {$i < $n} { set d [expr {min($d, [lindex $cross $i 0] - $x)}] }
        lappend out [expr {$v * min(1.0, $d / $tau)}]
    }
    return $out
}
# A made-up judge waveform: output cycles from each time of STARTS to the next (each a rising
# crossing of v1); in cycle n (0, 1, ...) the 8 edges (v1..v4 rising, then v1..v4 falling) sit at
# start + (j/8 + ERR_n(j)/100) * (cycle length), ERRS a list per cycle of 8 errors (% of the
# cycle, the first 0); POS (optional, a lambda of n and the fraction of cycle n) gives the
# time instead (a chirp); supply column I (A).
proc lab2fig::judge_wave {starts errs tstop dt i {pos {}}} {
    foreach k {1 2 3 4} { set c($k) {} }
    set n 0
    foreach t0 [lrange $starts 0 end-1] t1 [lrange $starts 1 end] e $errs {
        foreach j {0 1 2 3 4 5 6 7} {
            set frac [expr {$j / 8.0 + [lindex $e $j] / 100.0}]
            set x [expr {[llength $pos] ? [apply $pos $n $frac] : $t0 + $frac * ($t1 - $t0)}]
            lappend c([expr {$j % 4 + 1}]) [list $x [expr {$j < 4 ? "rise" : "fall"}]]
        }
        incr n
    }
    set t {}
    for {set n 0} {$n * $dt <= $tstop} {incr n} { lappend t [expr {$n * $dt}] }
    set w [dict create t $t]
    foreach k {1 2 3 4} { dict set w v$k [pwl $t [lsort -real -index 0 $c($k)] [expr {4 * $dt}]] }
    dict set w i [lrepeat [llength $t] $i]
    dict set w vbp [lrepeat [llength $t] 0.55]
    return $w
}

# error patterns (% of the output period, the v1 rise first): worst phase first (v2 rising),
# worst last (v4 falling, negative), worst in the middle (v3 rising), a quieter one (1.2 %), and
# a background one on every other cycle, worse than all (2.9 %): the judge must read its two
# cycles only
namespace eval lab2fig {
    variable P_first {0 2.1 -0.6 0.9 0.4 -1.1 0.5 -1.4}
    variable P_last  {0 0.6 -0.9 1.3 -0.5 1.0 0.8 -2.3}
    variable P_mid   {0 -0.7 1.9 0.3 -1.2 0.4 -0.5 0.8}
    variable Q       {0 -0.8 1.2 0.4 -0.3 0.7 -0.2 0.5}
    variable BG      {0 -0.4 0.3 2.9 0.2 -0.3 0.1 0.2}
}

fig::kat "lab2 judge phase error, fixed input: the worst |error| over the 8 phases (worst first, worst last and negative) and over the last two cycles (the worse one first, second); rise and fall apart" {
    set T [expr {8 / 2.0e9}]
    set starts {}
    for {set n 0} {$n < 32} {incr n} { lappend starts [expr {6e-9 + $n * $T}] }
    # cycles 0..30; the waveform ends 0.3 T into cycle 30: the judge reads the last two whole
    # ones, 28 and 29
    set tstop [expr {[lindex $starts 30] + 0.3 * $T}]
    set bad {}
    foreach {name a b want} [list first-then-quiet $lab2fig::P_first $lab2fig::Q 2.1 quiet-then-first $lab2fig::Q $lab2fig::P_first 2.1 \
                                 last-then-quiet $lab2fig::P_last $lab2fig::Q 2.3 quiet-then-last $lab2fig::Q $lab2fig::P_last 2.3] {
        set errs [concat [lrepeat 28 $lab2fig::BG] [list $a $b] [list $lab2fig::Q]]
        set w [lab2fig::judge_wave $starts $errs $tstop 10e-12 -1.3579e-3]
        set r [ilfd::judge_lock $w 2.0e9 $tstop]
        if {[dict get $r lock] != 1} { lappend bad "$name: not locked ($r)"; continue }
        if {abs([dict get $r phase_err_pct] - $want) > 0.01} { lappend bad "$name: phase error [dict get $r phase_err_pct] %, want $want %" }
        if {abs([dict get $r idd_ma] - 1.3579) > 1e-6} { lappend bad "$name: current [dict get $r idd_ma] mA, want 1.3579" }
        if {abs([dict get $r fout_mhz] - 250) > 0.01} { lappend bad "$name: fout [dict get $r fout_mhz] MHz, want 250" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

# The free-running judge (ilfd::judge_free: the note's frequency, Lab 1's delay row): made-up
# rings settling over their first half to a known period (from 20 % slow, from 20 % fast), read
# over the second half: 0.001 % allowed, where the whole run's mean period is 2 % off or more;
# the current the mean drawn (sign, scale); a ring that stops yields no frequency.
fig::kat "lab2 judge, free-running: the period over the second half of the run (rings settling to 5.123 and 3.3 ns from slow and from fast), the current, none for a ring that stops" {
    set bad {}
    foreach {T k} {5.123e-9 0.2 3.3e-9 -0.2} {
        set w [fig::settling_ring $T $k -1.2345e-3]
        set r [ilfd::judge_free $w 100e-9]
        puts [format "      settling to %.3f ns: fout %.4f MHz, idd %.5f mA, amplitude %.3f V" [expr {$T * 1e9}] [dict get $r fout_mhz] [dict get $r idd_ma] [dict get $r amp_v]]
        if {abs([dict get $r fout_mhz] * 1e6 * $T - 1) > 1e-5} { lappend bad "T $T: fout [dict get $r fout_mhz] MHz, want [expr {1e-6 / $T}]" }
        if {abs([dict get $r idd_ma] - 1.2345) > 1e-6} { lappend bad "T $T: current [dict get $r idd_ma] mA, want 1.2345" }
        if {[dict get $r lock] != 0} { lappend bad "T $T: a free-running run judged locked" }
    }
    set r [ilfd::judge_free [fig::stopping_ring -1.2345e-3] 100e-9]
    if {[dict get $r fout_mhz] != 0} { lappend bad "a ring that stops at 40 ns: fout [dict get $r fout_mhz] MHz" }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

fig::kat "lab2 judge phase error, swept input: at 2.0 GHz the worst |error| against the input's own phase over the 8 phases and the cycle there and the next (each order); the current over them" {
    # the input: 2.3 GHz, ramped down at 5 GHz/us from 10 ns; the ring locked at fin/8 all
    # along (output cycle n starts at input cycle 8 n + 19, after the judge's first 5 ns); an
    # edge at fraction x of cycle n sits where the input has run 8 (n + x) + 19 cycles
    set f0 2.3e9; set k -5e15; set tsw 10e-9
    set N2t [list {m} "expr {\$m / $f0 <= $tsw ? \$m / $f0 : $tsw + (-($f0) + sqrt(($f0)**2 + 2 * ($k) * (\$m - $f0 * $tsw))) / ($k)}"]
    set starts {}
    for {set n 0} {$n < 26} {incr n} { lappend starts [apply $N2t [expr {8.0 * $n + 19}]] }
    set pos [list {n x} "apply {$N2t} \[expr {8.0 * (\$n + \$x) + 19}\]"]
    # the cycle the judge reads at 2.0 GHz: the one starting nearest it (input frequency)
    set near -1; set bd 1e99
    foreach s $starts n [lsearch -all $starts *] {
        set d [expr {abs($f0 + $k * max($s - $tsw, 0) - 2.0e9)}]
        if {$d < $bd} { set bd $d; set near $n }
    }
    set bad {}
    foreach {name a b want} [list first-then-quiet $lab2fig::P_first $lab2fig::Q 2.1 quiet-then-last $lab2fig::Q $lab2fig::P_last 2.3 \
                                 mid-then-quiet $lab2fig::P_mid $lab2fig::Q 1.9 quiet-then-first $lab2fig::Q $lab2fig::P_first 2.1] {
        set errs [concat [lrepeat $near $lab2fig::BG] [list $a $b] [lrepeat [expr {25 - $near - 2}] $lab2fig::BG]]
        set w [lab2fig::judge_wave $starts $errs [expr {[lindex $starts end] + 1e-9}] 10e-12 -0.98765e-3 $pos]
        set r [ilfd::judge_sweep $w [dict create fin $f0 frate $k tsw $tsw win 20 at 2.0e9]]
        set at [dict get $r at 2.0e9]
        if {[dict get $at lock] != 1} { lappend bad "$name: not locked at 2.0 GHz ($at)"; continue }
        if {abs([dict get $at phase_err_pct] - $want) > 0.01} { lappend bad "$name: phase error [dict get $at phase_err_pct] %, want $want %" }
        if {abs([dict get $at idd_ma] - 0.98765) > 1e-6} { lappend bad "$name: current [dict get $at idd_ma] mA, want 0.98765" }
        if {abs([dict get $at fin] - ($f0 + $k * ([lindex $starts $near] - $tsw))) > 1e3} { lappend bad "$name: read at [dict get $at fin] Hz, not cycle $near's start" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

# ---- the lab's own deck on the made-up ring (lab2_ring.spice)

# The ring's E_k, C_k for the wanted edge errors ERR (% of the period, edge 0 = v1 rising = 0):
# the rising edge of phase k at (k-1)/8 + E_k - a_k, the falling one at (k-1)/8 + 1/2 + E_k + a_k
# (cycles; a_k = asin(C_k) / 2 pi); E_1 = 0, a_1 = ERR(4)/2 (v1's duty cycle).
proc lab2fig::ring_values {err} {
    set E [lmap x $err { expr {$x / 100.0} }]
    set a1 [expr {[lindex $E 4] / 2.0}]
    set s [dict create e1 0.0 c1 [expr {sin(2 * acos(-1) * $a1)}]]
    foreach k {2 3 4} {
        set r [lindex $E [expr {$k - 1}]]; set f [lindex $E [expr {$k + 3}]]
        # rise: e - a = r - a1 (edge 0 sits at -a1); fall: e + a = f - a1
        set a [expr {($f - $r) / 2.0}]
        dict set s e$k [expr {($r + $f) / 2.0 - $a1}]
        dict set s c$k [expr {sin(2 * acos(-1) * $a)}]
    }
    return $s
}
proc lab2fig::ring_file {name phi err idd irip} {
    variable dir
    set s [dict merge [ring_values $err] [dict create phi $phi idd $idd irip $irip]]
    set fh [open [file join $dir lab2_ring.spice] r]; set text [read $fh]; close $fh
    set map {}
    dict for {k v} $s { lappend map @[string toupper $k]@ $v }
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} { error "lab2_ring.spice: $left not filled" }
    set f [file join [ivdl::build figures lab2_kat] $name.spice]
    set fh [open $f w]; puts $fh $text; close $fh
    return $f
}
# The made-up swept input (the grader's direction, down; faster and shorter than its sweep) and
# the ring's band: FREE outside [LO, HI], the input's phase / 8 inside (phase continuous).
namespace eval lab2fig { variable kat_sweep {from 2.7e9 to 1.3e9 rate 5e15 settle 20 lo 1.63e9 hi 2.37e9 free 400e6} }
proc lab2fig::sweep_phi {} {
    variable kat_sweep
    dict with kat_sweep {}
    set k [expr {-$rate}]; set tsw [expr {$settle * 1e-9}]
    set N [list t "expr {$from * \$t + 0.5 * $k * max(\$t - $tsw, 0) ** 2}"]
    set t1 [expr {$tsw + ($hi - $from) / $k}]; set t2 [expr {$tsw + ($lo - $from) / $k}]
    set p1 [expr {[apply $N $t1] / 8}]; set p2 [expr {[apply $N $t2] / 8}]
    set in "($from*time + 0.5*($k)*pow(max(time-$tsw,0),2))/8"
    return "time < $t1 ? $p1 + $free*(time-$t1) : (time < $t2 ? $in : $p2 + $free*(time-$t2))"
}
# The three runs of the deck (fixed 2.0 GHz: worst phase first, worst last; the sweep), once
# per test run: dict fixed_first, fixed_last, sweep -> the judge's figures.
proc lab2fig::kat_runs {} {
    variable kat_runs; variable kat_sweep; variable P_first; variable P_last; variable P_mid
    if {[dict size $kat_runs]} { return $kat_runs }
    set f1 [ring_file lab2_ring_first "2.0e9/8*time" $P_first 1.2345e-3 0.4e-3]
    set f2 [ring_file lab2_ring_last "2.0e9/8*time" $P_last 0.8765e-3 0.3e-3]
    set f3 [ring_file lab2_ring_sweep [sweep_phi] $P_mid 1.4321e-3 0.5e-3]
    set keep $::ilfd::area
    set ::ilfd::area [file join figures lab2_kat]
    dict with kat_sweep {}
    # 120 ns at 2.0 GHz: 28 judged output cycles (the judge needs 22)
    set batch [list fixed_first [ilfd::job lab2_kat_first tt 1.8 27 2.0e9 0.5 [dict create files [list $f1] cw 0] tstop 120] \
                   fixed_last [ilfd::job lab2_kat_last tt 1.8 27 2.0e9 0.5 [dict create files [list $f2] cw 0] tstop 120] \
                   sweep [ilfd::sweep_job lab2_kat_sweep tt 1.8 27 $from $to $rate $settle [dict create files [list $f3] cw 0] 2.0e9]]
    set err [catch {ilfd::run $batch} res]
    set ::ilfd::area $keep
    if {$err} { error $res }
    dict for {k r} $res { puts [format "      deck on the made-up ring, %s: %.1f s" $k [dict get $r cpu_s]] }
    set kat_runs $res
}

fig::kat "lab2 deck, fixed 2.0 GHz on a made-up ring: phase error 2.1 % (worst phase first) and 2.3 % (worst last, negative), supply current 1.2345 / 0.8765 mA (sign, scale, loads not counted), 250 MHz" {
    set r [lab2fig::kat_runs]
    set bad {}
    foreach {k ph idd} {fixed_first 2.1 1.2345 fixed_last 2.3 0.8765} {
        set x [dict get $r $k]
        puts [format "      %s: lock %s, phase error %.4f %%, current %.5f mA, fout %.3f MHz" $k [dict get $x lock] [dict get $x phase_err_pct] [dict get $x idd_ma] [dict get $x fout_mhz]]
        if {[dict get $x lock] != 1} { lappend bad "$k: not locked ($x)"; continue }
        # tolerances: the deck's 20 ps step on a 4 ns cycle (0.02 %) and the ripple's part
        # cycle in the judge's half-run window (< 0.2 %)
        if {abs([dict get $x phase_err_pct] - $ph) > 0.03} { lappend bad "$k: phase error [dict get $x phase_err_pct] %, want $ph %" }
        if {abs([dict get $x idd_ma] - $idd) > 0.005 * $idd} { lappend bad "$k: current [dict get $x idd_ma] mA, want $idd mA" }
        if {abs([dict get $x fout_mhz] - 250) > 0.05} { lappend bad "$k: fout [dict get $x fout_mhz] MHz, want 250" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

fig::kat "lab2 deck, swept down on a made-up ring locked from 2.37 down to 1.63 GHz: the band's ends (lo, hi) within 25 MHz; at 2.0 GHz phase error 1.9 % and current 1.4321 mA" {
    set x [dict get [lab2fig::kat_runs] sweep]
    set band [ilfd::swept_band [dict get $x spans] 2.0e9]
    set at [dict get $x at 2.0e9]
    puts [format "      spans %s, band %s GHz; at %.4f GHz: lock %s, phase error %.4f %%, current %.5f mA" [dict get $x spans] $band [expr {[dict get $at fin]/1e9}] [dict get $at lock] [dict get $at phase_err_pct] [dict get $at idd_ma]]
    set bad {}
    if {[llength [dict get $x spans]] != 1} { lappend bad "spans [dict get $x spans], want one" }
    # an output cycle is 17-20 MHz of the sweep here: an edge read one cycle late is allowed
    lassign $band lo hi
    if {!([string is double -strict $lo] && abs($lo - 1.63) < 0.025 && abs($hi - 2.37) < 0.025)} { lappend bad "band $band GHz, want 1.63 2.37" }
    if {[dict get $at lock] != 1} { lappend bad "not locked at 2.0 GHz ($at)" }
    if {abs([dict get $at phase_err_pct] - 1.9) > 0.03} { lappend bad "phase error at 2.0 GHz [dict get $at phase_err_pct] %, want 1.9 %" }
    if {abs([dict get $at idd_ma] - 1.4321) > 0.005 * 1.4321} { lappend bad "current at 2.0 GHz [dict get $at idd_ma] mA, want 1.4321 mA" }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

fig::kat "lab2 grader reductions: the worst current of a point, the worst MC seed, the common band, the -fins span: unequal inputs in both orders" {
    set bad {}
    foreach runs [list {{1.4595 {RF at 2.00 GHz (swept)}} {1.1331 {free-running 323 MHz}}} {{1.1331 {free-running 323 MHz}} {1.4595 {RF at 2.00 GHz (swept)}}}] {
        set w [ilfd::worst_current $runs]
        if {$w ne {1.4595 {RF at 2.00 GHz (swept)}}} { lappend bad "worst current of {$runs}: $w" }
    }
    foreach errs {{0.12 0.17 0.09} {0.17 0.09 0.12} {0.09 0.12 0.17}} {
        if {[ilfd::worst_mc $errs] != 0.17} { lappend bad "worst MC of {$errs}: [ilfd::worst_mc $errs]" }
    }
    if {[ilfd::worst_mc {0.12 100}] != 100 || [ilfd::worst_mc {100 0.12}] != 100} { lappend bad "an unlocked MC sample (100) is not the worst" }
    # overlaps: max of the lows, min of the highs
    foreach bands [list {{1.85 2.45} {1.95 2.60}} {{1.95 2.60} {1.85 2.45}} {{2.442 3.027} {1.963 3.4}} {{1.963 3.4} {2.442 3.027}}] \
            want {{1.95 2.45} {1.95 2.45} {2.442 3.027} {2.442 3.027}} {
        set cb [ilfd::common_band $bands]
        if {[lmap x $cb { format %.3f $x }] ne [lmap x $want { format %.3f $x }]} { lappend bad "common band of {$bands}: $cb, want $want" }
    }
    if {[ilfd::common_band {{1.6 1.9} {2.0 2.4}}] ne {0 0} || [ilfd::common_band {{2.0 2.4} {1.6 1.9}}] ne {0 0}} { lappend bad "disjoint bands overlap" }
    foreach fins {{2.2e9 1.8e9 2.0e9} {1.8e9 2.2e9 2.0e9}} {
        set s [ilfd::fins_span $fins 1.6 2.4]
        if {[lmap x $s { format %.3f $x }] ne {1.800 2.200}} { lappend bad "span of {$fins}: $s" }
    }
    if {[ilfd::fins_span {2.2e9} 1.6 2.4] ne {2.2 2.2}} { lappend bad "span of one point: [ilfd::fins_span {2.2e9} 1.6 2.4]" }
    if {[llength $bad]} { error [join $bad "; "] }
    expr 1
}

# ---- independent measurements of the reference

# A waveform file with one time column (the bench's wrdata): its columns as lists.
proc lab2fig::columns {file} {
    set fh [open $file r]
    while {[gets $fh l] >= 0} {
        set f [regexp -all -inline {\S+} $l]
        if {![string is double -strict [lindex $f 0]]} continue
        set i 0
        foreach x $f { lappend c($i) $x; incr i }
    }
    close $fh
    if {![array size c]} { error "$file: no data" }
    lmap i [lsort -integer [array names c]] { set c($i) }
}
# The reference test's saved run of POINT (a spice/ folder's name): its waveform's columns
# (time v1..v4 i vbp) and, for a sweep, the input read off its deck's RF source: {f0 k tsw}.
proc lab2fig::saved {run} {
    variable ref
    set d [file join $ref spice $run]
    if {![file isfile [file join $d wave0.txt]]} { error "no saved run $run in $ref: the Lab 2 reference test has not run" }
    set cols [columns [file join $d wave0.txt]]
    set fh [open [file join $d deck.spice] r]; set deck [read $fh]; close $fh
    set in {}
    regexp -line {^BRP .*\(([-0-9.eE+]+)\*time \+ 0\.5\*([-0-9.eE+]+)\*pow\(max\(time-([-0-9.eE+]+),0\),2\)\)} $deck -> f0 k tsw
    if {[info exists f0]} { set in [list $f0 $k $tsw] }
    return [list $cols $in]
}
proc lab2fig::rises {t v from} { lmap x [fig::crossings $t $v 0.0 $from] { expr {[lindex $x 1] eq "rise" ? [lindex $x 0] : [continue]} } }
# The input's cycle count and frequency at time X of a sweep {f0 k tsw}
proc lab2fig::ncyc {in x} { lassign $in f0 k tsw; expr {$f0 * $x + 0.5 * $k * max($x - $tsw, 0) ** 2} }
proc lab2fig::fin {in x} { lassign $in f0 k tsw; expr {$f0 + $k * max($x - $tsw, 0)} }
# The locked band of a sweep, own rule: the longest run of output cycles (rising crossings of
# v1) over each of which the input advanced 8 cycles within 0.05 (0.6 %, 2.3 output degrees
# per cycle: a ring running free beats far faster); the input frequencies at its two ends,
# {lo hi} GHz ({0 0}: none).
proc lab2fig::own_band {t v1 in} {
    set r [rises $t $v1 5e-9]
    set best {}; set run {}
    foreach a [lrange $r 0 end-1] b [lrange $r 1 end] {
        if {abs([ncyc $in $b] - [ncyc $in $a] - 8) < 0.05} {
            if {![llength $run]} { set run [list $a $b] } else { lset run 1 $b }
            if {![llength $best] || [lindex $run 1] - [lindex $run 0] > [lindex $best 1] - [lindex $best 0]} { set best $run }
        } else { set run {} }
    }
    if {![llength $best]} { return {0 0} }
    lsort -real [lmap x $best { expr {[fin $in $x] / 1e9} }]
}
# The 8 edge times of the output cycle starting at T0 (v1..v4 rising, then falling: the first
# of each after T0 - T/16): CR the crossings of v1..v4.
proc lab2fig::edges {cr t0 T} {
    set out {}
    foreach dir {rise fall} {
        foreach c $cr {
            set x ""
            foreach e $c { if {[lindex $e 1] eq $dir && [lindex $e 0] >= $t0 - $T / 16} { set x [lindex $e 0]; break } }
            if {$x eq ""} { error "no $dir after [format %.3g $t0] s" }
            lappend out $x
        }
    }
    return $out
}
# Phase spacing error (%) of the cycles starting at STARTS (rising crossings of v1, each with
# the next one in R): the worst |error| of the 8 edges; against the input's cycle count IN
# (a sweep) or the cycle's own length (fixed input).
proc lab2fig::own_spacing {t vs r starts {in {}}} {
    set cr [lmap v $vs { fig::crossings $t $v 0.0 [expr {[lindex $starts 0] - 5e-9}] }]
    set worst 0
    foreach t0 $starts {
        set t1 [lindex $r [expr {[lsearch -exact -real $r $t0] + 1}]]
        set e [edges $cr $t0 [expr {$t1 - $t0}]]
        foreach x $e j {0 1 2 3 4 5 6 7} {
            set frac [expr {[llength $in] ? ([ncyc $in $x] - [ncyc $in $t0]) / 8.0 : ($x - $t0) / ($t1 - $t0)}]
            set worst [expr {max($worst, abs($frac - $j / 8.0) * 100)}]
        }
    }
    return $worst
}

# index in R (rising crossings) of the output cycle whose input frequency is nearest F
proc lab2fig::nearest {r in F} {
    set j -1; set bd 1e99
    foreach x [lrange $r 0 end-2] n [lsearch -all [lrange $r 0 end-2] *] {
        set d [expr {abs([fin $in $x] - $F)}]
        if {$d < $bd} { set bd $d; set j $n }
    }
    return $j
}

# the own transient of the RC-extracted array at 2.0 GHz (tt), once per run: dict t, d1..d4
# (differential phases), i (A, into the array), cpu_s
proc lab2fig::own_tran {} {
    variable dir; variable ref; variable own
    if {[info exists own]} { return $own }
    set rc [file join $ref layout magic rc ilfd_rc.spice]
    if {![file isfile $rc]} { error "no RC-extracted netlist in $ref: the Lab 2 reference test has not run" }
    set fh [open $rc r]; set text [read $fh]; close $fh
    if {![regexp -line -nocase {^\.subckt\s+ilfd\s+(.*)$} $text -> pins]} { error "$rc: no .subckt ilfd" }
    set map {VDD vdd VSS 0 RFP rfp RFN rfn VBN vbn VBP vbp}
    set nodes [lmap p $pins { expr {[dict exists $map $p] ? [dict get $map $p] : [string tolower $p]} }]
    # 100 ns: the ring is locked from the first cycles; the spacing settles within 0.002 % by 90 ns
    set deck [ivdl::spice::deck [file join $dir lab2_ref_tran.spice] [dict create rcnet $rc \
                  phaseload [file join [ivdl::top] labs lab2-ilfd benches phaseload.spice] pins $nodes fin 2.0e9 tstop 100]]
    set t0 [clock milliseconds]
    fig::run lab2_ref_tran $deck done
    set w [fig::wave [file join [ivdl::build figures] lab2_ref_tran ref.txt] {o1p o1n o2p o2n o3p o3n o4p o4n i}]
    set own [dict create t [dict get $w t] i [dict get $w i] cpu_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
    foreach k {1 2 3 4} { dict set own d$k [lmap a [dict get $w o${k}p] b [dict get $w o${k}n] { expr {$a - $b} }] }
    puts [format "      own transient of the RC-extracted array, 100 ns at 2.0 GHz: %.1f s" [dict get $own cpu_s]]
    return $own
}

fig::indep "lab2 current (tt, RC-extracted): the own transient's mean supply current at 2.0 GHz (sense source, 5 whole output cycles) and the saved runs reread: the row is their greatest within 2 %" {
    set o [lab2fig::own_tran]
    set r [lab2fig::rises [dict get $o t] [dict get $o d1] 60e-9]
    if {[llength $r] < 6} { error "own transient: [llength $r] output cycles after 60 ns" }
    set locked [expr {1e3 * [fig::mean [dict get $o t] [dict get $o i] [lindex $r 0] [lindex $r 5]]}]
    # the free-running run (RF at DC), reread: the same supply column, own mean over its
    # whole cycles after 75 ns
    lassign [lab2fig::saved rc_free_tt_1.8V_27C] cols
    lassign $cols t v1 - - - i
    set fr [lab2fig::rises $t $v1 75e-9]
    set free [expr {-1e3 * [fig::mean $t $i [lindex $fr 0] [lindex $fr end]]}]
    puts [format "      own: locked at 2.0 GHz %.4f mA, free-running %.4f mA" $locked $free]
    # the two differ by 29 %: the row's worst is the locked one; 2 % is 7x the own transient's
    # distance from the sweep's reading (0.01 %) and far inside a factor 2 or the other run
    fig::near "ilfd_current tt" [dict get [fig::row lab2 ilfd_current {tt_1.8V_27C *}] measured] [expr {max($locked, $free)}] 0.02
}

fig::indep "lab2 current (ss, ff extremes): the saved sweep's supply column where the input passes 2.02-1.98 GHz and the free-running run, own means: the row is their greatest within 2 %" {
    foreach p {ss_1.62V_125C ff_1.98V_-40C} {
        lassign [lab2fig::saved rc_sweep_$p] cols in
        lassign $cols t - - - - i
        lassign $in f0 k tsw
        set sw [expr {-1e3 * [fig::mean $t $i [expr {$tsw + (2.02e9 - $f0) / $k}] [expr {$tsw + (1.98e9 - $f0) / $k}]]}]
        lassign [lab2fig::saved rc_free_$p] cols
        lassign $cols t v1 - - - i
        set fr [lab2fig::rises $t $v1 75e-9]
        set free [expr {-1e3 * [fig::mean $t $i [lindex $fr 0] [lindex $fr end]]}]
        puts [format "      own %s: at 2.0 GHz (swept) %.4f mA, free-running %.4f mA" $p $sw $free]
        fig::near "ilfd_current $p" [dict get [fig::row lab2 ilfd_current $p*] measured] [expr {max($sw, $free)}] 0.02
    }
    expr 1
}

fig::indep "lab2 phase error (tt, RC-extracted): the own transient's worst spacing error over 8 phases (single-ended nodes) and the saved sweep's at 2.0 GHz, own crossings: the row within 0.02-0.025 % of the period" {
    set o [lab2fig::own_tran]
    set r [lab2fig::rises [dict get $o t] [dict get $o d1] 5e-9]
    set vs [lmap k {1 2 3 4} { dict get $o d$k }]
    # the last 3 whole cycles
    set fixed [lab2fig::own_spacing [dict get $o t] $vs $r [lrange $r end-3 end-1]]
    # the sweep: the output cycle starting nearest 2.0 GHz and the next (the row's reading)
    lassign [lab2fig::saved rc_sweep_tt_1.8V_27C] cols in
    lassign $cols t v1 v2 v3 v4
    set sr [lab2fig::rises $t $v1 5e-9]
    set j [lab2fig::nearest $sr $in 2.0e9]
    set swept [lab2fig::own_spacing $t [list $v1 $v2 $v3 $v4] $sr [lrange $sr $j $j+1] $in]
    set row [dict get [fig::row lab2 ilfd_phase_error {tt_1.8V_27C *}] measured]
    puts [format "      own: fixed 2.0 GHz %.4f %%, swept at %.4f GHz %.4f %%; row %.4f %%" $fixed [expr {[lab2fig::fin $in [lindex $sr $j]] / 1e9}] $swept $row]
    # the row is ~0.125 %: half or twice it is 0.06 % off; the own fixed run (settled, not
    # chirped) reads 0.119 % (the fine bench's figure), the same reading of the sweep the same
    fig::near "ilfd_phase_error tt (own transient)" $row $fixed 0 0.025
    fig::near "ilfd_phase_error tt (sweep reread)" $row $swept 0 0.02
}

fig::indep "lab2 phase error (ff extreme; ss, where the own band leaves 2.0 GHz out: 100): the saved sweeps at 2.0 GHz, own crossings, within 0.02 % of the period" {
    foreach p {ss_1.62V_125C ff_1.98V_-40C} {
        lassign [lab2fig::saved rc_sweep_$p] cols in
        lassign $cols t v1 v2 v3 v4
        lassign [lab2fig::own_band $t $v1 $in] lo hi
        set row [dict get [fig::row lab2 ilfd_phase_error "$p *"] measured]
        # 2.0 GHz more than 20 MHz outside the own band: not locked there, the row must say 100
        if {$hi == 0 || 2.0 < $lo - 0.02 || 2.0 > $hi + 0.02} {
            puts "      own $p: band $lo-$hi GHz, 2.0 GHz outside: row $row"
            if {$row != 100} { error "ilfd_phase_error $p: $row, but the own band $lo-$hi GHz leaves 2.0 GHz out (want 100)" }
            continue
        }
        set sr [lab2fig::rises $t $v1 5e-9]
        set j [lab2fig::nearest $sr $in 2.0e9]
        set own [lab2fig::own_spacing $t [list $v1 $v2 $v3 $v4] $sr [lrange $sr $j $j+1] $in]
        puts [format "      own %s: %.4f %%, row %.4f %%" $p $own $row]
        fig::near "ilfd_phase_error $p" $row $own 0 0.02
    }
    expr 1
}

fig::indep "lab2 phase error (tt_mm MC, schematic): each saved seed's run (2.0 GHz) reread, own lock rule and crossings: the row is the greatest seed's within 0.01 % of the period" {
    set each {}
    foreach run [lsort [glob -nocomplain -tails -directory [file join $::lab2fig::ref spice] mc_seed*]] {
        lassign [lab2fig::saved $run] cols in
        lassign $cols t v1 v2 v3 v4
        set r [lab2fig::rises $t $v1 5e-9]
        # locked: the input ran 8 cycles (within 0.05) over each of the last 20 output cycles
        set lk [expr {[llength $r] > 22}]
        foreach a [lrange $r end-20 end-1] b [lrange $r end-19 end] { if {abs([lab2fig::ncyc $in $b] - [lab2fig::ncyc $in $a] - 8) > 0.05} { set lk 0 } }
        set e [expr {$lk ? [lab2fig::own_spacing $t [list $v1 $v2 $v3 $v4] $r [lrange $r end-2 end-1] $in] : 100}]
        puts [format "      own %s: %s %.4f %%" $run [expr {$lk ? "locked" : "not locked"}] $e]
        lappend each $e
    }
    if {[llength $each] < 2} { error "[llength $each] saved MC runs: the Lab 2 reference test has not run" }
    set row [dict get [fig::row lab2 ilfd_phase_error "tt_mm MC *"] measured]
    # the seeds read 0.173 and 0.121 %: the least seed's is 0.05 % off, a factor 2 0.09 %; the
    # runs are settled (the last 10 cycles read alike to 1e-10)
    fig::near "ilfd_phase_error MC (greatest seed)" $row [tcl::mathfunc::max {*}$each] 0 0.01
}

fig::indep "lab2 lock range (tt): the saved sweep reread with an own frequency-ratio rule: the row's lo and hi each within 15 MHz of the own band's; the -fins row locked where the own band holds its point" {
    lassign [lab2fig::saved rc_sweep_tt_1.8V_27C] cols in
    lassign $cols t v1
    lassign [lab2fig::own_band $t $v1 $in] lo hi
    set row [dict get [fig::row lab2 ilfd_lock_range "*, swept"] measured]
    puts [format "      own band %.4f-%.4f GHz, row %s" $lo $hi $row]
    # the edges are 1.26 GHz apart: a swapped pair or a halved edge is far outside 15 MHz
    # (an output cycle of the sweep is 8-13 MHz of input)
    fig::near "ilfd_lock_range lo" [lindex $row 0] $lo 0 0.015
    fig::near "ilfd_lock_range hi" [lindex $row 1] $hi 0 0.015
    # the row checked at the -fins points (one point, 2.2 GHz, 0.2 GHz inside the own band):
    # {F F} when locked there, {0 0} when not
    set chk [fig::row lab2 ilfd_lock_range "*, checked at *"]
    if {![regexp {checked at ([0-9.]+) GHz} [dict get $chk cond] -> f]} { error "the -fins row's conditions: [dict get $chk cond]" }
    set want [expr {$f >= $lo + 0.02 && $f <= $hi - 0.02 ? [list $f $f] : {0 0}}]
    if {[lmap x [dict get $chk measured] { format %.3f $x }] ne [lmap x $want { format %.3f $x }]} {
        error "ilfd_lock_range checked at $f GHz: [dict get $chk measured], the own band $lo-$hi GHz says $want"
    }
    expr 1
}

fig::indep "lab2 common band (ss, ff): each saved sweep reread with the own rule, the overlap (greatest low, least high) taken here: the row within 15 MHz" {
    set lows {}; set highs {}
    foreach p {ss_1.62V_125C ff_1.98V_-40C} {
        lassign [lab2fig::saved rc_sweep_$p] cols in
        lassign $cols t v1
        lassign [lab2fig::own_band $t $v1 $in] lo hi
        puts [format "      own band %s: %.4f-%.4f GHz" $p $lo $hi]
        lappend lows $lo; lappend highs $hi
    }
    set lo [tcl::mathfunc::max {*}$lows]; set hi [tcl::mathfunc::min {*}$highs]
    set row [dict get [fig::row lab2 ilfd_common_band *] measured]
    # the bands' ends are 0.48-0.44 GHz apart (ss 2.442-3.027, ff 1.963-3.4): the wrong end of
    # either is far outside 15 MHz
    fig::near "ilfd_common_band lo" [lindex $row 0] $lo 0 0.015
    fig::near "ilfd_common_band hi" [lindex $row 1] $hi 0 0.015
}

fig::indep "lab2 area: the bounding box of the reference's GDS (klayout): the row's mm2 within 2 %, its note's W and H within 0.5 um" {
    set gds [file join $::lab2fig::ref layout magic check ilfd.gds]
    if {![file isfile $gds]} { error "no GDS $gds: the Lab 2 reference test has not run" }
    set py {import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv[1])
top = [c for c in l.top_cells() if c.name == "ilfd"][0]
b = top.dbbox()
print("%.4f %.4f" % (b.width(), b.height()))}
    set py_exe [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    lassign [exec $py_exe -c $py $gds] w h
    set row [fig::row lab2 ilfd_area *]
    if {![regexp {^([0-9.]+) x ([0-9.]+) um$} [dict get $row note] -> rw rh]} { error "ilfd_area note '[dict get $row note]': not W x H um" }
    puts [format "      own GDS bbox %.3f x %.3f um = %.6f mm2; row %s mm2 (%s x %s um)" $w $h [expr {$w * $h * 1e-6}] [dict get $row measured] $rw $rh]
    # the GDS's select implants stand 0.125 um past the drawn box Magic measures: +0.25 um in
    # each direction, +0.9 % in area
    fig::near "ilfd_area" [dict get $row measured] [expr {$w * $h * 1e-6}] 0.02
    fig::near "ilfd_area note W" $rw $w 0 0.5
    fig::near "ilfd_area note H" $rh $h 0 0.5
}

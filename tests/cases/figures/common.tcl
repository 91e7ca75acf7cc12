# Shared procs of the figure cross-checks (tests/test_figures.tcl, issue 35).
#
# Two kinds of check per reported figure:
#   known answer (fig::kat): the lab's own bench deck, run on a made-up DUT (ideal
#     sources, tests/cases/figures/*.spice) whose figures are known by construction,
#     with unequal values in both orders, asymmetric rise/fall and currents that are
#     not round numbers: a min taken for a max, a swapped edge or sense, a factor of 2
#     in the bench's own measurement code FAILs here.  Seconds each; this is what the
#     mutant harness (tests/test_mutants.tcl) runs on each bugged copy.
#   independent (fig::indep): an own deck of the same reference circuit at one point,
#     measured by own Tcl code from its waveforms (fig::wave, fig::crossings), held
#     against the row the lab's reference test saved in this run (build/results).
# IVDL_FIGURES=kat: the known-answer checks only (the mutant harness).
namespace eval fig {}

proc fig::kat_only {} { expr {[info exists ::env(IVDL_FIGURES)] && $::env(IVDL_FIGURES) eq "kat"} }

# A known-answer test: always run.
proc fig::kat {name body} { uplevel 1 [list test "figures kat: $name" $body] }
# An independent-measurement test: not in the mutant harness's quick run.
proc fig::indep {name body} {
    if {[kat_only]} return
    uplevel 1 [list test "figures indep: $name" $body]
}

# GOT within REL (relative) or ABS (absolute) of WANT, else an error naming WHAT.
proc fig::near {what got want {rel 0.02} {abs 0}} {
    if {![string is double -strict $got]} { error "$what: measured '$got', not a number (want $want)" }
    if {abs($got - $want) > max($rel * abs($want), $abs)} {
        error [format "%s: %s, the independent figure %s (allowed %.3g)" $what $got $want [expr {max($rel * abs($want), $abs)}]]
    }
    return 1
}

# Run one deck (text) with ngspice in build/figures/NAME; the job's result dict
# (error when it failed).
proc fig::run {name text expect args} {
    set r [ivdl::spice::run1 $name $text $expect -area [file join figures] -quiet 1 {*}$args]
    if {![dict get $r ok]} { error "$name: [dict get $r error] ([dict get $r log])" }
    return [dict get $r results]
}
# Several decks at once: JOBS a list of {name text expect}; dict name -> results.
proc fig::run_all {jobs args} {
    set js [lmap j $jobs { lassign $j n t e; dict create name $n text $t expect $e }]
    set r [ivdl::spice::run_jobs $js -area figures -quiet 1 {*}$args]
    set out {}
    dict for {n x} $r {
        if {![dict get $x ok]} { error "$n: [dict get $x error] ([dict get $x log])" }
        dict set out $n [dict get $x results]
    }
    return $out
}

# The rows the lab's reference test saved in this run (tests/run.tcl present_rows:
# build/results/NAME.rows); an error when that test has not run.
proc fig::rows {name} {
    set f [file join [ivdl::build results] $name.rows]
    if {![file isfile $f]} { error "no $name rows in build/results: the lab's reference test has not run in this run" }
    return [ivdl::rows::read_saved [list $f]]
}
# The one row of ID whose conditions match the glob COND: its dict.
proc fig::row {name id cond} {
    set m [lmap r [rows $name] { expr {[dict get $r id] eq $id && [string match $cond [dict get $r cond]] ? $r : [continue]} }]
    if {[llength $m] != 1} { error "$name.rows: [llength $m] rows $id at '$cond'" }
    return [lindex $m 0]
}

# An ngspice wrdata file (columns: time v1 time v2 ...: every vector after its own time
# column) as a dict: t -> list, NAMES(i) -> list.
proc fig::wave {file names} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set w [dict create t {}]
    foreach n $names { dict set w $n {} }
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] < 2 * [llength $names]} continue
        if {![string is double -strict [lindex $f 0]]} continue
        dict lappend w t [lindex $f 0]
        set i 1
        foreach n $names { dict lappend w $n [lindex $f $i]; incr i 2 }
    }
    if {![llength [dict get $w t]]} { error "$file: no data" }
    return $w
}
# Times where the list V crosses LEVEL (linear interpolation on T), with the sense:
# a list of {time rise|fall}, from time FROM on.
proc fig::crossings {t v level {from -1e99}} {
    set out {}
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        if {($v0 < $level) != ($v1 < $level)} {
            set tc [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
            if {$tc >= $from} { lappend out [list $tc [expr {$v1 > $v0 ? "rise" : "fall"}]] }
        }
        set t0 $t1; set v0 $v1
    }
    return $out
}
# Mean of V over [A, B] (trapezoids on T).
proc fig::mean {t v a b} {
    set s 0.0
    set t0 [lindex $t 0]; set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set lo [expr {max($t0, $a)}]; set hi [expr {min($t1, $b)}]
        if {$hi > $lo && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($lo - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($hi - $t0) / ($t1 - $t0)}]
            set s [expr {$s + 0.5 * ($va + $vb) * ($hi - $lo)}]
        }
        set t0 $t1; set v0 $v1
    }
    return [expr {$s / ($b - $a)}]
}

# A made-up free-running ring's waveform in the form of ilfd::wave (t v1..v4 i vbp): v_k the
# sine of the ring's phase less (k-1)/8 of a cycle, amplitude AMP(t); the phase integrated on the
# grid DT at the period PERIOD(t) (AMP, PERIOD: lambdas of t in seconds); supply current I (A,
# into the ring: the judge's idd is -I).
proc fig::ring_wave {tstop dt period amp i} {
    set pi2 [expr {2 * acos(-1)}]
    set w [dict create t {} v1 {} v2 {} v3 {} v4 {} i {} vbp {}]
    set ph 0.0
    for {set n 0} {$n * $dt <= $tstop} {incr n} {
        set t [expr {$n * $dt}]
        set a [apply $amp $t]
        dict lappend w t $t
        foreach k {1 2 3 4} { dict lappend w v$k [expr {$a * sin($pi2 * ($ph - ($k - 1) / 8.0))}] }
        dict lappend w i $i; dict lappend w vbp 0.55
        set ph [expr {$ph + $dt / [apply $period $t]}]
    }
    return $w
}
# The two made-up rings of the free-running checks (lab1.tcl, lab2.tcl), 100 ns on a 5 ps grid,
# 0.7 V, drawing I: one settling to the period T, from (1 + K) T (the deviation decaying in
# 10 ns, none from 50 ns on, the judged half); one at 4 ns that stops at 40 ns (0.02 V after).
proc fig::settling_ring {T k i} {
    ring_wave 100e-9 5e-12 [list t "expr {$T * (1 + $k * exp(-\$t / 10e-9) * (\$t < 50e-9))}"] {t {expr 0.7}} $i
}
proc fig::stopping_ring {i} { ring_wave 100e-9 5e-12 {t {expr 4e-9}} {t {expr {$t < 40e-9 ? 0.7 : 0.02}}} $i }

# ilfd_bench.tcl -- Lab 2 bench driver (sourced by grade.tcl, the tests and the study tools).
# Builds ilfd_lock.spice jobs for a DUT (schematic: leaf + bias + array files; extracted: one
# netlist), runs them on the lib's job pool and judges each waveform (ilfd_judge.tcl).
#   ilfd::job NAME CORNER VDD TEMP FIN ARF DUT ?KEY VAL ...?        fixed frequency (ARF 0: free-running)
#   ilfd::sweep_job NAME CORNER VDD TEMP FROM TO RATE SETTLE DUT ?AT?   swept injection
#   ilfd::run BATCH ?-progress 1?                 {key job ...} -> dict key -> figures
#   ilfd::swept_band SPANS CENTRE                 the locked band of a sweep, GHz
#   ilfd::compare DUT CORNERS FINS                the sweep held against the fine bench
#   ilfd::points / freerun / bands                fixed-frequency runs at many points; the
#                                                 edges by bisection (the bench first used)
#   ilfd::track_ceff ARRAY_C LEAF_C ILFD     the array's own phase wiring (below), per phase
# DUT: dict with `files` (list of netlists to .include, in order) and `cw` (F, bench wiring
# estimate per phase node: sch_c for a schematic DUT; for an RC-extracted array 0, or the extra
# tap load of tools/ilfd_sizing_study.tcl -tapc, a proxy for the whole divider's top wiring;
# track_c for the ring of RC-extracted leaves of Lab 1's delay row).
# The wiring model, phase_wiring.tcl (written by tools/phase_wiring.tcl from the reference's
# extractions, held by tests/cases/figures/lab1.tcl):
#   track_c  the reference array's top-level phase track, between the leaves: effective C per
#            phase node (ilfd::track_ceff), what a ring of RC-extracted leaves lacks
#   sch_c    the schematic's estimate: the C per phase node at which the ring of schematic
#            leaves runs at the frequency of the ring of RC-extracted leaves with track_c (tt),
#            i.e. the leaf's own junction and wiring C and the track
namespace eval ilfd {
    variable here [file dirname [file normalize [info script]]]
    variable area lab2/spice
    # hang guard per ngspice run, not a limit on the design: the longest runs (an RC-extracted
    # sweep, a fine run of 800 input cycles) took up to 605 s on one core in a slow hour
    variable timeout 7200
    # Bench settings.  fine: the bench as first written (Sparse, 20 ps max step, 800 input
    # cycles and at least 400 ns), the reference the fast one is held against
    # (tests/test_lab2.tcl, tools/ilfd_bench_study.tcl); fast: chosen from that side-by-side
    # study (benches/README.md).
    variable settings {
        fine {solver sparse tstep 20p cycles 800 min_ns 400}
        fast {solver klu tstep 20p cycles 800 min_ns 400}
    }
    variable bench fast
    # the swept-injection bench (Hz, Hz, Hz/s, ns): one run per point, down through the band,
    # gives both lock edges (the upper one as the ring acquires lock, the lower one as it
    # loses it) and, at 2.0 GHz, phase spacing on a ring locked since the upper edge.  The
    # rate and the direction: benches/README.md (the side-by-side study).  3.4-1.4 GHz holds
    # the rows' bands (1.6-2.4 GHz) with margin; an edge beyond it reads as the sweep's end.
    variable sweep {from 3.4e9 to 1.4e9 rate 2e15 settle 40}
}
source [file join $ilfd::here ilfd_judge.tcl]
source [file join $ilfd::here phase_wiring.tcl]

proc ilfd::includes {files} {
    set l {}
    foreach f $files { lappend l ".include [file normalize $f]" }
    return [join $l \n]
}

# The effective C (fF) of the array's own phase wiring on each phase node, as a dict net ->
# fF in lag order: the array's effective phase C (ARRAY_C, its flat C-only extraction;
# ivdl::spice::phase_c: a coupling between two phases weighted by 1 - cos of their phase
# step, to any other net by 1) less that of the leaves' own C cards (LEAF_C, the leaf's
# C-only extraction), each instance of the array netlist ILFD (.subckt ilfd) mapping its
# pins onto the phase nodes they join.  What a ring of RC-extracted leaves lacks.
proc ilfd::track_ceff {array_c leaf_c ilfd} {
    set lag {o1p o2p o3p o4p o1n o2n o3n o4n}
    set phase {}
    foreach n $lag k {0 1 2 3 4 5 6 7} { dict set phase $n $k }
    set eff [lindex [ivdl::spice::phase_c $array_c $phase] 1]
    set fh [open $ilfd r]; set text [read $fh]; close $fh
    set leafpins {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}
    set n 0
    foreach {- nodes} [regexp -all -inline -line -nocase {^X\S+\s+(.*)\s+delaycell\s*$} $text] {
        if {[llength $nodes] != [llength $leafpins]} { error "[file tail $ilfd]: a delaycell instance of [llength $nodes] nodes" }
        set map {}
        foreach p $leafpins x $nodes { if {[dict exists $phase $x]} { dict set map $p [dict get $phase $x] } }
        if {![dict size $map]} continue
        incr n
        set own [lindex [ivdl::spice::phase_c $leaf_c $map] 1]
        dict for {k c} $own { dict set eff $k [expr {[dict get $eff $k] - $c}] }
    }
    if {$n != 4} { error "[file tail $ilfd]: $n leaf instances on the phase nodes, not 4" }
    set out {}
    foreach n $lag k {0 1 2 3 4 5 6 7} { dict set out $n [dict get $eff $k] }
    return $out
}

proc ilfd::setting {key} { variable settings; variable bench; dict get $settings $bench $key }

# run length (ns): long enough for pull-in near the edges; free-running (ARF = 0): 150 ns
# leaves >= 22 judged cycles down to ~150 MHz (a ring that slow is far from the band)
proc ilfd::tstop_ns {fin arf} {
    if {$arf == 0} { return 150 }
    return [format %.0f [expr {max([setting min_ns], [setting cycles] / $fin * 1e9)}]]
}

proc ilfd::deck_values {corner vdd temp fin arf dut args} {
    set s [dict create corner $corner vdd $vdd temp $temp fin $fin arf $arf vrfcm 0.8 \
               frate 0 tsw 0 tstop [tstop_ns $fin $arf] tstep [setting tstep] solver [setting solver] \
               cw [dict get $dut cw] includes [includes [dict get $dut files]] seed 1 mc 0]
    return [dict merge $s $args]
}

# A fixed-frequency run (lock, or free-running with ARF = 0).
proc ilfd::job {name corner vdd temp fin arf dut args} {
    variable here
    set s [deck_values $corner $vdd $temp $fin $arf $dut {*}$args]
    set tstop [expr {[dict get $s tstop] * 1e-9}]
    return [dict create name $name expect wave judge [expr {$arf == 0 ? [list free $tstop] : [list lock $fin $tstop]}] \
                text [ivdl::spice::deck [file join $here ilfd_lock.spice] $s]]
}

# A swept-injection run: FROM held for SETTLE ns, then ramped at RATE (Hz/s) to TO; AT: the
# input frequencies where the phase spacing and the current are read (ilfd::judge_sweep).
proc ilfd::sweep_job {name corner vdd temp from to rate settle dut {at 2.0e9}} {
    variable here
    set k [expr {$to > $from ? abs($rate) : -abs($rate)}]
    set tsw [expr {$settle * 1e-9}]
    set tstop [format %.0f [expr {($tsw + ($to - $from) / $k) * 1e9}]]
    set s [deck_values $corner $vdd $temp $from 0.5 $dut frate $k tsw $tsw tstop $tstop]
    return [dict create name $name expect wave judge [list sweep [dict create fin $from frate $k tsw $tsw win 20 at $at]] \
                text [ivdl::spice::deck [file join $here ilfd_lock.spice] $s]]
}

proc ilfd::tag {c} { return [dict get $c name] }

# Run a batch {key job} ...; each run's waveform is judged here (ilfd_judge.tcl).  An
# ngspice error is an error (never "unlocked").
proc ilfd::run {batch args} {
    variable area; variable timeout
    set o [dict merge {-progress 0} $args]
    set jobs {}
    foreach {k j} $batch { lappend jobs $j }
    set out [ivdl::spice::run_jobs $jobs -area $area -timeout $timeout -quiet [expr {![dict get $o -progress]}]]
    set res {}
    foreach {k j} $batch {
        set o [dict get $out [dict get $j name]]
        if {![dict get $o ok]} { error "[dict get $j name]: [dict get $o error]" }
        dict set res $k [judged $j $o]
    }
    return $res
}
# The figures of job J (ilfd::job, ilfd::sweep_job) from its run O (one entry of
# ivdl::spice::run_jobs' result, run ok): its waveform judged as the job says.
proc ilfd::judged {j o} {
    set w [wave [file join [file dirname [dict get $o log]] wave0.txt]]
    set jd [dict get $j judge]
    set r [switch -- [lindex $jd 0] {
        lock { judge_lock $w [lindex $jd 1] [lindex $jd 2] }
        free { judge_free $w [lindex $jd 1] }
        sweep { judge_sweep $w [lindex $jd 1] }
    }]
    dict set r cpu_s [dict get $o seconds]
    return $r
}

# The swept-injection runs: up from FROM to TO at RATE after SETTLE (ns) at FROM.
proc ilfd::sweep_range {} {
    variable sweep
    list [dict get $sweep from] [dict get $sweep to] [dict get $sweep rate] [dict get $sweep settle]
}
proc ilfd::sweep_text {} {
    variable sweep
    format "swept %s %.1f-%.1f GHz at %g GHz/us" [expr {[dict get $sweep to] < [dict get $sweep from] ? "down" : "up"}] \
        [expr {[dict get $sweep from]/1e9}] [expr {[dict get $sweep to]/1e9}] [expr {[dict get $sweep rate]/1e15}]
}
# the locked band of a sweep, GHz: the span holding CENTRE, else the nearest ({0 0}: none)
proc ilfd::swept_band {spans centre} {
    set best {}; set bd 1e99
    foreach s $spans {
        lassign [lsort -real $s] a b
        set d [expr {$centre < $a ? $a - $centre : ($centre > $b ? $centre - $b : 0)}]
        if {$d < $bd} { set bd $d; set best [list $a $b] }
    }
    if {![llength $best]} { return {0 0} }
    lmap f $best { expr {round($f / 1e6) / 1e3} }
}
# "" or a note that an edge of BAND (GHz) is the sweep's end, not the ring's
proc ilfd::band_ends {band} {
    set n {}
    foreach e $band {
        if {$e > 0 && [at_sweep_end [expr {$e * 1e9}]]} { lappend n [format "locked at the sweep's end, %.1f GHz" $e] }
    }
    expr {[llength $n] ? "; [join $n {; }]" : ""}
}
# is the edge E (Hz) at either end of the sweep (within 2 MHz)?
proc ilfd::at_sweep_end {e} {
    variable sweep
    expr {abs($e - [dict get $sweep from]) < 2e6 || abs($e - [dict get $sweep to]) < 2e6}
}
proc ilfd::spans_text {spans} {
    if {![llength $spans]} { return "nowhere" }
    join [lmap s $spans { format "%.3f-%.3f" {*}[lmap f $s {expr {$f/1e9}}] }] ", "
}

proc ilfd::locked {r} { expr {[dict get $r lock] > 0.5} }

# One lock run per corner and fin.  Returns dict {corner-name fin} -> results.
proc ilfd::points {dut corners fins args} {
    set batch {}
    foreach c $corners {
        foreach f $fins {
            lappend batch [list [tag $c] $f] \
                [job [format %s_%.4f [tag $c] [expr {$f/1e9}]] [dict get $c process] [dict get $c vdd] \
                     [dict get $c temp] $f 0.5 $dut {*}$args]
        }
    }
    return [run $batch]
}

# Free-running: RF held at DC.  Returns dict corner-name -> results (fout_mhz, idd_ma).
proc ilfd::freerun {dut corners} {
    set batch {}
    foreach c $corners {
        lappend batch [tag $c] [job free_[tag $c] [dict get $c process] [dict get $c vdd] \
                                    [dict get $c temp] 2e9 0 $dut]
    }
    return [run $batch]
}

# band over a set of checked points: the contiguous locked run around the locked point
# nearest 2.0 GHz ({0 0} when none locks)
proc ilfd::checked_band {res t fins} {
    set l [lmap f $fins {ilfd::locked [dict get $res [list $t $f]]}]
    set c -1
    foreach f $fins x $l i [lsearch -all $fins *] {
        if {$x && ($c < 0 || abs($f-2.0e9) < abs([lindex $fins $c]-2.0e9))} { set c $i }
    }
    if {$c < 0} { return {0 0} }
    set a $c; while {$a > 0 && [lindex $l [expr {$a-1}]]} { incr a -1 }
    set b $c; while {$b < [llength $fins]-1 && [lindex $l [expr {$b+1}]]} { incr b }
    return [list [expr {[lindex $fins $a]/1e9}] [expr {[lindex $fins $b]/1e9}]]
}

# The grader's reductions over points and runs, each through ivdl::rows::worst (the one least /
# greatest of the lib, tested on unequal points in both orders); tests/cases/figures/lab2.tcl
# holds each of these on unequal inputs in both orders.
# the band common to every point's {lo hi}: the greatest low, the least high ({0 0} when they
# do not overlap)
proc ilfd::common_band {bands} {
    set lo [lindex [ivdl::rows::worst max [concat {0} [lmap b $bands { list [lindex $b 0] }]]] 0]
    set hi [lindex [ivdl::rows::worst min [concat {1e9} [lmap b $bands { list [lindex $b 1] }]]] 0]
    expr {$hi < $lo ? {0 0} : [list $lo $hi]}
}
# a point's current row: of its runs {{mA note} ...} the one drawing the most
proc ilfd::worst_current {runs} { ivdl::rows::worst max $runs }
# the MC phase row: the greatest of the seeds' errors (%, 100 for a seed not locked)
proc ilfd::worst_mc {errs} { lindex [ivdl::rows::worst max [lmap e $errs { list $e }]] 0 }
# the span {lo hi} (GHz) of the -fins points FINS (Hz), clipped to the row's band BLO-BHI (GHz)
proc ilfd::fins_span {fins blo bhi} {
    set pts [lmap f $fins { list $f }]
    list [expr {max($blo, [lindex [ivdl::rows::worst min $pts] 0] / 1e9)}] [expr {min($bhi, [lindex [ivdl::rows::worst max $pts] 0] / 1e9)}]
}

# The cheap benches held against the fine one (tests/test_lab2.tcl, `make`'s bench check).
# Probes of a point: the input frequencies FINS, and each edge of its swept band (GHz) +- TOL
# (Hz): the fine bench must find no lock just outside an edge and lock just inside it, so an
# edge more than TOL from the fine bench's shows as a verdict that differs.
# An edge at either end of the sweep is the sweep's limit, not the ring's: no probes there.
proc ilfd::probes {band fins tol} {
    set p $fins
    lassign $band lo hi
    if {$hi > 0} {
        foreach e [list [expr {$lo*1e9}] [expr {$hi*1e9}]] {
            if {[at_sweep_end $e]} continue
            lappend p [expr {$e - $tol}] [expr {$e + $tol}]
        }
    }
    lsort -integer -unique [lmap f $p { hz $f }]
}
# a frequency as a key: whole MHz, in Hz
proc ilfd::hz {f} { expr {wide(round($f / 1e6)) * 1000000} }
# is FIN (Hz) inside the swept band {lo hi} (GHz)?
proc ilfd::in_band {band fin} { lassign $band lo hi; expr {$hi > 0 && $fin >= $lo*1e9 && $fin <= $hi*1e9} }
# FINE, FAST: dict {corner-name fin} -> fixed-run results (fine, fast settings; FAST may lack a
# probe); SWEPT: corner-name -> dict band {lo hi} (GHz) and at (fin -> ilfd::judge_sweep's
# reading there).  Returns the disagreements, one line each (none: the benches agree): the
# swept band's verdict or the fast bench's differs from the fine bench's, or a phase spacing
# (the sweep's, the fast bench's) is more than 0.1 % of the period from the fine bench's.
# NAME: what the messages call the FINE runs (tests/test_lab2.tcl holds the sweep against
# the fast bench's fixed-frequency runs).
proc ilfd::disagreements {fine fast swept {name fine}} {
    set out {}
    dict for {k r} $fine {
        lassign $k t f
        set at [format "%s %.3f GHz" $t [expr {$f/1e9}]]
        set lf [locked $r]
        set band [dict get $swept $t band]
        if {[in_band $band $f] != $lf} {
            lappend out "$at: the $name bench [expr {$lf ? "locks" : "does not lock"}], the swept band $band says [expr {$lf ? "unlocked" : "locked"}]"
        }
        set others {}
        if {[dict exists $swept $t at $f]} { lappend others sweep [dict get $swept $t at $f] }
        if {[dict exists $fast $k]} { lappend others fast [dict get $fast $k] }
        foreach {b q} $others {
            if {$b eq "fast" && [locked $q] != $lf} {
                lappend out "$at: the $name bench [expr {$lf ? "locks" : "does not lock"}], the fast one [expr {$lf ? "does not" : "does"}]"
            } elseif {$lf && [locked $q] && abs([dict get $q phase_err_pct] - [dict get $r phase_err_pct]) > 0.1} {
                lappend out [format "%s: phase error %.3f %% (%s) vs %.3f %% (%s), more than 0.1 %% of the period apart" $at [dict get $q phase_err_pct] $b [dict get $r phase_err_pct] $name]
            }
        }
    }
    return $out
}

# The side-by-side check: at every corner, the swept band, then the fine bench at FINS and at
# the swept edges +- TOL, and (-fast 1) the fast fixed-frequency bench at FINS.  Returns dict
# swept (corner-name -> {band at}), fine, fast, sweeps (raw results) and disagreements.
proc ilfd::compare {dut corners fins args} {
    variable bench
    set o [dict merge {-tol 20e6 -progress 0 -fast 1} $args]
    set fins [lmap f $fins {hz $f}]
    set keep $bench
    set bench fast
    set batch {}
    foreach c $corners {
        lappend batch [tag $c] [sweep_job sweep_[tag $c] [dict get $c process] [dict get $c vdd] [dict get $c temp] {*}[sweep_range] $dut $fins]
    }
    set sw [run $batch -progress [dict get $o -progress]]
    set swept [dict map {t r} $sw { dict create band [swept_band [dict get $r spans] 2.0e9] at [dict get $r at] }]
    set fine {}; set fast {}
    foreach b [expr {[dict get $o -fast] ? {fine fast} : {fine}}] {
        set bench $b
        set batch {}
        foreach c $corners {
            set t [tag $c]
            set fl [expr {$b eq "fine" ? [probes [dict get $swept $t band] $fins [dict get $o -tol]] : $fins}]
            foreach f $fl {
                lappend batch [list $t $f] [job [format %s_%s_%.3f $b $t [expr {$f/1e9}]] [dict get $c process] [dict get $c vdd] [dict get $c temp] $f 0.5 $dut]
            }
        }
        set $b [run $batch -progress [dict get $o -progress]]
    }
    set bench $keep
    return [dict create swept $swept fine $fine fast $fast sweeps $sw disagreements [disagreements $fine $fast $swept]]
}

# Lock edges at every corner, lockstep.  Grid of N points over [lo,hi]; the band is the
# contiguous locked run of grid points nearest the centre; then each round bisects both
# edges of every corner (one point per edge) until both brackets are narrower than tol.
# Returns corner-name -> {lo GHz hi GHz pull_lo ns pull_hi ns grid {fin lock ...} nrun N cpu_s S}
# (the bench the graders used first; tools/ilfd_bench_study.tcl -bisect runs it beside the sweep)
proc ilfd::bands {dut corners args} {
    set o [dict merge [dict create -lo 1.0e9 -hi 3.4e9 -grid 9 -tol 20e6 -centre 2.0e9 -progress 1] $args]
    set lo [dict get $o -lo]; set hi [dict get $o -hi]; set n [dict get $o -grid]
    set grid {}
    for {set i 0} {$i < $n} {incr i} { lappend grid [expr {$lo + ($hi-$lo)*$i/($n-1.0)}] }
    set r [points $dut $corners $grid]
    set st {}
    foreach c $corners {
        set t [tag $c]
        set g {}; set locks {}
        foreach f $grid { lappend g [expr {$f/1e9}] [expr {int([locked [dict get $r [list $t $f]]])}]; lappend locks [locked [dict get $r [list $t $f]]] }
        set s [dict create grid $g nrun [llength $grid] done 0 cpu_s [tcl::mathop::+ {*}[lmap f $grid {dict get $r [list $t $f] cpu_s}]]]
        # locked grid point nearest the centre
        set best -1
        foreach f $grid l $locks i [lsearch -all $grid *] {
            if {$l && ($best < 0 || abs($f-[dict get $o -centre]) < abs([lindex $grid $best]-[dict get $o -centre]))} { set best $i }
        }
        if {$best < 0} {
            dict set s done 1; dict set s lo 0; dict set s hi 0; dict set s pull_lo -1; dict set s pull_hi -1
            dict set st $t $s; continue
        }
        set a $best; while {$a > 0 && [lindex $locks [expr {$a-1}]]} { incr a -1 }
        set b $best; while {$b < $n-1 && [lindex $locks [expr {$b+1}]]} { incr b }
        dict set s lo_in [lindex $grid $a]; dict set s hi_in [lindex $grid $b]
        dict set s lo_out [expr {$a > 0 ? [lindex $grid [expr {$a-1}]] : $lo}]
        dict set s hi_out [expr {$b < $n-1 ? [lindex $grid [expr {$b+1}]] : $hi}]
        dict set s lo_open [expr {$a == 0}]; dict set s hi_open [expr {$b == $n-1}]
        dict set s pull_lo [dict get $r [list $t [lindex $grid $a]] pullin_ns]
        dict set s pull_hi [dict get $r [list $t [lindex $grid $b]] pullin_ns]
        dict set st $t $s
    }
    set tol [dict get $o -tol]
    set round 0
    while 1 {
        set batch {}
        foreach c $corners {
            set t [tag $c]; set s [dict get $st $t]
            if {[dict get $s done]} continue
            foreach e {lo hi} {
                if {[dict get $s ${e}_open]} continue
                set fi [dict get $s ${e}_in]; set fo [dict get $s ${e}_out]
                if {abs($fi-$fo) <= $tol} continue
                set f [expr {($fi+$fo)/2.0}]
                lappend batch [list $t $e $f] [job [format %s_%s_r%d [tag $c] $e $round] \
                    [dict get $c process] [dict get $c vdd] [dict get $c temp] $f 0.5 $dut]
            }
        }
        if {![llength $batch]} break
        incr round
        if {[dict get $o -progress]} { puts stderr "lab2: bisection round $round, [expr {[llength $batch]/2}] runs" }
        set r [run $batch]
        dict for {k v} $r {
            lassign $k t e f
            set s [dict get $st $t]
            dict incr s nrun
            dict set s cpu_s [expr {[dict get $s cpu_s] + [dict get $v cpu_s]}]
            if {[locked $v]} { dict set s ${e}_in $f; dict set s pull_$e [dict get $v pullin_ns] } else { dict set s ${e}_out $f }
            dict set st $t $s
        }
    }
    set res {}
    foreach c $corners {
        set t [tag $c]; set s [dict get $st $t]
        if {![dict get $s done]} {
            dict set s lo [expr {[dict get $s lo_in]/1e9}]; dict set s hi [expr {[dict get $s hi_in]/1e9}]
        }
        dict set res $t $s
    }
    return $res
}

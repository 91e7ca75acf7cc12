# ilfd_bench.tcl -- Lab 2 bench driver (sourced by grade.tcl and the study scripts).
# Builds ilfd_lock.spice jobs for a DUT (schematic: leaf + bias + array files; extracted: one
# netlist) and finds lock edges at many PVT points at once (lockstep bisection on the lib's
# job pool, so 16 corners keep every core busy).
#   ilfd::job NAME CORNER VDD TEMP FIN ARF DUT ?KEY VAL ...?      -> job dict
#   ilfd::points DUT CORNERS FINS ?KEY VAL ...?                   -> dict corner-name -> fin -> results
#   ilfd::bands DUT CORNERS -lo -hi -grid N -tol HZ -centre HZ    -> dict corner-name -> band dict
# DUT: dict with `files` (list of netlists to .include, in order) and `cw` (F, bench wiring
# estimate per phase node: >0 for a schematic DUT; for an RC-extracted one 0, or the extra
# tap load of tools/ilfd_sizing_study.tcl -tapc, a proxy for the whole divider's top wiring).
namespace eval ilfd {
    variable here [file dirname [file normalize [info script]]]
    variable tstep 20p
    variable area lab2/spice
    variable timeout 1200
}

proc ilfd::includes {files} {
    set l {}
    foreach f $files { lappend l ".include [file normalize $f]" }
    return [join $l \n]
}

# run length: long enough for pull-in near the edges (measured: pullin_ns, run_margin_ns)
proc ilfd::tstop_ns {fin arf} {
    # free-running: 250 ns leaves >= 22 judged cycles down to ~90 MHz
    if {$arf == 0} { return 250 }
    return [format %.0f [expr {max(400.0, 800.0 / $fin * 1e9)}]]
}

proc ilfd::job {name corner vdd temp fin arf dut args} {
    variable here; variable tstep
    set s [dict create corner $corner vdd $vdd temp $temp fin $fin arf $arf vrfcm 0.8 \
               tstop [tstop_ns $fin $arf] tstep $tstep cw [dict get $dut cw] \
               includes [includes [dict get $dut files]] seed 1 mc 0]
    set s [dict merge $s $args]
    return [dict create name $name \
                expect {lock per_err_pct drift_deg pullin_ns run_margin_ns phase_err_pct idd_ma fout_mhz} \
                text [ivdl::spice::deck [file join $here ilfd_lock.spice] $s]]
}

proc ilfd::tag {c} { return [dict get $c name] }

# Run a batch {key job} ...; an ngspice error is an error (never "unlocked").
proc ilfd::run {batch} {
    variable area; variable timeout
    set jobs {}
    foreach {k j} $batch { lappend jobs $j }
    set out [ivdl::spice::run_jobs $jobs -area $area -timeout $timeout -quiet 1]
    set res {}
    foreach {k j} $batch {
        set o [dict get $out [dict get $j name]]
        if {![dict get $o ok]} { error "[dict get $j name]: [dict get $o error]" }
        dict set res $k [dict get $o results]
    }
    return $res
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

# the band common to every point's {lo hi} ({0 0} when they do not overlap)
proc ilfd::common_band {bands} {
    set lo 0; set hi 1e9
    foreach b $bands { lassign $b l h; set lo [expr {max($lo, $l)}]; set hi [expr {min($hi, $h)}] }
    expr {$hi < $lo ? {0 0} : [list $lo $hi]}
}

# Lock edges at every corner, lockstep.  Grid of N points over [lo,hi]; the band is the
# contiguous locked run of grid points nearest the centre; then each round bisects both
# edges of every corner (one point per edge) until both brackets are narrower than tol.
# Returns corner-name -> {lo GHz hi GHz pull_lo ns pull_hi ns grid {fin lock ...} nrun N}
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
        set s [dict create grid $g nrun [llength $grid] done 0]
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

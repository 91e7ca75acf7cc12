#!/usr/bin/env tclsh
# chain519_steps.tcl -- max-step study of the RC-extracted N = 519 chain
# (chain519.tcl): the first -tstop of the chain (ILFD pull-in, reset
# release, the first prescaler periods) at several max steps, one thread
# each; prints the wall time of each run and the largest difference of the
# prescaler (fck) rising edges and of the ILFD's phase-0 crossings after the
# reset release against the finest run.
#   tclsh labs/lab4-divider/chain519_steps.tcl ?-steps {12.5e-12 25e-12 50e-12 100e-12}?
#         ?-tstop 150e-9? ?-fin 2.0? ?-reuse 0|1? ?CHAIN519 OPTIONS (-ilfd ...)?
# Runs IVDL_JOBS of them side by side (wall times are for that load); -reuse 1
# judges runs already in build/lab4/c519_study/ without re-running them.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here chain.tcl]

set opt [dict create -steps {12.5e-12 25e-12 50e-12 100e-12} -tstop 150e-9 -fin 2.0 -reuse 0]
set pass {}
foreach {k v} $argv {
    if {[dict exists $opt $k]} { dict set opt $k $v } else { lappend pass $k $v }
}
set area [ivdl::build lab4 c519_study]
set steps [lsort -real [dict get $opt -steps]]
set todo {}
foreach ts $steps {
    set dir [file join $area ts$ts]
    if {[dict get $opt -reuse] && [file exists [file join $dir sim chain.dat]]} continue
    lappend todo [list tclsh [file join $here chain519.tcl] -tstop [dict get $opt -tstop] -tstep $ts \
                      -fin [dict get $opt -fin] -work $dir {*}$pass]
}
# run IVDL_JOBS at a time
set running {}
proc reap {} {
    global running
    set keep {}
    foreach fh $running {
        if {[eof $fh]} { catch {close $fh} } else { read $fh; lappend keep $fh }
    }
    set running $keep
}
foreach cmd $todo {
    while {[llength $running] >= [ivdl::njobs]} { after 2000; reap }
    puts stderr "run: $cmd"
    set fh [open "|$cmd 2>@1" r]; fconfigure $fh -blocking 0
    lappend running $fh
}
while {[llength $running]} { after 2000; reap }

set ref ""
set trst ""
foreach ts $steps {
    set dir [file join $area ts$ts]
    if {![file exists [file join $dir sim chain.dat]]} { puts "step [expr {$ts*1e12}] ps: no run"; continue }
    set fh [open [file join $dir wall.txt] r]; set w [read $fh]; close $fh
    set trst_ns [expr {[dict get $w trst] * 1e9}]
    set d [lab4chain::read_data [file join $dir sim chain.dat] 1.8]
    set fr [dict get $d fck_rise]
    set pr [lmap t [dict get $d ph_rise] { if {$t < $trst_ns} continue; set t }]
    set lk [lab4chain::ilfd_lock $d [dict get $opt -fin] [expr {$trst_ns - 40}]]
    if {$ref eq ""} { set ref [list $fr $pr]; set refts $ts }
    lassign $ref rfr rpr
    set out {}
    foreach {name a b} [list fck $fr $rfr ph0 $pr $rpr] {
        if {[llength $a] != [llength $b]} { lappend out "$name: [llength $a] edges vs [llength $b]"; continue }
        set m 0
        foreach x $a y $b { set m [expr {max($m, abs($x - $y) * 1e3)}] }
        lappend out [format "%s %.1f ps" $name $m]
    }
    puts [format "RESULT max step %5.1f ps  wall %6.1f s  points %6s  vs %.1f ps: %s  (ILFD period %+.3f %% of 8/fin, fck rising edges %d)" \
              [expr {$ts * 1e12}] [dict get $w wall] [dict get $w npts] [expr {$refts * 1e12}] [join $out ", "] \
              [dict get $lk per_err_pct] [llength $fr]]
}

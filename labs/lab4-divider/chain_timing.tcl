#!/usr/bin/env tclsh
# How long a step the chain transient can take: the chain at N = 519 (one
# output period after the one from reset, ideal 8-phase source, reference
# prescaler, given counters netlist) with several max steps (one ngspice
# thread each); prints the wall time of each run and the largest difference of
# the fck and out edge times against the finest run.
#   tclsh labs/lab4-divider/chain_timing.tcl COUNTERS_NETLIST ?-steps {25e-12 50e-12 100e-12 200e-12}?
#         ?-ilfd ideal|FILE? ?-corner tt|ss|ff?
# Runs IVDL_JOBS jobs side by side (wall times are for that load).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here chain.tcl]

if {[llength $argv] < 1} { puts stderr "usage: chain_timing.tcl COUNTERS_NETLIST ?-steps LIST? ?-ilfd ideal|FILE? ?-corner tt|ss|ff?"; exit 2 }
set opt [dict create -steps {25e-12 50e-12 100e-12 200e-12} -ilfd ideal -corner tt]
foreach {k v} [lrange $argv 1 end] {
    if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
    dict set opt $k $v
}
set cset [dict create tt {tt 1.8 27} ss {ss 1.62 125} ff {ff 1.98 -40}]
lassign [dict get $cset [dict get $opt -corner]] proc vdd temp
set work [ivdl::build lab4 chain_timing]
file mkdir $work
set counters [file join $work counters.spice]
lab4chain::prepare_dut [file normalize [lindex $argv 0]] $counters cnt
set ilfd [dict get $opt -ilfd]
if {$ilfd ne "ideal"} { set ilfd [file normalize $ilfd] }
set jobs {}
foreach ts [dict get $opt -steps] {
    lassign [lab4chain::deck [dict create corner $proc vdd $vdd temp $temp \
        prescaler [file normalize [file join $here .. lab3-prescaler reference prescaler.spice]] \
        counters $counters ilfd $ilfd schedule {{7 1}} tstep $ts]] text tstop
    lappend jobs [dict create name [format "%s_step%gps" [dict get $opt -corner] [expr {$ts*1e12}]] \
                      text $text expect npts ts $ts]
}
set r [ivdl::spice::run_jobs $jobs -area [file join lab4 chain_timing runs] -timeout 7200]
set ref ""
foreach j [lsort -real -index 1 [lmap j $jobs { list $j [dict get $j ts] }]] {
    set j [lindex $j 0]
    set x [dict get $r [dict get $j name]]
    if {![dict get $x ok]} { puts "[dict get $j name]: [dict get $x error]"; continue }
    set d [lab4chain::read_data [file join [file dirname [dict get $x log]] chain.dat] $vdd]
    set e [concat [dict get $d fck_rise] [dict get $d out_rise]]
    set per [lab4chain::periods $d 2.0]
    set seq [lab4chain::seq_text [dict get [lindex $per end] seq]]
    if {$ref eq ""} { set ref $e; set refname [dict get $j name] }
    set dmax 0
    if {[llength $e] != [llength $ref]} {
        set dmax "edge count [llength $e] vs [llength $ref]"
    } else {
        foreach a $e b $ref { set dmax [expr {max($dmax, abs($a - $b) * 1e3)}] }
        set dmax [format "%.1f ps" $dmax]
    }
    puts [format "RESULT %-22s wall %7.1f s  points %7s  max edge difference vs %s: %s  N=%s %s" \
              [dict get $j name] [dict get $x seconds] [dict get $x results npts] $refname $dmax \
              [dict get [lindex $per end] N] $seq]
}

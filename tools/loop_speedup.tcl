#!/usr/bin/env tclsh
# Measures what looping many points inside one ngspice process saves against
# one process per point (model load ~4-5 s each).  Same 8 supply points, same
# operating-point analysis, both serial (one job at a time) for a fair ratio.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require ivdl
set points {1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2}
set head ".lib [ivdl::model_lib] tt\nV1 vdd 0 1.8\nV2 in 0 0.9\nXM1 out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\nXM2 out in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15\n"
# one process, a loop with alter
set loop "$head.control\nforeach v [join $points { }]\nalter V1 dc = \$v\nop\nlet vo = v(out)\necho RESULT vout_\$v \$&vo\nend\n.endc\n.end\n"
set t0 [clock milliseconds]
set r [ivdl::spice::run1 loop $loop {} -area speedup -jobs 1 -quiet 1]
set t_loop [expr {([clock milliseconds] - $t0) / 1000.0}]
# one process per point
set jobs {}
foreach v $points {
    lappend jobs [dict create name p$v expect vout text "[string map [list "V1 vdd 0 1.8" "V1 vdd 0 $v"] $head].control\nop\nlet vo = v(out)\necho RESULT vout \$&vo\n.endc\n.end\n"]
}
set t0 [clock milliseconds]
set r2 [ivdl::spice::run_jobs $jobs -area speedup -jobs 1 -quiet 1]
set t_proc [expr {([clock milliseconds] - $t0) / 1000.0}]
# same answers both ways, or the comparison means nothing
foreach v $points {
    set a [dict get $r results vout_$v]; set b [dict get $r2 p$v results vout]
    if {abs($a - $b) > 1e-6} { puts "MISMATCH at $v: $a vs $b"; exit 1 }
}
puts [format "8 points: one process with a loop %.1f s, one process per point %.1f s, ratio %.1fx" $t_loop $t_proc [expr {$t_proc / $t_loop}]]

#!/usr/bin/env tclsh
# ilfd_rc_points.tcl -- lock (or free-running) runs of one ILFD netlist at chosen PVT points and
# input frequencies, through the Lab 2 lock bench (ilfd_lock.spice, the grader's ilfd::points).
#
#   tclsh tools/ilfd_rc_points.tcl NAME NETLIST "PROCESS VDD TEMP ..." "GHz ..." ?free?
#
# NETLIST: a flat `.subckt ilfd` (e.g. build/lab2/ilfd_rc.spice from
# `tclsh labs/lab2-ilfd/layout/flow.tcl rc`, or a copy with one bias device edited: the bias
# sets only DC nodes, so its own wiring parasitics do not matter).  Every point x fin is one run
# on IVDL_JOBS; runs go to build/study/points/NAME/.  Prints one line per run:
#   NAME CORNER FIN lock 0|1 fout MHz drift deg perr % ph % idd mA pull ns
# (tools/ilfd_sizing_study.tcl does the same for a leaf/bias variant it draws and extracts.)
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl
source [file join $here .. labs lab2-ilfd benches ilfd_bench.tcl]
if {[llength $argv] < 4} {
    puts stderr "usage: tclsh tools/ilfd_rc_points.tcl NAME NETLIST \"PROCESS VDD TEMP ...\" \"GHz ...\" ?free?"
    exit 2
}
lassign $argv name net points fins free
if {![file readable $net]} { puts stderr "cannot read $net"; exit 2 }
if {[llength $points] % 3} { puts stderr "points: process vdd temp triples"; exit 2 }
set dut [dict create files [list [file normalize $net]] cw 0]
set cs {}
foreach {p v t} $points { lappend cs [ivdl::corner $p $v $t] }
set ::ilfd::area [file join study points $name]
set t0 [clock seconds]
if {$free eq "free"} {
    dict for {k v} [ilfd::freerun $dut $cs] {
        puts [format "%s %-20s free fout %.1f idd %.3f" $name $k [dict get $v fout_mhz] [dict get $v idd_ma]]
    }
} else {
    set res [ilfd::points $dut $cs [lmap f $fins {expr {$f*1e9}}]]
    foreach k [lsort [dict keys $res]] {
        set v [dict get $res $k]
        puts [format "%s %-20s %.3f lock %d fout %.1f drift %.1f perr %.3f ph %.2f idd %.3f pull %.0f" $name \
                  [lindex $k 0] [expr {[lindex $k 1]/1e9}] [expr {int([dict get $v lock])}] [dict get $v fout_mhz] \
                  [dict get $v drift_deg] [dict get $v per_err_pct] [dict get $v phase_err_pct] \
                  [dict get $v idd_ma] [dict get $v pullin_ns]]
    }
}
puts "$name wall [expr {[clock seconds]-$t0}] s"

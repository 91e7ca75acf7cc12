#!/usr/bin/env tclsh
# Run one bench template by hand and print its RESULT lines.
#   tclsh tools/run_bench.tcl BENCH CORNER VDD TEMP ?KEY=VAL ...?
# e.g. tclsh tools/run_bench.tcl labs/lab1-delaycell/benches/delaycell_dcgain.spice ss 1.62 125 \
#          DUT=labs/lab1-delaycell/reference/delaycell.spice
# The run folder is build/manual/<bench>_<corner>; exit 1 on an ngspice error.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require ivdl
if {$argc < 4} { puts stderr "usage: tclsh tools/run_bench.tcl BENCH CORNER VDD TEMP ?KEY=VAL ...?"; exit 2 }
lassign $argv bench corner vdd temp
set s [dict create corner $corner vdd $vdd temp $temp]
foreach kv [lrange $argv 4 end] {
    if {![regexp {^([A-Za-z0-9_]+)=(.*)$} $kv -> k v]} { puts stderr "bad KEY=VAL: $kv"; exit 2 }
    if {$k eq "DUT"} { set v [file normalize $v] }
    dict set s $k $v
}
if {[catch {ivdl::spice::deck $bench $s} text]} { puts stderr $text; exit 2 }
set r [ivdl::spice::run1 [file rootname [file tail $bench]]_$corner $text {} -area manual]
dict for {k v} [dict get $r results] { puts "RESULT $k $v" }
if {![dict get $r ok]} { puts stderr [dict get $r error]; exit 1 }

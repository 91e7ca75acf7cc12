#!/usr/bin/env tclsh
# run_bench.tcl -- fill a bench template with string map, run ngspice, print RESULT lines.
# usage: tclsh run_bench.tcl BENCH OUTDIR CORNER VDD TEMP ?DUT? ?SEED? ?RUNS? ?KEY=VAL ...?
#   BENCH: template file (benches/*.spice); DUT default: ../reference/delaycell.spice
#   Extra KEY=VAL pairs substitute @KEY@ (e.g. FIN=2e9 ARF=0.5 for ring4_freerun.spice).
# Exit code 1 when ngspice reports an error or prints no RESULT line.
set here [file dirname [file normalize [info script]]]
if {[llength $argv] < 5} { puts stderr "usage: tclsh run_bench.tcl BENCH OUTDIR CORNER VDD TEMP ?DUT? ?SEED? ?RUNS? ?KEY=VAL...?"; exit 2 }
lassign $argv bench outdir corner vdd temp dut seed runs
if {$dut eq ""} { set dut $here/../reference/delaycell.spice }
if {$seed eq ""} { set seed 1 }
if {$runs eq ""} { set runs 30 }
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
if {[file exists $pdk/sky130A]} { set pdk $pdk/sky130A }
set map [list @MODELLIB@ $pdk/libs.tech/combined/sky130.lib.spice @CORNER@ $corner @VDD@ $vdd \
    @TEMP@ $temp @DUT@ [file normalize $dut] @SEED@ $seed @RUNS@ $runs]
foreach kv [lrange $argv 8 end] {
    regexp {^([^=]+)=(.*)$} $kv -> k v
    lappend map @$k@ $v
}
set f [open [file normalize $bench] r]; set t [read $f]; close $f
set deck [string map $map $t]
if {[regexp {@[A-Z0-9_]+@} $deck m]} { puts stderr "unfilled placeholder $m"; exit 2 }
file mkdir $outdir
set f [open $pdk/libs.tech/combined/spinit r]; set si [read $f]; close $f
set f [open $outdir/.spiceinit w]; puts $f $si; puts $f "set num_threads=1"; close $f
set f [open $outdir/deck.spice w]; puts -nonewline $f $deck; close $f
catch {exec sh -c "cd [file normalize $outdir] && ngspice -b deck.spice > log 2>&1"}
set f [open $outdir/log r]; set log [read $f]; close $f
set bad 0; set n 0
foreach line [split $log \n] {
    if {[regexp -nocase {\m(error|fatal|aborted|there aren't any circuits|no such file|could not find)\M} $line] \
        && ![regexp -nocase {warning|gmin step} $line]} { puts stderr "NGSPICE: $line"; set bad 1 }
    if {[string match "RESULT *" $line]} { puts $line; incr n }
}
if {$bad || $n == 0} { puts "RESULT bench_error 1"; exit 1 }

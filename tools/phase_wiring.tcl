#!/usr/bin/env tclsh
# phase_wiring.tcl -- measure the ILFD benches' model of the phase wiring and write it to
# labs/lab2-ilfd/benches/phase_wiring.tcl (ilfd_bench.tcl says what each value stands for).
#
#   tclsh tools/phase_wiring.tcl ?-array_c F? ?-leaf_c F? ?-leaf_rc F? ?-out F?
#
# Defaults: the extractions the reference tests of `make test` leave in build/cases (the Lab 2
# array's flat C-only netlist, the Lab 1 leaf's C-only and R+C netlists).
#   track_c  ilfd::track_ceff: the array's effective phase C less the four leaves' own, the
#            mean over the eight phase nodes
#   sch_c    the ring of Lab 1's delay row (delay_ring.tcl) at tt: of RC-extracted leaves with
#            track_c, and of schematic leaves at 15 and 30 fF; sch_c is the C at which the
#            schematic ring's period (linear in C between the two) equals the RC ring's.  A
#            run at sch_c checks it; a 200 ns run of the RC ring, the bench's settling.
# tests/cases/figures/lab1.tcl holds track_c against this run's extractions, and the Lab 1
# rows (schematic with sch_c, RC-extracted with track_c) against the extracted array.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl
package require cmdline
source [file join $here .. labs lab1-delaycell benches delay_ring.tcl]

set top [ivdl::top]
set opts [list \
    [list array_c.arg [file join $top build cases lab2 work reference layout magic conly ilfd_c.spice] "the array's flat C-only netlist"] \
    [list leaf_c.arg [file join $top build cases lab1 work reference magic conly delaycell_c.spice] "the leaf's C-only netlist"] \
    [list leaf_rc.arg [file join $top build cases lab1 work reference magic rc delaycell_rc.spice] "the leaf's R+C netlist"] \
    [list out.arg [file join $top labs lab2-ilfd benches phase_wiring.tcl] "the file written"]]
if {[catch {array set o [cmdline::getoptions argv $opts "tclsh tools/phase_wiring.tcl"]} msg]} { puts stderr $msg; exit 2 }
if {[llength $argv]} { puts stderr "phase_wiring: no arguments besides options, not '[join $argv]'"; exit 2 }
foreach k {array_c leaf_c leaf_rc} {
    if {![file readable $o($k)]} { puts stderr "phase_wiring: cannot read -$k $o($k) (run make test, or pass the file)"; exit 2 }
}
set ilfd_sch [file join $delayring::array ilfd.spice]
set leaf_sch [file join $top labs lab1-delaycell reference delaycell.spice]

set track [ilfd::track_ceff $o(array_c) $o(leaf_c) $ilfd_sch]
set track_c [format %.2f [expr {[tcl::mathop::+ {*}[dict values $track]] / 8.0}]]
puts "track C per phase node (fF): [join [lmap {n c} $track { format {%s %.2f} $n $c }] {, }]; mean $track_c"

set ::ilfd::area [file join $top build tools phase_wiring]
set track_f [expr {$track_c * 1e-15}]
set batch [list rc [delayring::job rc tt 1.8 27 $o(leaf_rc) rc $track_f] \
               rc_long [delayring::job rc_long tt 1.8 27 $o(leaf_rc) rc $track_f 200] \
               sch15 [delayring::job sch15 tt 1.8 27 $leaf_sch sch 15e-15] \
               sch30 [delayring::job sch30 tt 1.8 27 $leaf_sch sch 30e-15]]
set r [ilfd::run $batch -progress 1]
foreach k {rc rc_long sch15 sch30} {
    if {[dict get $r $k fout_mhz] <= 0} { puts stderr "phase_wiring: the $k ring does not run"; exit 1 }
    set T($k) [dict get $r $k tper_s]
}
set settle [expr {100.0 * ($T(rc) - $T(rc_long)) / $T(rc_long)}]
set sch_c [format %.2f [expr {15 + 15 * ($T(rc) - $T(sch15)) / ($T(sch30) - $T(sch15))}]]
set chk [ilfd::run [list chk [delayring::job chk tt 1.8 27 $leaf_sch sch [expr {$sch_c * 1e-15}]]]]
set f_chk [dict get $chk chk fout_mhz]
set f [lmap k {rc sch15 sch30} { format %.2f [expr {1e-6 / $T($k)}] }]
puts "rings at tt (MHz): RC leaves + $track_c fF [lindex $f 0]; schematic + 15 fF [lindex $f 1], + 30 fF [lindex $f 2]; + $sch_c fF [format %.2f $f_chk]"
set settle_txt [format "the RC ring's period over the bench's second half (%d ns run) is %+.3f %% from that over 100-200 ns" $delayring::tstop_ns $settle]
puts "settling: $settle_txt"

set fh [open $o(out) w]
puts $fh "# phase_wiring.tcl -- the ILFD benches' model of the phase wiring (ilfd_bench.tcl: what each
# value stands for).  Written by tools/phase_wiring.tcl; do not edit, run the tool again.
# track_c, the reference array's top-level phase wiring, effective C per phase node (fF):
#   [join [lmap {n c} $track { format {%s %.2f} $n $c }] {, }]; the mean
set ilfd::track_c ${track_c}e-15
# sch_c: the ring of Lab 1's delay row at tt (MHz): RC-extracted leaves + track_c [lindex $f 0];
# schematic leaves + 15 fF [lindex $f 1], + 30 fF [lindex $f 2]; at sch_c [format %.2f $f_chk]
set ilfd::sch_c ${sch_c}e-15
# settling: $settle_txt"
close $fh
puts "wrote $o(out)"

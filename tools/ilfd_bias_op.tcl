#!/usr/bin/env tclsh
# ilfd_bias_op.tcl -- what the ILFD bias gives the leaf over PVT (operating point, bias cell alone).
#
#   tclsh tools/ilfd_bias_op.tcl ?BIAS.spice ...?     (default: the Lab 2 reference ilfd_bias.spice)
#
# For every bias file, at tt/1.8 V and ss/sf/ff/fs at 1.62 and 1.98 V, each at -40/27/125 C
# (the 16 PVT points of the common-band row and more), prints VBP, VBN and what they mean for the leaf:
#   gL_mS     large-signal conductance of one leaf load M7 (pfet 5/0.15, gate VBP, source VDD)
#             at Vsd = 0.35 V (the loads' drop at balance): I/0.35 V
#   itail_uA  current of one leaf DC tail MT1 (nfet 4/1, gate VBN) at Vds = 0.3 V
# and the ratio of each to its tt/1.8 V/27 C value.  The bench (ideal sources for VDD and the
# two replica drains) is here only; the bias is the kit-device subckt as the array uses it.
#
# Why: the constant-gm bias holds the loads' small-signal conductance k'p S Vov1 (Vsd -> 0),
# but the loads work at a large Vsd, where g = k'p S (Vov1 - Vsd/2): wherever k'p is low (hot,
# slow PMOS) the subtracted term shrinks and the loads are stronger, so the ring runs faster.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl

set files $argv
if {![llength $files]} { set files [list [file join [ivdl::top] labs lab2-ilfd reference ilfd_bias.spice]] }
set pts {{tt 1.8} {ss 1.62} {ss 1.98} {sf 1.62} {sf 1.98} {ff 1.62} {ff 1.98} {fs 1.62} {fs 1.98}}
set temps {-40 27 125}
set jobs {}
set n 0
foreach f $files {
    if {![file readable $f]} { puts stderr "cannot read $f"; exit 2 }
    incr n
    foreach p $pts {
        lassign $p c v
        set text "* ilfd_bias operating point: [file normalize $f], $c $v V
.lib [ivdl::model_lib] $c
.include [file normalize $f]
VDD vdd 0 $v
XB vdd 0 vbp vbn ilfd_bias
VLD ld 0 [expr {$v - 0.35}]
XL ld vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1
VTD td 0 0.3
XT td vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
.control
foreach t [join $temps { }]
  set temp = \$t
  op
  let gl = i(VLD)/0.35*1e3
  let it = -i(VTD)*1e6
  echo RESULT r\$t \$&v(vbp) \$&v(vbn) \$&gl \$&it
end
quit
.endc
.end"
        lappend jobs [dict create name b${n}_${c}_$v text $text expect [lmap t $temps {set t r$t}]]
    }
}
set res [ivdl::spice::run_jobs $jobs -area [file join study bias_op] -timeout 300 -quiet 1]
set n 0
foreach f $files {
    incr n
    set r0 [dict get $res b${n}_tt_1.8 results r27]
    lassign $r0 - - g0 i0
    # the path from the top of the tree when the file is in it (recentre/bias_op.txt is this output)
    set fn [file normalize $f]; set top [file normalize [ivdl::top]]
    puts "bias [expr {[string first $top/ $fn] == 0 ? [string range $fn [string length $top/] end] : $fn}]"
    puts [format "  %-4s %5s %5s  %6s %6s  %7s %6s  %8s %6s" corner VDD T VBP VBN gL_mS /tt itail_uA /tt]
    foreach p $pts {
        lassign $p c v
        set o [dict get $res b${n}_${c}_$v]
        if {![dict get $o ok]} { puts stderr "b${n}_${c}_$v: [dict get $o error]"; exit 1 }
        foreach t $temps {
            lassign [dict get $o results r$t] vbp vbn g i
            puts [format "  %-4s %5.2f %5d  %6.3f %6.3f  %7.3f %6.3f  %8.1f %6.3f" $c $v $t $vbp $vbn $g [expr {$g/$g0}] $i [expr {$i/$i0}]]
        }
    }
}

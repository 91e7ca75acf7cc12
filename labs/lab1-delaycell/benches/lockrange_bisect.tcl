#!/usr/bin/env tclsh
# lockrange_bisect.tcl -- both lock edges of the ring array at one corner, by parallel bisection.
# usage: tclsh lockrange_bisect.tcl OUTDIR CORNER VDD TEMP ?-dut FILE? ?-lo HZ? ?-hi HZ? ?-fc HZ?
#            ?-tol HZ? ?-jobs N? ?-tstop NS|auto? ?KEY=VAL ...?
#   Runs benches/ring4_lockrange.spice (one fin per ngspice job, up to -jobs in parallel).
#   Start: -fc if given and locked, else a grid of -jobs points over [-lo,-hi]; the locked band is
#   assumed contiguous around the start point. Each step tests -jobs/2 points per edge inside the
#   current bracket (bisection when -jobs 2), until both brackets are narrower than -tol.
#   KEY=VAL: bench placeholders (defaults below: VRFCM=0.8 VSW=0.35 RLEN=10 CW=ilfd::sch_c ARF=0.5 TSTEP=20p VBP VBN).
#   -tstop auto: 120 output cycles (960/fin), at least 400 ns.
# Prints RESULT lock_lo_ghz / lock_hi_ghz (0 when no lock found), pull-in times at the innermost
# locked points next to each edge, and the number of ngspice runs / wall time.
# Exit 1 when ngspice reports an error or a RESULT is missing (never counted as "unlocked").
set here [file dirname [file normalize [info script]]]
if {[llength $argv] < 4} { puts stderr "usage: tclsh lockrange_bisect.tcl OUTDIR CORNER VDD TEMP ?options? ?KEY=VAL...?"; exit 2 }
lassign $argv outdir corner vdd temp
set opt [dict create -dut $here/../reference/delaycell.spice -lo 1.0e9 -hi 3.4e9 -fc "" -tol 10e6 -jobs 8 -tstop auto]
# defaults: the array bias' tt operating point (ilfd_bias.spice op: VBP 0.573 V, VBN 0.814 V;
# at other corners pass its VBP=/VBN= there) and per node the Lab 2 grader's schematic estimate
# of the wiring (ilfd::sch_c, labs/lab2-ilfd/benches/phase_wiring.tcl)
namespace eval ilfd {}
source [file join $here .. .. lab2-ilfd benches phase_wiring.tcl]
set kv [dict create VRFCM 0.8 VSW 0.35 RLEN 10 CW $ilfd::sch_c ARF 0.5 TSTEP 20p VBP 0.573 VBN 0.814]
set rest [lrange $argv 4 end]
for {set i 0} {$i < [llength $rest]} {incr i} {
    set a [lindex $rest $i]
    if {[string index $a 0] eq "-"} { dict set opt $a [lindex $rest [incr i]] } \
    elseif {[regexp {^([A-Z0-9_]+)=(.*)$} $a -> k v]} { dict set kv $k $v } \
    else { puts stderr "bad argument $a"; exit 2 }
}
lappend auto_path [file join $here .. .. .. lib]
package require ivdl
set outdir [file normalize $outdir]; file mkdir $outdir
set nrun 0
set t_start [clock milliseconds]

# run a list of fin values in parallel; returns dict fin -> result dict
proc run_fins {fins} {
    global outdir corner vdd temp opt kv here nrun
    set jobs {}
    foreach fin $fins {
        set ts [dict get $opt -tstop]
        if {$ts eq "auto"} { set ts [expr {max(400.0, 960.0/$fin*1e9)}] }
        set s [dict merge $kv [dict create CORNER $corner VDD $vdd TEMP $temp \
                   DUT [file normalize [dict get $opt -dut]] FIN $fin TSTOP [format %.1f $ts]]]
        lappend jobs [dict create name [format %s_%s_%s_%.4f $corner $vdd $temp [expr {$fin/1e9}]] \
                          expect {lock per_err_pct drift_deg pullin_ns idd_total_ma} \
                          text [ivdl::spice::deck $here/ring4_lockrange.spice $s]]
        incr nrun
    }
    set out [ivdl::spice::run_jobs $jobs -area [file join lockrange [file tail $outdir]] \
                 -jobs [dict get $opt -jobs] -quiet 1]
    set res [dict create]
    foreach fin $fins j $jobs {
        set o [dict get $out [dict get $j name]]
        # an ngspice error is never counted as "unlocked"
        if {![dict get $o ok]} { puts stderr "[dict get $j name]: [dict get $o error]"; exit 1 }
        set r [dict get $o results]
        puts [format "POINT %s %s %s fin_ghz %.4f lock %d per_err_pct %.4g drift_deg %.3g pullin_ns %.1f idd_total_ma %.3f" \
            $corner $vdd $temp [expr {$fin/1e9}] [expr {int([dict get $r lock])}] [dict get $r per_err_pct] \
            [dict get $r drift_deg] [dict get $r pullin_ns] [dict get $r idd_total_ma]]
        dict set res $fin $r
    }
    return $res
}
proc locked {r} { return [expr {[dict get $r lock] > 0.5}] }

set lo [dict get $opt -lo]; set hi [dict get $opt -hi]; set nj [dict get $opt -jobs]
# ---- start point
set fc [dict get $opt -fc]
set inside {}
if {$fc ne ""} {
    set r [run_fins [list $fc]]
    if {[locked [dict get $r $fc]]} { set inside $fc; set rin [dict get $r $fc] }
}
if {$inside eq ""} {
    set grid {}
    for {set i 1} {$i <= $nj} {incr i} { lappend grid [expr {$lo + ($hi-$lo)*$i/($nj+1.0)}] }
    set r [run_fins $grid]
    set best {}
    foreach g $grid { if {[locked [dict get $r $g]]} { lappend best $g } }
    if {![llength $best]} { puts "RESULT lock_lo_ghz 0"; puts "RESULT lock_hi_ghz 0"; puts "RESULT nrun $nrun"; exit 0 }
    set inside [lindex $best [expr {[llength $best]/2}]]
    set rin [dict get $r $inside]
    # tighten the brackets with the grid already run
    foreach g $grid {
        if {![locked [dict get $r $g]]} {
            if {$g < $inside && $g > $lo} { set lo $g }
            if {$g > $inside && $g < $hi} { set hi $g }
        }
    }
}
# brackets: [lo_out, lo_in] and [hi_in, hi_out]
set lo_out $lo; set lo_in $inside; set hi_in $inside; set hi_out $hi
set pull_lo [dict get $rin pullin_ns]; set pull_hi $pull_lo
set tol [dict get $opt -tol]
set per [expr {max(1, $nj/2)}]
while {($lo_in-$lo_out) > $tol || ($hi_out-$hi_in) > $tol} {
    set fins {}
    set nlo [expr {($lo_in-$lo_out) > $tol ? (($hi_out-$hi_in) > $tol ? $per : $nj) : 0}]
    set nhi [expr {($hi_out-$hi_in) > $tol ? $nj-$nlo : 0}]
    if {$nhi > 0 && $nlo > 0} { set nhi $per }
    set flo {}; set fhi {}
    for {set i 1} {$i <= $nlo} {incr i} { lappend flo [expr {$lo_out + ($lo_in-$lo_out)*$i/($nlo+1.0)}] }
    for {set i 1} {$i <= $nhi} {incr i} { lappend fhi [expr {$hi_in + ($hi_out-$hi_in)*$i/($nhi+1.0)}] }
    set r [run_fins [concat $flo $fhi]]
    # lower edge: lowest locked point above the highest unlocked one
    foreach g [lsort -real -decreasing $flo] {
        if {[locked [dict get $r $g]]} { set lo_in $g; set pull_lo [dict get $r $g pullin_ns] } else { set lo_out $g; break }
    }
    foreach g [lsort -real -increasing $fhi] {
        if {[locked [dict get $r $g]]} { set hi_in $g; set pull_hi [dict get $r $g pullin_ns] } else { set hi_out $g; break }
    }
}
set wall [expr {([clock milliseconds]-$t_start)/1000.0}]
puts [format "RESULT lock_lo_ghz %.4f" [expr {$lo_in/1e9}]]
puts [format "RESULT lock_hi_ghz %.4f" [expr {$hi_in/1e9}]]
puts [format "RESULT unlock_below_ghz %.4f" [expr {$lo_out/1e9}]]
puts [format "RESULT unlock_above_ghz %.4f" [expr {$hi_out/1e9}]]
puts [format "RESULT pullin_lo_ns %.1f" $pull_lo]
puts [format "RESULT pullin_hi_ns %.1f" $pull_hi]
puts "RESULT nrun $nrun"
puts [format "RESULT wall_s %.0f" $wall]

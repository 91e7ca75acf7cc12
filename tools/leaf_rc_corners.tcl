#!/usr/bin/env tclsh
# The Lab 1 leaf's delay and DC gain at several corners, schematic and RC-extracted,
# on the grader's benches (benches/delay_ring.tcl, delaycell_dcgain.spice: same
# loading, bias and corner substitution as labs/lab1-delaycell/grade.tcl, which
# simulates the RC netlist at tt only in its short form).  Figures only, no verdict.
#
#   tclsh tools/leaf_rc_corners.tcl ?-tree DIR? ?-rc NETLIST? ?-out DIR?
#                                   ?-corners "tt/1.8/27 ss/1.62/125 ff/1.98/-40"?
#
#   -tree     repository checkout whose lib/, benches, reference leaf and Magic flow are
#             used (default: the one this script is in); work goes to its build/, so an
#             older checkout (before issue 14's fix) is measured with its own extraction
#   -rc       an RC netlist (.subckt delaycell) to simulate instead of extracting the
#             tree's reference layout
#   -out      work folder (default TREE/build/leaf_rc_corners): magic/, spice/, results.txt
# Jobs run IVDL_JOBS at a time (ivdl::njobs), one ngspice thread each.  Prints one
# RESULT line per figure and a table; exit 1 when a figure could not be measured.
set opt [dict create tree [file normalize [file join [file dirname [info script]] ..]] \
             rc "" out "" corners "tt/1.8/27 ss/1.62/125 ff/1.98/-40"]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $opt $k] || $v eq ""} {
        puts stderr "usage: tclsh leaf_rc_corners.tcl ?-tree DIR? ?-rc NETLIST? ?-out DIR? ?-corners LIST?"
        exit 2
    }
    dict set opt $k $v
}
set tree [file normalize [dict get $opt tree]]
# only the tree's own library: another checkout's ivdl must not be picked up
set auto_path [linsert $auto_path 0 [file join $tree lib]]
package require ivdl
if {[file normalize [ivdl::top]] ne $tree} { puts stderr "ivdl loaded from [ivdl::top], not $tree"; exit 2 }
set out [expr {[dict get $opt out] eq "" ? [ivdl::build leaf_rc_corners] : [file normalize [dict get $opt out]]}]
file mkdir $out
set lab [file join $tree labs lab1-delaycell]
set ref [file join $lab reference]
set benches [file join $lab benches]
source [file join $benches delay_ring.tcl]
set cell delaycell
set t0 [clock milliseconds]

# ---- the RC netlist: the tree's own extraction of the reference leaf
set rc [dict get $opt rc]
set conly ""
if {$rc eq ""} {
    puts stderr "leaf_rc_corners: extracting the reference leaf with [file join $tree lib eda.tcl]"
    set lay [ivdl::eda::magic_flow [file join $ref layout_delaycell.tcl] [file join $ref sizes.tcl] \
                 $cell [file join $out magic]]
    set rc [dict get $lay rc_spice]
    if {$rc eq ""} { puts stderr "no RC netlist: [dict get $lay reason]"; exit 1 }
    if {[dict exists $lay rc_conly]} { set conly [dict get $lay rc_conly] }
    puts [format "RC extraction %.1f s (Magic checks + R+C), netlist %s" [expr {([clock milliseconds] - $t0) / 1e3}] $rc]
}
set rc [file normalize $rc]
puts "tree $tree ([string trim [exec git -C $tree log -1 --format=%h]])"
puts "RC netlist $rc"
# the netlist's check, when this tree has one (lib/rcx.tcl, issue 14)
if {$conly ne "" && [info commands ivdl::rcx::rows] ne ""} { ivdl::rcx::rows $rc $conly leaf }

# ---- benches: schematic and RC netlist at each corner
set duts [list sch [file join $ref delaycell.spice] rc $rc]
set jobs {}
set ring {}
set cs {}
foreach c [dict get $opt corners] {
    lassign [split $c /] p vdd temp
    set cn [ivdl::corner $p $vdd $temp]
    lappend cs $cn
    foreach {kind dut} $duts {
        set s [dict create corner $p vdd $vdd temp $temp dut $dut]
        set tag [dict get $cn name]_$kind
        lappend jobs [dict create name gain_$tag expect {gain idd} \
                          text [ivdl::spice::deck $benches/delaycell_dcgain.spice $s]]
        dict set ring $tag [delayring::job delay_$tag $p $vdd $temp $dut $kind]
        lappend jobs [dict get $ring $tag]
    }
}
puts stderr "leaf_rc_corners: [llength $jobs] ngspice jobs, [ivdl::njobs] at a time"
set t1 [clock milliseconds]
set r [ivdl::spice::run_jobs $jobs -area [file join $out spice] -timeout 750]
set sim_s [expr {([clock milliseconds] - $t1) / 1e3}]

set fail 0
set lines {}
lappend lines [format "%-16s %-4s %10s %10s %8s" corner view tpd_ps gain idd_uA]
foreach cn $cs {
    foreach {kind dut} $duts {
        set tag [dict get $cn name]_$kind
        set g [dict get $r gain_$tag]
        set d [dict get $r delay_$tag]
        foreach {j what} [list $g gain $d delay] {
            if {![dict get $j ok]} { puts "ERROR ${what}_$tag: [dict get $j error]"; set fail 1 }
        }
        set f {}
        if {[dict get $d ok] && ![catch {delayring::figure [ilfd::judged [dict get $ring $tag] $d]} fig]} {
            dict set d results tpd_ps [lindex $fig 0]
        } elseif {[dict get $d ok]} { puts "ERROR delay_$tag: $fig"; set fail 1 }
        foreach {j k s} [list $d tpd_ps 1 $g gain 1 $g idd 1e6] {
            set v [expr {[dict exists $j results $k] ? [dict get $j results $k] : ""}]
            if {[string is double -strict $v]} { set v [format %.2f [expr {$v * $s}]] } else { set v - }
            puts "RESULT $tag $k $v"
            lappend f $v
        }
        lappend lines [format "%-16s %-4s %10s %10s %8s" [dict get $cn name] $kind {*}$f]
    }
}
puts [join $lines \n]
puts [format "ngspice %.1f s for %d jobs, total %.1f s" $sim_s [llength $jobs] [expr {([clock milliseconds] - $t0) / 1e3}]]
set fh [open [file join $out results.txt] w]; puts $fh [join $lines \n]; close $fh
exit $fail

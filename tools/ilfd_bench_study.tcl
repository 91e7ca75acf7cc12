#!/usr/bin/env tclsh
# ilfd_bench_study.tcl -- the Lab 2 lock bench side by side: the same ILFD netlist at the same
# PVT points and input frequencies under several bench settings (fine: as first written; fast:
# the graders'), and the swept-injection bench at the same points, all in one run on the
# lib's job pool.  Prints every run (verdict, pull-in, phase, CPU-s) and the CPU per answer.
#
#   tclsh tools/ilfd_bench_study.tcl ?-netlist F? ?-points "PROCESS VDD TEMP ..."?
#        ?-fins "GHz ..."? ?-benches "fine fast"? ?-set "NAME {solver S tstep T cycles C min_ns N}"?
#        ?-sweep "FROM TO RATE SETTLE"? ?-bisect? ?-compare? ?-name NAME?
#
# -netlist: a flat `.subckt ilfd` (default build/lab2/ilfd_rc.spice, from
#   `tclsh labs/lab2-ilfd/layout/flow.tcl rc`).  -sweep: GHz GHz GHz/us ns, one run up and one
#   down per point and bench ({} for none).  -bisect: the edges by bisection as well (fine bench).
#   -compare: ilfd::compare at -points and -fins (the check `make` runs), nothing else.
# The sweeps run under the fast settings, the bisection under the fine ones.
# CPU is counted as each run's wall time: one ngspice thread per run, at most one run per core.
# Runs go to build/study/bench/NAME/.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl
package require cmdline
source [file join $here .. labs lab2-ilfd benches ilfd_bench.tcl]
set opts {
    {netlist.arg "" "flat .subckt ilfd netlist (default build/lab2/ilfd_rc.spice)"}
    {points.arg "tt 1.8 27" "PVT points: process vdd temp triples"}
    {fins.arg "2.0" "fixed input frequencies, GHz"}
    {benches.arg "fine fast" "bench settings to run side by side"}
    {set.arg "" "extra settings: NAME {solver S tstep T cycles C min_ns N} ..."}
    {sweep.arg "" "swept-injection runs: FROM TO (GHz) RATE (GHz/us) SETTLE (ns)"}
    {name.arg "study" "run folder name under build/study/bench"}
    {bisect "also the lock edges by bisection on the fine bench (9-point grid over 1.0-3.4 GHz, 20 MHz), the way the graders first found them"}
    {compare "the cheap benches against the fine one at -points: swept band, fine and fast at -fins, fine at the edges +- 20 MHz"}
}
if {[catch {array set o [cmdline::getoptions argv $opts "tclsh tools/ilfd_bench_study.tcl"]} msg]} { puts stderr $msg; exit 2 }
set net [expr {$o(netlist) ne "" ? $o(netlist) : [file join [ivdl::top] build lab2 ilfd_rc.spice]}]
if {![file readable $net]} { puts stderr "ilfd_bench_study: cannot read $net (tclsh labs/lab2-ilfd/layout/flow.tcl rc draws it)"; exit 2 }
if {[llength $o(points)] % 3} { puts stderr "ilfd_bench_study: -points takes process vdd temp triples"; exit 2 }
foreach {k v} $o(set) { dict set ::ilfd::settings $k $v }
foreach b $o(benches) { if {![dict exists $::ilfd::settings $b]} { puts stderr "ilfd_bench_study: no bench settings '$b'"; exit 2 } }
set dut [dict create files [list [file normalize $net]] cw 0]
set ::ilfd::area [file join study bench $o(name)]
set ::ilfd::timeout 6000

proc report_compare {r} {
    dict for {t x} [dict get $r swept] {
        puts [format "sweep %-16s band %.3f-%.3f GHz (%s)%s" $t {*}[dict get $x band] [ilfd::sweep_text] \
                  [expr {[dict exists $r sweeps $t cpu_s] ? [format "  %6.1f s" [dict get $r sweeps $t cpu_s]] : ""}]]
        dict for {f a} [dict get $x at] {
            puts [format "sweep %-16s %.3f GHz lock %d ph %.3f %%" $t [expr {$f/1e9}] [dict get $a lock] [dict get $a phase_err_pct]]
        }
    }
    foreach b {fine fast} {
        dict for {k x} [dict get $r $b] {
            puts [format "%-5s %-16s %.3f GHz lock %d pull %6.1f ns ph %.3f %%  %6.1f s" $b [lindex $k 0] [expr {[lindex $k 1]/1e9}] \
                      [dict get $x lock] [dict get $x pullin_ns] [dict get $x phase_err_pct] [dict get $x cpu_s]]
        }
    }
}
if {$o(compare)} {
    set cs {}
    foreach {p v t} $o(points) { lappend cs [ivdl::corner $p $v $t] }
    set r [ilfd::compare $dut $cs [lmap f $o(fins) {expr {$f*1e9}}] -progress 1]
    report_compare $r
    foreach d [dict get $r disagreements] { puts "DISAGREE $d" }
    puts "compare: [llength [dict get $r disagreements]] disagreements"
    exit [expr {[llength [dict get $r disagreements]] > 0}]
}
set batch {}
foreach {p v t} $o(points) {
    set c [ivdl::corner $p $v $t]
    foreach b $o(benches) {
        set ::ilfd::bench $b
        foreach f $o(fins) {
            lappend batch [list fixed $b [ilfd::tag $c] $f] [ilfd::job [format %s_%s_%s $b [ilfd::tag $c] $f] $p $v $t [expr {$f*1e9}] 0.5 $dut]
        }
    }
    # the swept bench runs under the fast settings (the graders')
    if {[llength $o(sweep)]} {
        set ::ilfd::bench fast
        lassign $o(sweep) lo hi rate settle
        foreach {dir a z} [list up $lo $hi dn $hi $lo] {
            lappend batch [list sweep fast [ilfd::tag $c] $dir] \
                [ilfd::sweep_job [format sweep_%s_%s [ilfd::tag $c] $dir] $p $v $t [expr {$a*1e9}] [expr {$z*1e9}] [expr {$rate*1e15}] $settle $dut]
        }
    }
}
puts stderr "ilfd_bench_study: [expr {[llength $batch]/2}] runs on [ivdl::njobs] jobs"
set res [ilfd::run $batch -progress 1]
if {$o(bisect)} {
    set ::ilfd::bench fine
    set cs {}
    foreach {p v t} $o(points) { lappend cs [ivdl::corner $p $v $t] }
    set bis [ilfd::bands $dut $cs -lo 1.0e9 -hi 3.4e9 -grid 9 -tol 20e6]
}
set cpu {}
foreach {k j} $batch {
    set r [dict get $res $k]
    lassign $k kind b t x
    dict lappend cpu [list $kind $b] [dict get $r cpu_s]
    if {$kind eq "fixed"} {
        puts [format "%-6s %-5s %-16s %5.3f GHz lock %d pull %6.1f ns ph %.3f %% fout %.2f MHz idd %.3f mA  %6.1f s" $kind $b $t $x \
                  [dict get $r lock] [dict get $r pullin_ns] [dict get $r phase_err_pct] [dict get $r fout_mhz] [dict get $r idd_ma] [dict get $r cpu_s]]
    } else {
        set a [dict get $r at 2.0e9]
        puts [format "%-6s %-5s %-16s %-5s spans %s; at 2.0 GHz lock %d ph %.3f %%  %6.1f s" $kind $b $t $x \
                  [join [lmap s [dict get $r spans] {format %.4f-%.4f {*}[lmap f $s {expr {$f/1e9}}]}] ", "] \
                  [dict get $a lock] [dict get $a phase_err_pct] [dict get $r cpu_s]]
    }
}
if {$o(bisect)} {
    dict for {t b} $bis {
        puts [format "bisect fine  %-16s edges %.4f-%.4f GHz  runs %d  %.1f s" $t [dict get $b lo] [dict get $b hi] [dict get $b nrun] [dict get $b cpu_s]]
        # both edges of a point: the bisection's runs against one sweep (each direction)
        foreach dir {dn up} {
            if {[dict exists $res [list sweep fast $t $dir]]} {
                set c [dict get $res [list sweep fast $t $dir] cpu_s]
                puts [format "ratio %-16s both edges: bisection %.0f s / sweep %s %.0f s = %.1f" $t [dict get $b cpu_s] $dir $c [expr {[dict get $b cpu_s] / $c}]]
            }
        }
    }
}
dict for {k l} $cpu {
    puts [format "cpu %-6s %-5s runs %d mean %.1f s" {*}$k [llength $l] [expr {[tcl::mathop::+ {*}$l] / [llength $l]}]]
}

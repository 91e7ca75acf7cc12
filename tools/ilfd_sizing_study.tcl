#!/usr/bin/env tclsh
# ilfd_sizing_study.tcl -- one leaf-sizing variant of the ILFD array, RC-extracted and run
# through the Lab 2 lock bench.  The study behind the Lab 1 sizing choices (latch ratio, load
# width): hand_sizing.tcl quotes the figures it measured.
#
#   tclsh tools/ilfd_sizing_study.tcl NAME ?-sizes "DEV {w W l L nf N} ..."? ?-bias FILE?
#         ?-points "PROCESS VDD TEMP ..." | CORNER_SET? ?-fins "GHz ..."? ?-free 1? ?-tapc FF?
#         ?-swept 1?
#
# NAME: the variant's folder under build/study/.  -sizes overrides devices of the Lab 1
# reference sizes (w = total width); the leaf schematic is the reference's with those sizes.
# -bias: another ilfd_bias.spice.  The array is drawn by the Lab 2 reference layout script,
# checked (Magic DRC, LVS with sizes) and RC-extracted; then every point x fin is one lock
# run (ilfd_lock.spice), in parallel on IVDL_JOBS.  -tapc: extra load per tap, fF, a
# grounded bench capacitor at each of the eight ILFD pins (the deck's CW element, 0 for an
# RC-extracted DUT otherwise): a proxy for wiring beyond what the bench models, e.g. the
# whole divider's top-level phase bus (labs/lab5-handover/divider_flow.tcl prints what the
# top adds per phase as effective C).  Prints one line per run:
#   CORNER FIN lock 0|1 fout MHz drift deg perr % ph % idd mA pull ns amp V
# then each point's band over the checked fins and the band common to all points.
# -swept 1: one swept-injection run per point instead (the Lab 2 grader's: down 3.4-1.4 GHz
# at 2 GHz/us): each point's locked band, phase spacing and current at 2.0 GHz, and the band
# common to all points.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require ivdl
package require cmdline
source [file join $here .. labs lab2-ilfd layout flow.tcl]
source [file join $here .. labs lab2-ilfd benches ilfd_bench.tcl]

set usage "usage: tclsh tools/ilfd_sizing_study.tcl NAME ?-sizes OVERRIDES? ?-bias FILE? ?-points LIST? ?-fins LIST? ?-free 1? ?-tapc FF? ?-swept 1?"
if {![llength $argv] || [string match -* [lindex $argv 0]]} { puts stderr $usage; exit 2 }
set name [lindex $argv 0]
set rest [lrange $argv 1 end]
if {[catch {cmdline::getoptions rest {
    {sizes.arg "" "device overrides"}
    {bias.arg "" "ilfd_bias.spice"}
    {points.arg "tt 1.8 27" "process vdd temp triples"}
    {fins.arg "1.6 2.0 2.4" "input frequencies, GHz"}
    {free.arg 0 "free-running run instead of lock runs"}
    {tapc.arg 0 "extra grounded C per ILFD tap, fF (bench proxy)"}
    {swept.arg 0 "one swept-injection run per point instead of fixed-frequency runs"}
} $usage} o]} { puts stderr $o; exit 2 }
# -points: triples, or the name of a corner set of lib/pdk.tcl (pvt16: the common band's 16)
if {[llength [dict get $o points]] == 1} {
    if {[catch {ivdl::corners [dict get $o points]} cs]} { puts stderr "-points: $cs"; exit 2 }
    dict set o points [concat {*}[lmap c $cs { list [dict get $c process] [dict get $c vdd] [dict get $c temp] }]]
}
if {[llength [dict get $o points]] % 3} { puts stderr "-points takes process vdd temp triples or a corner set name"; exit 2 }
if {[dict get $o swept] ni {0 1} || [dict get $o free] ni {0 1} || [dict get $o swept] && [dict get $o free]} {
    puts stderr "-free 1 and -swept 1: one of them (each 0 or 1)"; exit 2
}
if {![string is double -strict [dict get $o tapc]] || [dict get $o tapc] < 0 || [dict get $o tapc] > 1000} {
    puts stderr "-tapc takes fF, 0..1000: [dict get $o tapc]"; exit 2
}

set top [ivdl::top]
set ref [file join $top labs lab1-delaycell reference]
set d [ivdl::build study $name]
# sizes: the reference's with the overrides
set si [interp create -safe]
set fh [open [file join $ref sizes.tcl] r]; $si eval [read $fh]; close $fh
set sizes [$si eval {set sizes}]
interp delete $si
foreach {m v} [dict get $o sizes] {
    if {![dict exists $sizes $m]} { puts stderr "no device $m in the leaf"; exit 2 }
    dict set sizes $m $v
}
set fh [open [file join $d sizes.tcl] w]
puts $fh "set sizes {"; dict for {m v} $sizes { puts $fh "    $m {$v}" }; puts $fh "}\nset derived {}"
close $fh
# the leaf schematic with the same sizes
set fh [open [file join $ref delaycell.spice] r]; set t [read $fh]; close $fh
set out {}
foreach line [split $t \n] {
    if {[regexp {^X(M\w+)\s} $line -> m] && [dict exists $sizes $m]} {
        set v [dict get $sizes $m]
        regsub {W=\S+} $line "W=[format %g [dict get $v w]]" line
        regsub {L=\S+} $line "L=[dict get $v l]" line
        regsub {nf=\S+} $line "nf=[dict get $v nf]" line
    }
    lappend out $line
}
set fh [open [file join $d delaycell.spice] w]; puts $fh [join $out \n]; close $fh
set bias [expr {[dict get $o bias] ne "" ? [dict get $o bias] : [file join $top labs lab2-ilfd reference ilfd_bias.spice]}]
file copy -force $bias [file join $d ilfd_bias.spice]

puts stderr "study $name: layout, checks, RC extraction"
set r [ivdl::ilfd::signoff -work [file join $d flow] -sizes [file join $d sizes.tcl] \
           -leafsch [file join $d delaycell.spice] -bias [file join $d ilfd_bias.spice] -klayout 0]
puts "study $name: Magic DRC [dict get $r drc_magic], LVS [expr {[dict size [dict get $r lvs]] ? [dict get $r lvs verdict] : "not run"}] [dict get $r lvs_why]"
if {[dict get $r rc_spice] eq ""} { puts stderr "study $name: no RC netlist: [dict get $r reason]"; exit 1 }
set dut [dict create files [list [dict get $r rc_spice]] cw [format %ge-15 [dict get $o tapc]]]
if {[dict get $o tapc] > 0} { puts "study $name: extra tap load [dict get $o tapc] fF per ILFD pin (bench capacitor to ground, proxy)" }
set cs {}
foreach {p v t} [dict get $o points] { lappend cs [ivdl::corner $p $v $t] }
set ::ilfd::area [file join study $name runs]
set t0 [clock seconds]
if {[dict get $o swept]} {
    set batch {}
    foreach c $cs {
        lappend batch [ilfd::tag $c] [ilfd::sweep_job sweep_[ilfd::tag $c] [dict get $c process] [dict get $c vdd] [dict get $c temp] {*}[ilfd::sweep_range] $dut 2.0e9]
    }
    puts stderr "study $name: [ilfd::sweep_text], [llength $cs] runs on [ivdl::njobs] jobs"
    set res [ilfd::run $batch -progress 1]
    set each {}
    foreach c $cs {
        set t [ilfd::tag $c]; set r [dict get $res $t]
        set b [ilfd::swept_band [dict get $r spans] 2.0e9]
        set a [dict get $r at 2.0e9]
        puts [format "swept %-20s band %.3f-%.3f GHz  at 2.0 GHz lock %d ph %.3f %% idd %.3f mA  spans %s" $t {*}$b \
                  [dict get $a lock] [dict get $a phase_err_pct] [dict get $a idd_ma] [ilfd::spans_text [dict get $r spans]]]
        lappend each $b
    }
    lassign [ilfd::common_band $each] lo hi
    puts [format "common band over %d points, swept: %.3f-%.3f GHz" [llength $cs] $lo $hi]
} elseif {[dict get $o free]} {
    puts stderr "study $name: [llength $cs] free-running runs on [ivdl::njobs] jobs"
    dict for {k v} [ilfd::freerun $dut $cs] {
        puts [format "%-20s free fout %.1f idd %.3f" $k [dict get $v fout_mhz] [dict get $v idd_ma]]
    }
} else {
    puts stderr "study $name: [expr {[llength $cs]*[llength [dict get $o fins]]}] runs on [ivdl::njobs] jobs"
    set res [ilfd::points $dut $cs [lmap f [dict get $o fins] {expr {$f*1e9}}]]
    foreach k [lsort [dict keys $res]] {
        set v [dict get $res $k]
        puts [format "%-20s %.2f lock %d fout %.1f drift %.1f perr %.3f ph %.2f idd %.3f pull %.0f" \
                  [lindex $k 0] [expr {[lindex $k 1]/1e9}] [expr {int([dict get $v lock])}] [dict get $v fout_mhz] \
                  [dict get $v drift_deg] [dict get $v per_err_pct] [dict get $v phase_err_pct] \
                  [dict get $v idd_ma] [dict get $v pullin_ns]]
    }
    # per point, the band over the checked fins (the Lab 2 grader's short-form rule), and
    # the band common to all points (0-0: some point locks at none)
    set fins [lmap f [dict get $o fins] {expr {$f*1e9}}]
    set each {}
    foreach c $cs {
        lassign [ilfd::checked_band $res [ilfd::tag $c] $fins] l h
        puts [format "band %-20s %.2f-%.2f GHz" [ilfd::tag $c] $l $h]
        lappend each [list $l $h]
    }
    lassign [ilfd::common_band $each] lo hi
    puts [format "common band over %d points, checked at %s GHz: %.2f-%.2f GHz" [llength $cs] [join [dict get $o fins] ,] $lo $hi]
}
puts "study $name: wall [expr {[clock seconds]-$t0}] s"

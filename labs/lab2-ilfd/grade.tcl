#!/usr/bin/env tclsh
# Lab 2 grader: the ring-array ILFD (divide-by-8, 8 phases).
#   tclsh labs/lab2-ilfd/grade.tcl ?-save FILE? ?-work DIR? ?-fins GHZ_LIST? SUBMISSION_DIR
# The submission holds ilfd.spice (.subckt ilfd, pins below; instances of the Lab 1 leaf,
# dummies and ilfd_bias), ilfd_bias.spice (.subckt ilfd_bias, kit devices only) and
# layout_ilfd.tcl (Magic Tcl drawing the array).  The leaf (delaycell.spice, sizes.tcl,
# layout_delaycell.tcl) is taken from the submission when present, else from the Lab 1
# reference.  Benches: benches/ilfd_lock.spice through benches/ilfd_bench.tcl, on the
# schematic (with a bench wiring estimate) and on the RC-extracted layout.
# Rows: ilfd_lock_range (tt), ilfd_common_band (PVT), ilfd_phase_error (tt, extremes, MC),
# ilfd_current (every PVT point, with the free-running frequency), layout rows and area.
# Short form: lock checked at fixed points inside the row's band (-fins: chosen ones), the
# lock row judged over their span and its conditions naming them; full form: both edges by
# bisection at every point.  Exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here benches ilfd_bench.tcl]
source [file join $here layout flow.tcl]

set pins {VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP}
set files {ilfd.spice ilfd_bias.spice layout_ilfd.tcl}
set sim_rows {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current}
set lay_rows {ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area}
set a [ivdl::grade::args lab2 $argv {{fins.arg "" "short form: input frequencies in GHz at which the tt lock is checked, inside the lock row's band (default 1.6 2.0 2.4; IVDL_CORNERS=typical: 1.6 2.4)"}}]
set work [dict get $a work]
set full [expr {[ivdl::form] eq "full"}]
# -fins: the short form's tt lock points; the lock row is then judged over their span
set fins_opt [dict get $a fins]
if {$fins_opt ne ""} {
    lassign [ivdl::spec::limit ilfd_lock_range] blo bhi
    if {$full} { puts stderr "lab2 grade: -fins is for the short form (the full form finds both edges by bisection)"; exit 2 }
    if {[catch {llength $fins_opt}] || [llength [lmap f $fins_opt { if {[ivdl::spec::number $f nonneg x] && $x >= $blo && $x <= $bhi} continue; set f }]]} {
        puts stderr "lab2 grade: -fins takes input frequencies in GHz from $blo to $bhi (the lock row's band), not '[string range $fins_opt 0 60]'"; exit 2
    }
    set fins_opt [lsort -real -unique $fins_opt]
}
set lab1 [file join $here .. lab1-delaycell reference]

proc fail_all {rows reason} { foreach r $rows { ivdl::rows::unmeasured $r $reason } }
proc done {} { global a; exit [ivdl::rows::finish "lab2 [file tail [dict get $a sub]]" [dict get $a save]] }

lassign [ivdl::grade::copy_submission [dict get $a sub] $work] ok why
if {!$ok} { fail_all [concat $sim_rows $lay_rows] $why; done }
set sub [file join $work sub]
set missing [ivdl::grade::missing $sub $files]
# the leaf: the submission's own, else Lab 1's reference
foreach {k f} {leafsch delaycell.spice sizes sizes.tcl leafscript layout_delaycell.tcl} {
    set leaf($k) [expr {[file isfile [file join $sub $f]] ? [file join $sub $f] : [file join $lab1 $f]}]
}
set sch_ok 1; set sch_why ""
foreach {f cell p} [list ilfd.spice ilfd $pins ilfd_bias.spice ilfd_bias {VDD VSS VBP VBN} \
                        [file tail $leaf(leafsch)] delaycell {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}] {
    set path [expr {$f eq "delaycell.spice" ? $leaf(leafsch) : [file join $sub $f]}]
    if {$f in $missing} { set sch_ok 0; set sch_why "missing file $f"; break }
    lassign [ivdl::grade::check_subckt $path $cell $p] ok why
    if {!$ok} { set sch_ok 0; set sch_why $why; break }
}
# no ideal element inside the block: kit devices (X...) only, no R/C/L/V/I/E/G/B elements
if {$sch_ok} {
    foreach f [list [file join $sub ilfd.spice] [file join $sub ilfd_bias.spice]] {
        set fh [open $f r]; set t [read $fh]; close $fh
        if {[regexp -line -nocase {^\s*([rclvibegfh][^\s]*)\s} $t -> el]} {
            set sch_ok 0; set sch_why "[file tail $f]: element $el is not a kit device (only X instances inside the block)"
        }
    }
}
# every subcircuit call resolves, with the right node count (a line cut short fails
# here, in milliseconds, not in the layout flow and the benches)
if {$sch_ok} {
    lassign [ivdl::grade::check_instances [list [file join $sub ilfd.spice] [file join $sub ilfd_bias.spice] $leaf(leafsch)]] sch_ok why
    if {!$sch_ok} { set sch_why $why }
}
# the layout script runs to its end and its ilfd.mag loads (Magic, seconds): a
# script that stops halfway or a .mag that is not one fails every row here,
# before the sign-off flow and the benches (the flow draws it once more)
if {$sch_ok && "layout_ilfd.tcl" ni $missing} {
    set fh [open [file join $sub layout_ilfd.tcl] r]; set t [read $fh]; close $fh
    if {![regexp -line {^[^#]*\mTODO\M.*$} $t]} {
        set lenv [dict create IVDL_SIZES $leaf(sizes) IVDL_ILFD_SPICE [file join $sub ilfd.spice] \
                      IVDL_BIAS_SPICE [file join $sub ilfd_bias.spice] IVDL_REPO [ivdl::top] IVDL_LEAF_SCRIPT $leaf(leafscript)]
        lassign [ivdl::grade::check_magic_script [file join $sub layout_ilfd.tcl] ilfd [file join $work check] $lenv] ok why
        if {!$ok} { fail_all [concat $sim_rows $lay_rows] $why; done }
    }
}

# ---- layout: draw, DRC, LVS, layout check, area, RC extraction
set rc_spice ""
if {"layout_ilfd.tcl" in $missing} {
    fail_all $lay_rows "missing file layout_ilfd.tcl"
    set rc_why "missing file layout_ilfd.tcl"
} elseif {!$sch_ok} {
    fail_all $lay_rows $sch_why
    set rc_why $sch_why
} else {
    set fh [open [file join $sub layout_ilfd.tcl] r]; set t [read $fh]; close $fh
    if {[regexp -line {^[^#]*\mTODO\M.*$} $t line]} {
        fail_all $lay_rows "layout_ilfd.tcl still has a TODO: [string trim $line]"
        set rc_why "layout_ilfd.tcl has TODOs"
    } else {
        set lay [ivdl::ilfd::signoff -work [file join $work layout] -layout [file join $sub layout_ilfd.tcl] \
                     -sizes $leaf(sizes) -schematic [file join $sub ilfd.spice] \
                     -bias [file join $sub ilfd_bias.spice] -leafsch $leaf(leafsch) -leafscript $leaf(leafscript)]
        ivdl::ilfd::rows $lay
        set rc_spice [dict get $lay rc_spice]
        set rc_why "no RC-extracted netlist: [dict get $lay reason]"
        # no figure is simulated on an extracted netlist that failed its check
        if {$rc_spice ne "" && [catch {ivdl::rcx::verify $rc_spice [dict get $lay rc_conly]} err]} {
            set rc_spice ""
            set rc_why $err
        }
    }
}
if {!$sch_ok} { fail_all $sim_rows $sch_why; done }

# ---- simulation
# schematic DUT: a lumped C per phase stands for what the schematic lacks -- the phase track's
# wiring (measured on the reference layout: 15.8-18.1 fF effective) AND the leaf's own junction
# and internal wiring C.  Calibrated on the reference at tt: free-running with RF at DC, the
# schematic with 40 fF runs at 181.8 MHz, the RC-extracted array at 191.9 MHz (with 20 fF, the
# estimate before, the schematic ran at 306.2 MHz).
set sch_cw 40e-15
set duts [list sch [dict create files [list $leaf(leafsch) [file join $sub ilfd_bias.spice] [file join $sub ilfd.spice]] cw $sch_cw]]
if {$rc_spice ne ""} { lappend duts rc [dict create files [list $rc_spice] cw 0] }
proc view {kind} { expr {$kind eq "rc" ? "RC-extracted" : "schematic + [format %.0f [expr {$::sch_cw*1e15}]] fF/phase parasitic estimate"} }
set tt [ivdl::corners typical]
# PVT points per view: the RC-extracted array is signed off at every point (full: 16, short:
# the four bounding ones); the schematic is reported beside it (full: the four, short: tt only).
# IVDL_CORNERS=typical (known-bad cases): tt only, the PVT rows then say so.
set pvt_of [dict create rc [ivdl::corners [expr {$full ? "pvt16" : "pvt_short"}]] \
                sch [expr {$full ? [ivdl::corners pvt_short] : {}}]]
set only_tt [expr {[info exists ::env(IVDL_CORNERS)] && $::env(IVDL_CORNERS) eq "typical"}]
if {$only_tt} { dict set pvt_of rc {}; dict set pvt_of sch {} }
set ::ilfd::area [file join $work spice]
set fin_ph 2.0e9
# lock rows are signed off on the RC-extracted array; the schematic's figures print beside
# them as INFO lines (judged the same way, but not rows)
# SPAN: the short form's checked span (the row is judged over it), {} in the full form
proc lockrow {kind id measured cond note {span {}}} {
    if {$kind eq "rc"} {
        if {[llength $span]} { return [ivdl::rows::row_within $id $measured $span $cond $note] }
        return [ivdl::rows::row $id $measured $cond $note]
    }
    set v [expr {[llength $span] ? [ivdl::spec::judge_limit band $span $measured] : [ivdl::spec::judge $id $measured]}]
    puts [format "INFO  %-20s %-18s %s  %s (%s; %s)" $id [ivdl::rows::_fmt $measured] $v $cond $note "schematic, not a sign-off row"]
}
proc ghz {l} { join [lmap f $l {format %.2f [expr {$f/1e9}]}] "," }

proc locked_list {res t fins} {
    set o [lmap f $fins {expr {[ilfd::locked [dict get $res [list $t $f]]] ? [format %.2f [expr {$f/1e9}]] : [continue]}}]
    expr {[llength $o] ? "locked at [join $o ,] of [ghz $fins] GHz" : "no lock at [ghz $fins] GHz"}
}

set phase {}; set current {}
set mc_fin $fin_ph
foreach {kind dut} $duts {
    set v [view $kind]
    set pvt [dict get $pvt_of $kind]
    if {[catch {
        # free-running at every point (IVDL_CORNERS=typical: skipped, its CPU goes to the
        # second lock edge; the current row then takes the locked runs)
        set fr [expr {$only_tt ? {} : [ilfd::freerun $dut [concat $tt $pvt]]}]
        foreach c [expr {$only_tt ? {} : [concat $tt $pvt]}] {
            set r [dict get $fr [ilfd::tag $c]]
            dict lappend current [list $kind [ilfd::tag $c]] [list [dict get $r idd_ma] [format "free-running %.0f MHz" [dict get $r fout_mhz]]]
        }
        if {$full} {
            puts stderr "lab2: $kind: lock edges by bisection at [llength [concat $tt $pvt]] points"
            set bands [ilfd::bands $dut [concat $tt $pvt] -lo 1.0e9 -hi 3.4e9 -grid 9 -tol 20e6]
            # phase spacing at the centre of each point's locked band (tt and the extremes)
            set ph {}
            foreach c [concat $tt [expr {[llength $pvt] ? [ivdl::corners pvt_short] : {}}]] {
                set b [dict get $bands [ilfd::tag $c]]
                set f [expr {[dict get $b hi] > 0 ? round(([dict get $b lo] + [dict get $b hi]) / 2.0 * 1e9 / 1e6) * 1e6 : $fin_ph}]
                set ph [dict merge $ph [ilfd::points $dut [list $c] [list $f]]]
            }
        } else {
            # the row's edges and centre: an RC-extracted run costs ~3.5 CPU-min, and CI runs
            # the short form on 2 cores within its 60-minute budget
            set tfins {1.6e9 2.0e9 2.4e9}
            # IVDL_CORNERS=typical (known-bad cases): the row's two edges only, 1.6 and 2.4 GHz
            # (the free-running run is dropped instead, below), so that a case that narrows the
            # band (injection tail at a quarter) is told from the reference at the same CI cost
            if {$only_tt} { set tfins {1.6e9 2.4e9} }
            # -fins: the points asked for (a known-bad case at a point the reference holds)
            if {[llength $fins_opt]} { set tfins [lmap f $fins_opt { expr {$f * 1e9} }] }
            set pfins {1.8e9 2.0e9 2.2e9}
            puts stderr "lab2: $kind: lock at [ghz $tfins] GHz (tt) and [ghz $pfins] GHz ([llength $pvt] PVT points)"
            set rt [ilfd::points $dut $tt $tfins]
            set rp [ilfd::points $dut $pvt $pfins]
            set bands {}
            foreach c $tt { lassign [ilfd::checked_band $rt [ilfd::tag $c] $tfins] l h; dict set bands [ilfd::tag $c] [dict create lo $l hi $h pull_lo - pull_hi -] }
            foreach c $pvt { lassign [ilfd::checked_band $rp [ilfd::tag $c] $pfins] l h; dict set bands [ilfd::tag $c] [dict create lo $l hi $h pull_lo - pull_hi -] }
            set ph [dict merge $rt $rp]
        }
        # lock range at tt
        set b [dict get $bands [ilfd::tag [lindex $tt 0]]]
        if {$full} {
            lockrow $kind ilfd_lock_range [list [dict get $b lo] [dict get $b hi]] "[ilfd::tag [lindex $tt 0]], $v" \
                [format "bisection, pull-in %s / %s ns at the edges" [dict get $b pull_lo] [dict get $b pull_hi]]
        } else {
            # the short form checks points: the row is judged over their span inside the band,
            # and its conditions name them (a short-form figure is not the full form's)
            lassign [ivdl::spec::limit ilfd_lock_range] blo bhi
            set span [list [expr {max($blo, [tcl::mathfunc::min {*}$tfins] / 1e9)}] [expr {min($bhi, [tcl::mathfunc::max {*}$tfins] / 1e9)}]]
            lockrow $kind ilfd_lock_range [list [dict get $b lo] [dict get $b hi]] \
                "[ilfd::tag [lindex $tt 0]], $v, checked at [ghz $tfins] GHz" [locked_list $rt [ilfd::tag [lindex $tt 0]] $tfins] $span
        }
        # phase spacing (tt and extremes): at the locked point nearest 2.0 GHz
        foreach c [concat $tt [ivdl::corners pvt_short]] {
            set t [ilfd::tag $c]
            set runs [lsort -real -index 0 [lmap k [dict keys $ph] {expr {[lindex $k 0] eq $t ? [list [expr {abs([lindex $k 1] - 2.0e9)}] $k] : [continue]}}]]
            if {![llength $runs]} continue
            set got 0
            foreach e $runs {
                set r [dict get $ph [lindex $e 1]]
                if {[ilfd::locked $r]} {
                    set f [lindex $e 1 1]
                    lappend phase [list [dict get $r phase_err_pct] "$t $v" [format "locked at %.2f GHz" [expr {$f/1e9}]]]
                    if {$kind eq "sch" && $t eq [ilfd::tag [lindex $tt 0]]} { set mc_fin $f }
                    set got 1; break
                }
            }
            if {!$got} { lappend phase [list 100 "$t $v" "not locked at any run fin"] }
        }
        foreach k [dict keys $ph] { dict lappend current [list $kind [lindex $k 0]] [list [dict get $ph $k idd_ma] [format "RF at %.2f GHz" [expr {[lindex $k 1]/1e9}]]] }
        # common band
        if {![llength $pvt]} {
            if {$kind eq "rc"} { ivdl::rows::unmeasured ilfd_common_band "PVT points not run ([expr {$only_tt ? "IVDL_CORNERS=typical" : "short form"}])" $v }
            error skip
        }
        set per {}; set each {}
        foreach c $pvt {
            set b [dict get $bands [ilfd::tag $c]]
            lappend per [format "%s %.2f-%.2f" [ilfd::tag $c] [dict get $b lo] [dict get $b hi]]
            lappend each [list [dict get $b lo] [dict get $b hi]]
        }
        lassign [ilfd::common_band $each] lo hi
        puts "INFO  lab2 per-PVT locked bands ($v): [join $per {; }]"
        lockrow $kind ilfd_common_band [list $lo $hi] "[llength $pvt] PVT points, $v" \
            [expr {$full ? "bisection per point" : "short form: checked at [ghz $pfins] GHz"}]
    } err]} {
        if {$err ne "skip"} {
            if {$kind eq "rc"} { foreach r {ilfd_lock_range ilfd_common_band} { ivdl::rows::unmeasured $r $err $v } } \
            else { puts "INFO  schematic benches failed: $err" }
        }
    }
}
if {$rc_spice eq ""} {
    foreach r {ilfd_lock_range ilfd_common_band} { ivdl::rows::unmeasured $r $rc_why "RC-extracted" }
}
# mismatch MC (tt_mm, fixed seeds) on the schematic, at tt's locked fin nearest 2.0 GHz
set seeds [expr {$full ? 8 : ($only_tt ? 1 : 2)}]
set batch {}
for {set s 1} {$s <= $seeds} {incr s} {
    lappend batch $s [ilfd::job mc_seed$s tt_mm 1.8 27 $mc_fin 0.5 [dict get $duts sch] mc 1 seed $s]
}
if {[catch {ilfd::run $batch} mc]} {
    ivdl::rows::unmeasured ilfd_phase_error "MC: $mc" "tt_mm"
} else {
    set w {}
    dict for {s r} $mc {
        lappend w [expr {[ilfd::locked $r] ? [dict get $r phase_err_pct] : 100}]
    }
    lappend phase [list [tcl::mathfunc::max {*}$w] "tt_mm MC $seeds seeds (setseed 1..$seeds), schematic" [format "worst run, fin %.2f GHz" [expr {$mc_fin/1e9}]]]
}
foreach p $phase { ivdl::rows::row ilfd_phase_error [lindex $p 0] [lindex $p 1] [lindex $p 2] }
# supply current: the worst run (free-running or locked) at each point; the free-running
# frequency is printed beside it
dict for {k v} $current {
    set w [lindex [lsort -real -decreasing -index 0 $v] 0]
    set f [lsearch -inline -glob -index 1 $v "free-running*"]
    ivdl::rows::row ilfd_current [lindex $w 0] "[lindex $k 1] [view [lindex $k 0]]" "worst: [lindex $w 1]; [lindex $f 1]"
}
done

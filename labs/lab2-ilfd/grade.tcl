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
# The lock rows come from one swept-injection run per point (both edges); phase spacing is
# read where the sweep passes 2.0 GHz.  Short form: tt and the two extremes of speed; full
# form: tt and all 16 PVT points, and the schematic at tt beside them.  -fins: the tt lock
# row judged at those points as well.
# Exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here benches ilfd_bench.tcl]
source [file join $here layout flow.tcl]

set pins {VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP}
set files {ilfd.spice ilfd_bias.spice layout_ilfd.tcl}
set sim_rows {ilfd_lock_range ilfd_common_band ilfd_phase_error ilfd_current}
set lay_rows {ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area rcx_net_c rcx_terminals}
set a [ivdl::grade::args lab2 $argv {{fins.arg "" "input frequencies in GHz, inside the lock row's band, at which the tt lock row is judged as well (read from the sweep)"}}]
set work [dict get $a work]
set full [expr {[ivdl::form] eq "full"}]
# -fins: tt lock points; a second tt lock row is judged over their span
set fins_opt [dict get $a fins]
if {$fins_opt ne ""} {
    lassign [ivdl::spec::limit ilfd_lock_range] blo bhi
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
# a netlist whose pins are off (order or names) is refused for the benches, but
# the layout is still signed off: LVS finds a pin order off itself (pins_why)
set sch_ok 1; set sch_why ""; set pins_why ""
foreach {f cell p} [list ilfd.spice ilfd $pins ilfd_bias.spice ilfd_bias {VDD VSS VBP VBN} \
                        [file tail $leaf(leafsch)] delaycell {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}] {
    set path [expr {$f eq "delaycell.spice" ? $leaf(leafsch) : [file join $sub $f]}]
    if {$f in $missing} { set sch_ok 0; set sch_why "missing file $f"; break }
    lassign [ivdl::grade::check_subckt $path $cell $p] ok why
    if {!$ok && [regexp {^subckt \S+ pins are } $why]} {
        if {$pins_why eq ""} { set pins_why $why }
    } elseif {!$ok} { set sch_ok 0; set sch_why $why; break }
}
# every subcircuit call resolves with the right node count (a line cut short fails here, in
# milliseconds, not in the layout flow and the benches), and no ideal element sits inside
# the block (the array, its bias, the leaf): kit devices only
if {$sch_ok} {
    lassign [ivdl::grade::check_devices [list [file join $sub ilfd.spice] [file join $sub ilfd_bias.spice] $leaf(leafsch)]] sch_ok sch_why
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
        if {$pins_why ne "" && [dict get $lay lvs] ne "" && [dict get $lay lvs verdict] eq "match"} {
            dict set lay lvs ""
            dict set lay lvs_why "LVS matches, but $pins_why"
        }
        ivdl::ilfd::rows $lay
        # rows rcx_net_c, rcx_terminals: printed by ivdl::ilfd::rows when the extraction ran
        if {[dict get $lay rc_conly] eq ""} {
            foreach r {rcx_net_c rcx_terminals} {
                ivdl::rows::unmeasured $r "no R+C netlist: [dict get $lay reason]" "ILFD array, R+C vs C-only"
            }
        }
        set rc_spice [dict get $lay rc_spice]
        set rc_why "no RC-extracted netlist: [dict get $lay reason]"
        # a layout LVS does not match is not the array: no figure is simulated on its extraction
        if {$rc_spice ne "" && ([dict get $lay lvs] eq "" || [dict get $lay lvs verdict] ne "match")} {
            set rc_spice ""
            set rc_why "the layout does not match the schematic (ilfd_lvs)"
        }
        # no figure is simulated on an extracted netlist that failed its check
        if {$rc_spice ne "" && [catch {ivdl::rcx::verify $rc_spice [dict get $lay rc_conly]} err]} {
            set rc_spice ""
            set rc_why $err
        }
    }
}
if {!$sch_ok} { fail_all $sim_rows $sch_why; done }
if {$pins_why ne ""} { fail_all $sim_rows $pins_why; done }

# ---- simulation
# schematic DUT: a lumped C per phase stands for what the schematic lacks -- the phase track's
# wiring AND the leaf's own junction and internal wiring C: ilfd::sch_c, the estimate at which
# a ring of schematic leaves runs at the frequency of a ring of RC-extracted ones with the
# reference track (phase_wiring.tcl, from tools/phase_wiring.tcl; Lab 1's delay row uses it too)
set sch_cw $ilfd::sch_c
set duts [list sch [dict create files [list $leaf(leafsch) [file join $sub ilfd_bias.spice] [file join $sub ilfd.spice]] cw $sch_cw]]
if {$rc_spice ne ""} { lappend duts rc [dict create files [list $rc_spice] cw 0] }
proc view {kind} { expr {$kind eq "rc" ? "RC-extracted" : "schematic + [format %.0f [expr {$::sch_cw*1e15}]] fF/phase parasitic estimate"} }
set tt [ivdl::corners typical]
set ttag [ilfd::tag [lindex $tt 0]]
# PVT points: the RC-extracted array is signed off at every point (full: 16; short: the two
# extremes of speed, `ivdl::corners three`).  The schematic is reported beside it at tt in
# the full form only: its figures are INFO lines, not rows, and its two runs at tt cost the
# short form 299 of 2503 s (one core, a slow hour).  IVDL_CORNERS=typical (known-bad cases): tt only.  The mismatch MC
# runs on the schematic in every form (the phase row's MC figure).
set only_tt [expr {[info exists ::env(IVDL_CORNERS)] && $::env(IVDL_CORNERS) eq "typical"}]
set pvt [expr {$only_tt ? {} : ($full ? [ivdl::corners pvt16] : [lrange [ivdl::corners three] 1 end])}]
# phase spacing is a 2.0 GHz figure (the band's centre), at tt and the extremes of the form
set fin_ph 2.0e9
set ph_pts [expr {$only_tt ? $tt : ($full ? [ivdl::corners five] : [ivdl::corners three])}]
set ::ilfd::area [file join $work spice]
# lock rows are signed off on the RC-extracted array; the schematic's figures print beside
# them as INFO lines (judged the same way, but not rows)
# SPAN: the span of the -fins points (the row is judged over it), {} for the swept band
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

# Every run of the form in one batch on the job pool (progress: runs done / total):
#   free-running (RF at DC) at every point: the current row and the ring's own frequency
#   one swept-injection run per point (ilfd::sweep_job, down through the band): both lock
#   edges, and the phase spacing and the current read where the input passes 2.0 GHz
#   the mismatch MC at 2.0 GHz on the schematic (tt_mm, fixed seeds, fixed-frequency runs)
# -fins: the tt lock row judged at those points as well, read from the same sweep.
set seeds [expr {$full ? 8 : ($only_tt ? 1 : 2)}]
set tfins [lmap f $fins_opt { expr {$f * 1e9} }]
proc points_of {kind} {
    global tt pvt full
    expr {$kind eq "rc" ? [concat $tt $pvt] : ($full ? $tt : {})}
}
# the longest runs first (the sweeps), so that the pool does not end on one of them
set sweeps {}; set others {}
foreach kind {rc sch} {
    if {![dict exists $duts $kind]} continue
    set dut [dict get $duts $kind]
    foreach c [points_of $kind] {
        set t [ilfd::tag $c]; lassign [list [dict get $c process] [dict get $c vdd] [dict get $c temp]] p vdd temp
        lappend sweeps [list $kind sweep $t] [ilfd::sweep_job ${kind}_sweep_$t $p $vdd $temp {*}[ilfd::sweep_range] $dut [concat $fin_ph $tfins]]
        if {!$only_tt} { lappend others [list $kind free $t] [ilfd::job ${kind}_free_$t $p $vdd $temp 2e9 0 $dut] }
    }
}
for {set s 1} {$s <= $seeds} {incr s} {
    lappend others [list sch mc $s] [ilfd::job mc_seed$s tt_mm 1.8 27 $fin_ph 0.5 [dict get $duts sch] mc 1 seed $s]
}
set batch [concat $sweeps $others]
puts stderr "lab2: [expr {[llength $batch]/2}] runs ([ilfd::sweep_text]; RC-extracted at [llength [points_of rc]] points)"
if {[catch {ilfd::run $batch -progress 1} res]} {
    foreach r $sim_rows { ivdl::rows::unmeasured $r $res }
    done
}
proc got {args} { dict get $::res $args }

set phase {}; set current {}
foreach {kind dut} $duts {
    # (short form: no schematic run but the MC)
    if {![llength [points_of $kind]]} continue
    set v [view $kind]
    set bands {}
    foreach c [points_of $kind] {
        set t [ilfd::tag $c]
        set sw [got $kind sweep $t]
        dict set bands $t [ilfd::swept_band [dict get $sw spans] $fin_ph]
        set at [dict get $sw at $fin_ph]
        dict lappend current [list $kind $t] [list [dict get $at idd_ma] [format "RF at %.2f GHz (swept)" [expr {$fin_ph/1e9}]]]
        if {[dict exists $res [list $kind free $t]]} {
            set r [got $kind free $t]
            dict lappend current [list $kind $t] [list [dict get $r idd_ma] [format "free-running %.0f MHz" [dict get $r fout_mhz]]]
        }
        # phase spacing at 2.0 GHz (tt and the extremes)
        if {$t in [lmap x $ph_pts {ilfd::tag $x}]} {
            if {[dict get $at lock]} {
                set ph [list [dict get $at phase_err_pct] "$t $v" [format "locked at %.3f GHz (swept)" [expr {[dict get $at fin]/1e9}]]]
            } else {
                set ph [list 100 "$t $v" [format "not locked at %.2f GHz (swept)" [expr {$fin_ph/1e9}]]]
            }
            if {$kind eq "rc"} { lappend phase $ph } else { lockrow sch ilfd_phase_error {*}$ph }
        }
    }
    # lock range at tt: the swept band
    set sw [got $kind sweep $ttag]
    lockrow $kind ilfd_lock_range [dict get $bands $ttag] "$ttag, $v, swept" \
        "[ilfd::sweep_text]; locked [ilfd::spans_text [dict get $sw spans]][ilfd::band_ends [dict get $bands $ttag]]"
    # -fins: the row judged over the span of the points checked (read from the sweep)
    if {[llength $tfins]} {
        lassign [ivdl::spec::limit ilfd_lock_range] blo bhi
        set span [ilfd::fins_span $tfins $blo $bhi]
        set checked {}
        foreach f $tfins { dict set checked [list $ttag $f] [dict get $sw at $f] }
        lockrow $kind ilfd_lock_range [ilfd::checked_band $checked $ttag $tfins] \
            "$ttag, $v, checked at [ghz $tfins] GHz" "[locked_list $checked $ttag $tfins] ([ilfd::sweep_text])" $span
    }
    # common band over the PVT points (the RC-extracted array's)
    if {$kind ne "rc"} continue
    if {![llength $pvt]} {
        ivdl::rows::unmeasured ilfd_common_band "PVT points not run (IVDL_CORNERS=typical)" $v
        continue
    }
    set per {}; set each {}
    foreach c $pvt {
        set b [dict get $bands [ilfd::tag $c]]
        lappend per [format "%s %.3f-%.3f" [ilfd::tag $c] {*}$b]
        lappend each $b
    }
    lassign [ilfd::common_band $each] lo hi
    puts "INFO  lab2 per-PVT locked bands ($v, swept): [join $per {; }]"
    lockrow $kind ilfd_common_band [list $lo $hi] "[llength $pvt] PVT points, $v, swept" \
        [expr {$full ? "every point of the brief" : "[join [lmap c $pvt {ilfd::tag $c}] {, }]: the extremes of speed"}]
}
if {$rc_spice eq ""} {
    foreach r {ilfd_lock_range ilfd_common_band} { ivdl::rows::unmeasured $r $rc_why "RC-extracted" }
    foreach c $ph_pts { lappend phase [list 100 "[ilfd::tag $c] RC-extracted" $rc_why] }
}
# mismatch MC (tt_mm, fixed seeds) on the schematic, at 2.0 GHz
set w {}
for {set s 1} {$s <= $seeds} {incr s} {
    set r [got sch mc $s]
    lappend w [expr {[ilfd::locked $r] ? [dict get $r phase_err_pct] : 100}]
}
set wmc [ilfd::worst_mc $w]
lappend phase [list $wmc "tt_mm MC $seeds seeds (setseed 1..$seeds), schematic" \
                   [format "worst run, fin %.2f GHz%s" [expr {$fin_ph/1e9}] [expr {$wmc >= 100 ? " (a sample not locked)" : ""}]]]
foreach p $phase { ivdl::rows::row ilfd_phase_error [lindex $p 0] [lindex $p 1] [lindex $p 2] }
# supply current: the worst run (free-running or locked) at each point; the free-running
# frequency is printed beside it
dict for {k v} $current {
    set w [ilfd::worst_current $v]
    set f [lsearch -inline -glob -index 1 $v "free-running*"]
    ivdl::rows::row ilfd_current [lindex $w 0] "[lindex $k 1] [view [lindex $k 0]]" "worst: [lindex $w 1][expr {$f ne "" ? "; [lindex $f 1]" : ""}]"
}
done

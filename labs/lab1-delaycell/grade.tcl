#!/usr/bin/env tclsh
# Lab 1 grader: the delay cell.
#   tclsh labs/lab1-delaycell/grade.tcl ?-save FILE? ?-work DIR? SUBMISSION_DIR
# The submission holds delaycell.spice (schematic, kit devices only:
# ivdl::grade::check_devices), sizes.tcl (the sizes the
# hand-sizing script wrote) and layout_delaycell.tcl (Magic Tcl that draws
# the leaf from IVDL_SIZES into IVDL_OUTDIR).  One row per accept criterion:
# DC gain and delay at three corners (and on the RC-extracted leaf at tt),
# mismatch MC offset, Magic DRC, KLayout DRC, LVS, and the two checks of the
# R+C extraction (rcx_net_c, rcx_terminals: lib/rcx.tcl) that must pass before
# any figure is simulated on the RC netlist.  Exit 1 on any FAIL.
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here benches delay_ring.tcl]

set cell delaycell
set pins {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}
set devices {M1 M2 M3 M4 M5 M6 M7 M8 MB1 MB2 MT1 MT2}
set files {delaycell.spice sizes.tcl layout_delaycell.tcl}
set a [ivdl::grade::args lab1 $argv]
set work [dict get $a work]
set sim_rows {cell_dc_gain cell_delay cell_offset}
set lay_rows {leaf_drc_magic leaf_drc_klayout leaf_lvs rcx_net_c rcx_terminals}

# Fail every row with one reason (nothing could be measured).
proc fail_all {rows reason} { foreach r $rows { ivdl::rows::unmeasured $r $reason } }
proc done {} {
    global a
    exit [ivdl::rows::finish "lab1 [file tail [dict get $a sub]]" [dict get $a save]]
}

lassign [ivdl::grade::copy_submission [dict get $a sub] $work] ok why
if {!$ok} { fail_all [concat $sim_rows $lay_rows] $why; done }
set sub [file join $work sub]
set missing [ivdl::grade::missing $sub $files]
set sch [file join $sub delaycell.spice]
set sch_ok [expr {"delaycell.spice" ni $missing}]
set sch_why "missing file delaycell.spice"
if {$sch_ok} { lassign [ivdl::grade::check_subckt $sch $cell $pins] sch_ok sch_why }
# kit devices only: an ideal element would pass the simulated rows unseen (LVS alone sees it)
if {$sch_ok} { lassign [ivdl::grade::check_devices [list $sch]] sch_ok sch_why }
set sizes_ok 0
set sizes_why "missing file sizes.tcl"
if {"sizes.tcl" ni $missing} {
    lassign [ivdl::grade::read_sizes [file join $sub sizes.tcl] $devices] sizes_ok sizes_why
}

# ---- layout: draw, Magic DRC, extraction, KLayout, LVS, the R+C netlist's check
set lay {}
# why the RC-extracted leaf is not simulated ("" once its netlist passed every check)
set rc_why "no layout"
# LVS's verdict: a layout that does not match the schematic is not this cell, and a figure
# simulated on its extraction would stand for nothing (its RC rows are not measured)
set lvs_match 0
if {"layout_delaycell.tcl" in $missing} {
    set rc_why "missing file layout_delaycell.tcl"
    fail_all $lay_rows $rc_why
} elseif {!$sizes_ok} {
    set rc_why $sizes_why
    fail_all $lay_rows $sizes_why
} else {
    puts stderr "lab1: drawing the leaf and running Magic checks"
    set lay [ivdl::eda::magic_flow [file join $sub layout_delaycell.tcl] \
                 [file join $sub sizes.tcl] $cell [file join $work magic]]
    set d [dict get $lay drc]
    if {$d eq ""} {
        ivdl::rows::unmeasured leaf_drc_magic [dict get $lay reason] layout
    } else {
        ivdl::rows::row leaf_drc_magic $d layout [join [lrange [dict get $lay drc_why] 0 2] "; "]
    }
    if {[dict get $lay gds] eq ""} {
        ivdl::rows::unmeasured leaf_drc_klayout "no GDS: [dict get $lay reason]" layout
    } else {
        puts stderr "lab1: KLayout full deck"
        lassign [ivdl::eda::klayout_drc [dict get $lay gds] $cell [file join $work klayout]] n kwhy
        if {$n eq ""} {
            ivdl::rows::unmeasured leaf_drc_klayout $kwhy layout
        } else {
            set cats [ivdl::eda::lyrdb_categories [file join $work klayout $cell.lyrdb]]
            ivdl::rows::row leaf_drc_klayout $n layout [join [lrange $cats 0 5]]
        }
    }
    if {[dict get $lay lvs_spice] eq ""} {
        ivdl::rows::unmeasured leaf_lvs "no extracted netlist: [dict get $lay reason]" "layout vs schematic"
    } elseif {"delaycell.spice" in $missing} {
        ivdl::rows::unmeasured leaf_lvs $sch_why "layout vs schematic"
    } else {
        # LVS judges the netlist even when the checks above refused it for the
        # benches: a pin order or name off is LVS's own finding (the layout's
        # ports against the .subckt line); a netlist LVS matches but the checks
        # refused still FAILs, with their reason
        set v [ivdl::eda::lvs [dict get $lay lvs_spice] $cell $sch $cell [file join $work lvs] $cell]
        set lvs_match [expr {[dict get $v verdict] eq "match"}]
        if {[dict get $v verdict] eq "match" && !$sch_ok} {
            ivdl::rows::unmeasured leaf_lvs "LVS matches, but $sch_why" "layout vs schematic"
        } else {
            ivdl::rows::row leaf_lvs [dict get $v verdict] "layout vs schematic" [join [dict get $v reasons] "; "]
        }
    }
    # the R+C netlist against the C-only netlist of the same flat extraction: each C
    # counted once, every device terminal behind its net's wiring R (issue 14); the
    # flat C-only extraction of magic_flow's step conly must agree with it net by net (issue 38)
    set rcx_cond "leaf, R+C vs C-only"
    set rc_spice [dict get $lay rc_spice]
    set rc_conly [dict get $lay rc_conly]
    if {$rc_spice eq ""} {
        set rc_why "no R+C netlist: [dict get $lay reason]"
        foreach row {rcx_net_c rcx_terminals} { ivdl::rows::unmeasured $row $rc_why $rcx_cond }
    } elseif {$rc_conly eq "" || ![file exists $rc_conly]} {
        set rc_why "the extraction wrote no C-only netlist [file tail $rc_conly] to check the R+C netlist against"
        foreach row {rcx_net_c rcx_terminals} { ivdl::rows::unmeasured $row $rc_why $rcx_cond }
    } elseif {[catch {ivdl::rcx::rows $rc_spice $rc_conly leaf [dict get $lay c_spice]} msg]} {
        set rc_why "R+C netlist not readable: $msg"
        foreach row {rcx_net_c rcx_terminals} { ivdl::rows::unmeasured $row $rc_why $rcx_cond }
    } elseif {[catch {ivdl::rcx::verify $rc_spice $rc_conly} msg]} {
        set rc_why $msg
    } else {
        lassign [ivdl::grade::check_subckt $rc_spice $cell $pins] rc_ok rc_why
        if {$rc_ok} { set rc_why "" }
    }
    if {$rc_why eq "" && !$lvs_match} { set rc_why "the layout does not match the schematic (leaf_lvs)" }
}

# ---- simulation: schematic at three corners, RC-extracted leaf at tt, MC
if {!$sch_ok} { fail_all $sim_rows $sch_why; done }
set benches [file join $here benches]
set jobs {}
set ring_jobs {}
set duts [list sch $sch]
if {$rc_why eq ""} { lappend duts rc [dict get $lay rc_spice] }
# short form: tt/ss/ff, the extracted leaf at tt; full form: five corners, both views
set corners [ivdl::corners [expr {[ivdl::form] eq "full" ? "five" : "three"}]]
proc simulated {kind c} { expr {$kind eq "sch" || [ivdl::form] eq "full" || [dict get $c process] eq "tt"} }
foreach c $corners {
    foreach {kind dut} $duts {
        if {![simulated $kind $c]} continue
        set s [dict create corner [dict get $c process] vdd [dict get $c vdd] temp [dict get $c temp] dut $dut]
        set tag [dict get $c name]_$kind
        lappend jobs [dict create name gain_$tag expect {gain a0 bistable idd} \
                          text [ivdl::spice::deck $benches/delaycell_dcgain.spice $s]]
        dict set ring_jobs $tag [delayring::job delay_$tag [dict get $c process] [dict get $c vdd] [dict get $c temp] $dut $kind]
        lappend jobs [dict get $ring_jobs $tag]
    }
}
set mc_seed 1
set mc_runs 30
lappend jobs [dict create name offset_mc expect {offset_mean_mv offset_sigma_mv offset_max_mv runs} \
                  text [ivdl::spice::deck $benches/delaycell_offset_mc.spice \
                            [dict create corner tt_mm vdd 1.8 temp 27 dut $sch seed $mc_seed runs $mc_runs]]]
puts stderr "lab1: [llength $jobs] ngspice jobs"
# hang guard, not a limit on the design: the longest job seen is the gain bench's S-curve on
# an RC-extracted leaf whose nwell floats (test_lab1's no_guard_ring: every point by gmin
# stepping), 74 s on one core; the reference's longest, the 30-run offset MC, 29 s in a slow
# hour.  A job past 10x the first is a hung ngspice
set r [ivdl::spice::run_jobs $jobs -area [file join $work spice] -timeout 750]

# The gain row's note: the supply current, which kind of cell the bench found (the sign of
# A(0) at the balanced point) and so what the figure is (delaycell_dcgain.spice): A(0), or
# 2 L / trip width with L the level a latched cell drives; a trip past L holds the ring
proc gain_note {m} {
    set n [format "idd %.1f uA; " [expr {1e6 * [dict get $m idd]}]]
    if {![dict get $m bistable]} { return "${n}monostable: A(0) at the balanced point" }
    append n [format "bistable (A(0) %.3g at balance): " [dict get $m a0]]
    foreach k {level_mv trip_up_mv trip_down_mv} {
        if {![dict exists $m $k]} { return "${n}no $k read" }
    }
    lassign [lmap k {level_mv trip_up_mv trip_down_mv} { dict get $m $k }] lev up dn
    set trips [format "trips %+.1f/%+.1f mV" $up $dn]
    if {$up >= $lev || $dn <= -$lev} {
        return [format "%s%s past a latched cell's level L %.0f mV: the latch holds, the ring stalls" $n $trips $lev]
    }
    return [format "%s2 L / trip width, L %.0f mV, %s" $n $lev $trips]
}
foreach c $corners {
    foreach kind {sch rc} {
        if {![simulated $kind $c]} continue
        set tag [dict get $c name]_$kind
        set cond "[dict get $c name][expr {$kind eq "rc" ? " RC-extracted" : ""}]"
        foreach {row job} {cell_dc_gain gain cell_delay delay} {
            if {![dict exists $duts $kind]} {
                # the RC netlist is missing or failed its check: no figure on it
                ivdl::rows::unmeasured $row "RC-extracted leaf not simulated: $rc_why" $cond
                continue
            }
            set j [dict get $r ${job}_$tag]
            if {![dict get $j ok]} {
                ivdl::rows::unmeasured $row [dict get $j error] $cond
            } elseif {$row eq "cell_dc_gain"} {
                set m [dict get $j results]
                ivdl::rows::row $row [dict get $m gain] $cond [gain_note $m]
            } elseif {[catch {delayring::figure [ilfd::judged [dict get $ring_jobs $tag] $j]} fig]} {
                ivdl::rows::unmeasured $row $fig $cond
            } else {
                ivdl::rows::row $row [lindex $fig 0] $cond [lindex $fig 1]
            }
        }
    }
}
set j [dict get $r offset_mc]
if {![dict get $j ok]} {
    ivdl::rows::unmeasured cell_offset [dict get $j error] "tt_mm 1.8V 27C"
} elseif {[dict get $j results runs] != $mc_runs} {
    ivdl::rows::unmeasured cell_offset "MC ran [dict get $j results runs] of $mc_runs runs" "tt_mm 1.8V 27C"
} else {
    set m [dict get $j results]
    ivdl::rows::row cell_offset [dict get $m offset_max_mv] "tt_mm 1.8V 27C seed $mc_seed" \
        [format "mean %.2f sigma %.2f mV, %d runs" [dict get $m offset_mean_mv] [dict get $m offset_sigma_mv] $mc_runs]
}
done

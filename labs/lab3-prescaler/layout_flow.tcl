#!/usr/bin/env tclsh
# layout_flow.tcl -- the prescaler layout and its sign-off.
#   tclsh labs/lab3-prescaler/layout_flow.tcl ?-work DIR? ?-netlist SPICE? ?-def DEF?
#         ?-fault TCL -fault_kind KIND? ?-save FILE? ?-bench none|short|full -bench_save FILE?
#         ?-bench_corners typical|three? ?-bench_mc {0 1 2}?
# Steps (everything under -work, default build/lab3/layout):
#   1. the sky130_fd_sc_hd cells of the netlist -> structural Verilog
#      (layout/logic_netlist.tcl); OpenROAD places and routes them
#      (layout/logic_pnr.tcl) -- skipped when -def gives a routed DEF
#   2. Magic: analog front end drawn from the netlist's sizes + the routed
#      logic, assembled (layout/assemble.tcl); lib/magic_checks.tcl writes the
#      GDS, counts drc(full), extracts for LVS and with R+C (extresist)
#   3. KLayout full deck on the GDS; netgen LVS of the extraction against the
#      reference netlist (reference/prescaler.spice + the kit's cell netlists)
# -netlist draws the layout from another netlist (a mis-sized device); LVS is
# always against the reference.  -fault plants a layout fault (tests only).
# Rows: prescaler_drc_klayout, prescaler_drc_magic, prescaler_lvs; the default
# run also rcx_net_c, rcx_terminals (lib/rcx.tcl: its R+C netlist against the
# C-only netlist of the same flat extraction).  Its RC netlist is copied to
# build/lab3/prescaler_rc.spice only when it passes them (ivdl::rcx::verify), and
# only then does the extracted bench run.
# -bench short|full: then the grader's ratio/glitch/current/margin bench runs on
# the extracted netlist (supply mesh merged into the pins, layout/rc_lump_supply.tcl):
# short = tt only, short form; full = tt + the two extremes (ss/1.62 V/125 C,
# ff/1.98 V/-40 C), full form.  Its rows say "extracted RC" in their conditions.
# -bench_mc: only these MC points (the test suite's short extracted bench: MC=1).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here layout logic_netlist.tcl]
source [file join $here layout rc_lump_supply.tcl]

set ref [file join $here reference prescaler.spice]
set opt [dict create -work [ivdl::build lab3 layout] -netlist $ref -def "" -fault "" -fault_kind "" -save "" \
             -bench none -bench_save "" -bench_corners "" -bench_mc ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "usage: layout_flow.tcl ?-work DIR? ?-netlist SPICE? ?-def DEF? ?-fault TCL -fault_kind KIND? ?-save FILE? ?-bench none|short|full? ?-bench_save FILE? ?-bench_corners typical|three? ?-bench_mc LIST?"
        exit 2
    }
    dict set opt $k $v
}
set work [file normalize [dict get $opt -work]]
set netlist [file normalize [dict get $opt -netlist]]
if {![file isfile $netlist]} { puts stderr "layout_flow: no netlist $netlist"; exit 2 }
file mkdir $work
set rows {prescaler_drc_klayout prescaler_drc_magic prescaler_lvs}
# the default run (reference netlist, no fault) also checks its R+C extraction
set want_rc [expr {[dict get $opt -fault] eq "" && $netlist eq $ref}]
if {$want_rc} { lappend rows rcx_net_c rcx_terminals }
set bench_failed 0
proc finish {} {
    global opt
    set code [ivdl::rows::finish "lab3 layout [file tail [dict get $opt -work]]" [dict get $opt -save]]
    # the extracted bench's rows are the grader's; any FAIL there fails the flow too
    if {$::bench_failed} { puts "lab3 layout: the bench on the extracted netlist has FAIL rows"; set code 1 }
    exit $code
}
proc timed {name script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} res o]
    puts [format "TIME  %-14s %7.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return -options $o $res
}

# ---- 1. routed slow logic
set def [dict get $opt -def]
if {$def eq ""} {
    set d [file join $work pnr]
    file delete -force $d; file mkdir $d
    if {[catch {
        set v [file join $d prescaler_logic.v]
        set info [lab3::logic_verilog $netlist $v]
        puts "INFO  slow logic: [dict get $info cells] sky130_fd_sc_hd cells"
        set ::env(IVDL_LOGIC_V) $v
        set ::env(IVDL_OUTDIR) $d
        if {![info exists ::env(OMP_WAIT_POLICY)]} { set ::env(OMP_WAIT_POLICY) PASSIVE }
        timed pnr {
            lassign [ivdl::eda::_exec $d [file join $d openroad.log] 1200 \
                         [list openroad -threads [ivdl::njobs] -no_init -exit [file join $here layout logic_pnr.tcl]]] code text
        }
        unset ::env(IVDL_LOGIC_V) ::env(IVDL_OUTDIR)
        set def [file join $d prescaler_logic.def]
        if {$code != 0 || ![regexp {PNR_DONE} $text] || ![file exists $def]} {
            error "OpenROAD failed (exit $code): [string range [string trim $text] end-400 end]"
        }
        set fh [open [file join $d route_drc.rpt] r]; set rd [read $fh]; close $fh
        if {[string trim $rd] ne ""} { error "detailed route left violations (see [file join $d route_drc.rpt])" }
    } err]} {
        foreach r $rows { ivdl::rows::unmeasured $r $err }
        finish
    }
}
set def [file normalize $def]

# ---- 2. Magic: assemble, GDS, DRC, extraction
set ::env(IVDL_LOGIC_DEF) $def
set ::env(IVDL_NETLIST) $netlist
set fault [dict get $opt -fault]
# a planted fault or another netlist only needs DRC and LVS: no RC extraction
set ::env(IVDL_NO_RC) [expr {$fault ne "" || $netlist ne $ref}]
timed magic {
    set m [ivdl::eda::magic_flow [file join $here layout assemble.tcl] "" prescaler [file join $work magic] \
               [expr {$fault eq "" ? "" : [file normalize $fault]}] [dict get $opt -fault_kind]]
}
unset ::env(IVDL_LOGIC_DEF) ::env(IVDL_NETLIST) ::env(IVDL_NO_RC)
if {![dict get $m ok]} {
    foreach r $rows { ivdl::rows::unmeasured $r [dict get $m reason] }
    finish
}
lassign [dict get $m bbox] bw bh ba
puts [format "INFO  layout %.1f x %.1f um = %.0f um2" $bw $bh $ba]

# ---- 3. sign-off
timed klayout {
    lassign [ivdl::eda::klayout_drc [dict get $m gds] prescaler [file join $work klayout]] n why
}
if {$n eq ""} {
    ivdl::rows::unmeasured prescaler_drc_klayout $why layout
} else {
    set cats [expr {$n > 0 ? [ivdl::eda::lyrdb_categories [file join $work klayout prescaler.lyrdb]] : ""}]
    ivdl::rows::row prescaler_drc_klayout $n "layout, feol/beol/offgrid/floating_met" $cats
}
set n [dict get $m drc]
if {$n eq ""} {
    ivdl::rows::unmeasured prescaler_drc_magic "Magic printed no DRC count" layout
} else {
    ivdl::rows::row prescaler_drc_magic $n "layout, drc(full)" [join [lrange [dict get $m drc_why] 0 3] "; "]
}
# schematic: the reference .subckt with the kit's cell netlists
set lv [file join $work lvs]
file mkdir $lv
set sch [file join $lv prescaler_sch.spice]
set fh [open $sch w]
puts $fh "* LVS source: reference prescaler + sky130_fd_sc_hd cells (by reference)"
puts $fh ".include [ivdl::pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
puts $fh ".include $ref"
close $fh
# a layout LVS does not match is not the prescaler: no figure is simulated on its extraction
set lvs_match 0
if {[dict get $m lvs_spice] eq ""} {
    ivdl::rows::unmeasured prescaler_lvs "Magic wrote no LVS netlist" "layout vs reference"
} else {
    timed lvs {
        set v [ivdl::eda::lvs [dict get $m lvs_spice] prescaler $sch prescaler $lv {prescaler}]
    }
    set fh [open [dict get $v report] r]; set rep [read $fh]; close $fh
    set dev ""
    regexp {Number of devices: (\d+)} $rep -> dev
    ivdl::rows::row prescaler_lvs [dict get $v verdict] "layout vs reference/prescaler.spice" \
        [expr {[dict get $v verdict] eq "match" ? "$dev devices, pins and sizes" : [join [dict get $v reasons] "; "]}]
    set lvs_match [expr {[dict get $v verdict] eq "match"}]
}
# the R+C netlist against the C-only netlist of the same flat extraction (rows
# rcx_net_c, rcx_terminals; the flat C-only extraction of magic_flow's step conly is held to
# it too); one that fails them is neither copied nor benched
set rc_ok 0
if {$want_rc} {
    set rcd [ivdl::rcx::rows [dict get $m rc_spice] [dict get $m rc_conly] prescaler [dict get $m c_spice]]
    if {[dict get $m rc_seconds] ne ""} { puts "INFO  RC extraction (flat, extresist): [dict get $m rc_seconds] s" }
    set rcdest [file join [ivdl::build lab3] prescaler_rc.spice]
    if {!$lvs_match} {
        set err "the layout does not match the schematic (prescaler_lvs)"
    } elseif {[dict size $rcd] && [catch {ivdl::rcx::verify [dict get $m rc_spice] [dict get $m rc_conly]} err] == 0} {
        set rc_ok 1
    } elseif {![dict size $rcd]} {
        set err "no R+C netlist"
    }
    if {!$rc_ok} {
        # a copy from an earlier run would pass for this layout's
        file delete -force $rcdest
        puts "INFO  RC netlist not copied, no extracted bench: $err"
        if {[dict get $opt -bench] in {short full}} { set bench_failed 1 }
    }
}
if {$rc_ok} {
    file copy -force [dict get $m rc_spice] $rcdest
    puts "INFO  RC netlist: $rcdest"
    set bench [dict get $opt -bench]
    if {$bench in {short full}} {
        set sub [file join $work rc_sub]
        file mkdir $sub
        set n [lab3::rc_lump_supply [dict get $m rc_spice] [file join $sub prescaler.spice]]
        puts "INFO  extracted bench ($bench form): $n of [dict get $rcd resistors] resistors (the supply mesh) merged into VDD/VSS"
        set ::env(IVDL_VIEW) "extracted RC"
        set ::env(IVDL_FORM) $bench
        set bc [dict get $opt -bench_corners]
        if {$bc eq ""} { set bc [expr {$bench eq "short" ? "typical" : "three"}] }
        set ::env(IVDL_CORNERS) $bc
        set cmd [list tclsh [file join $here grade.tcl] -extracted -work [file join $work rc_grade]]
        if {[dict get $opt -bench_save] ne ""} { lappend cmd -save [dict get $opt -bench_save] }
        if {[dict get $opt -bench_mc] ne ""} { lappend cmd -mc [dict get $opt -bench_mc] }
        timed rc_bench { set bench_failed [catch {exec {*}$cmd $sub 2>@1} out] }
        unset ::env(IVDL_VIEW) ::env(IVDL_CORNERS)
        puts $out
        if {$bench_failed} { set ::bench_failed 1 }
    }
}
finish

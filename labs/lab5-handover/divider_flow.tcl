#!/usr/bin/env tclsh
# divider_flow.tcl -- the whole divider's layout (cell `divider`) and its sign-off.
#   tclsh labs/lab5-handover/divider_flow.tcl ?-work DIR? ?-rc 1|0? ?-fault TCL -fault_kind KIND? ?-save FILE?
# Steps (everything under -work, default build/lab5/divider):
#   1. the block layouts, each signed off by its own flow: the ILFD (Lab 2
#      layout/flow.tcl) and the prescaler (Lab 3 layout_flow.tcl) through
#      lab5::layout_of (run, or reused while their sources are unchanged); the
#      counters' routed GDS of the Lab 4 OpenROAD flow, reused from a run the
#      tests or the grader left when its copied sources equal
#      labs/lab4-divider/reference/{counters.v,config.mk,counters.sdc}, else
#      routed here (counters_flow.tcl -steps pnr), and its power-aware netlist
#   2. Magic: divider_layout.tcl places the three blocks and draws the wiring;
#      lib/magic_checks.tcl writes the GDS, counts drc(full) and extracts a
#      hierarchical LVS netlist (own cells stay subcircuits)
#   3. KLayout full deck (feol/beol/offgrid/floating_met) on the GDS; netgen
#      LVS against labs/lab4-divider/reference/divider.spice with the blocks'
#      schematics (ILFD, bias, leaf, prescaler), the counters' routed netlist
#      and the kit's cell netlists; own cells may not be flattened
#   4. RC extraction of the whole divider (magic_flow's step "rc": flattened with
#      the top's labels only, extresist on every net, supplies included, each C
#      counted once) against the C-only netlist of the same flat extraction
#      (lib/rcx.tcl); -rc 0 skips it (the tests' planted DRC/LVS faults)
# Rows: divider_drc_magic, divider_drc_klayout, divider_lvs, rcx_net_c,
# rcx_terminals.  INFO lines: area, device count, the drawn length of each phase
# net; with -rc 1 the phase nets' wiring C and R/C counts of the RC netlist.
# -fault plants a layout fault (tests only; lib/plant_magic.tcl style planter
# sourced in magic_checks).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl
source [file join $here handover.tcl]

set opt [dict create -work [ivdl::build lab5 divider] -rc 1 -fault "" -fault_kind "" -save ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} {
        puts stderr "usage: divider_flow.tcl ?-work DIR? ?-rc 1|0? ?-fault TCL -fault_kind KIND? ?-save FILE?"
        exit 2
    }
    dict set opt $k $v
}
if {[dict get $opt -rc] ni {0 1}} { puts stderr "-rc: 1 or 0"; exit 2 }
set dorc [dict get $opt -rc]
set work [file normalize [dict get $opt -work]]
file mkdir $work
set rows {divider_drc_magic divider_drc_klayout divider_lvs}
if {$dorc} { lappend rows rcx_net_c rcx_terminals }
proc finish {} {
    exit [ivdl::rows::finish "lab5 divider layout [file tail $::work]" [dict get $::opt -save]]
}
proc fail_all {why} {
    foreach r $::rows { ivdl::rows::unmeasured $r $why }
    finish
}
proc timed {name script} {
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} res o]
    puts [format "TIME  %-14s %7.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return -options $o $res
}
proc slurp {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# devices of a (hierarchical) SPICE netlist under CELL, flattened: dict model -> count
proc flat_devices {file cell} {
    set t [slurp $file]
    regsub -all {\n\+} $t " " t
    set body {}; set cur ""
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> c]} { set cur $c; dict set body $c {}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^[xm]} $line]} {
            set w [lmap x $line { if {[string first = $x] >= 0} continue; set x }]
            dict lappend body $cur [lindex $w end]
        }
    }
    set memo {}
    proc _fd {c} {
        upvar body body memo memo
        if {[dict exists $memo $c]} { return [dict get $memo $c] }
        set n {}
        foreach m [dict get $body $c] {
            if {[dict exists $body $m]} {
                dict for {k v} [_fd $m] { dict incr n $k $v }
            } else { dict incr n $m }
        }
        dict set memo $c $n
        return $n
    }
    return [_fd $cell]
}

# ---- 1. blocks
set mags {}
foreach b {ilfd prescaler} {
    timed $b { set lay [lab5::layout_of $b] }
    if {$lay eq ""} { fail_all [lab5::missing_layout $b] }
    dict set mags $b $lay
    puts "INFO  $b layout: $lay"
}
# the counters: a routed run of the reference sources, or a run of our own
set ref4 [file join $here .. lab4-divider reference]
proc pnr_matches {gds} {
    # .../pnr/orfs/results/sky130hd/lab4_counters/base/6_final.gds -> .../pnr/src
    set pnr [file dirname [file dirname [file dirname [file dirname [file dirname [file dirname $gds]]]]]]
    foreach {f g} {counters.v counters.v config.mk config.mk counters.sdc counters.sdc} {
        set a [file join $pnr src $f]
        if {![file isfile $a] || [slurp $a] ne [slurp [file join $::ref4 $g]]} { return "" }
    }
    return $pnr
}
set cgds ""
foreach rel [dict get [lab5::blocks] divider_counters layouts] {
    set g [file join [ivdl::top] $rel]
    if {[file isfile $g] && [set pnr [pnr_matches $g]] ne ""} { set cgds $g; break }
}
if {$cgds eq ""} {
    set cw [file join $work counters]
    timed counters_pnr {
        catch {exec tclsh [file join $here .. lab4-divider counters_flow.tcl] -steps pnr -work $cw 2>@1} out
    }
    set g [file join $cw pnr orfs results sky130hd lab4_counters base 6_final.gds]
    if {![file isfile $g]} { fail_all "counters P&R wrote no GDS: [string range $out end-300 end]" }
    set cgds $g
    set pnr [file join $cw pnr]
    puts "INFO  counters routed here: $cgds"
} else {
    puts "INFO  counters: reused $cgds (its sources equal the reference)"
}
# power-aware netlist of that routed counters (the one counters_flow's LVS wrote, or written now)
set lvd [file join $work lvs]
file mkdir $lvd
set pwr [file join $pnr lvs divider_counters_pwr.v]
if {![file isfile $pwr] || [file mtime $pwr] < [file mtime $cgds]} {
    set pwr [file join $lvd divider_counters_pwr.v]
    set odb [file join [file dirname $cgds] 6_final.odb]
    set fh [open [file join $lvd write_pwr.tcl] w]
    puts $fh "read_db $odb\nwrite_verilog -include_pwr_gnd $pwr\nexit"
    close $fh
    lassign [ivdl::eda::_exec $lvd [file join $lvd openroad.log] 300 [list openroad -no_init -exit [file join $lvd write_pwr.tcl]]] code text
    if {![file isfile $pwr]} { fail_all "openroad wrote no power-aware counters netlist (exit $code)" }
}

# ---- 2. Magic: assemble, GDS, DRC, hierarchical LVS extraction
set fault [dict get $opt -fault]
set menv [dict create IVDL_BLOCK_DIRS [list [file dirname [dict get $mags ilfd]] [file dirname [dict get $mags prescaler]]] \
             IVDL_COUNTERS_GDS $cgds]
timed magic {
    set m [ivdl::eda::magic_flow [file join $here divider_layout.tcl] "" divider [file join $work magic] \
               [expr {$fault eq "" ? "" : [file normalize $fault]}] [dict get $opt -fault_kind] \
               [dict create hier 1 rc $dorc env $menv]]
}
set llog [file join $work magic layout magic.log]
if {[file exists $llog]} {
    set lt [slurp $llog]
    foreach l [regexp -all -inline -line {^(?:PHASE|RF)_LEN .*$} $lt] { puts "INFO  $l" }
    if {[regexp -line {^LAYOUT_ERROR (.*)$} $lt -> e]} { fail_all $e }
}
if {![dict get $m ok]} { fail_all [dict get $m reason] }
lassign [dict get $m bbox] bw bh ba
puts [format "INFO  divider layout %.2f x %.2f um = %.0f um2 (%.4f mm2)" $bw $bh $ba [expr {$ba * 1e-6}]]
if {[dict get $m lvs_spice] ne "" && ![catch {flat_devices [dict get $m lvs_spice] divider} fd]} {
    set tot 0; dict for {k v} $fd { incr tot $v }
    puts "INFO  extracted divider: $tot devices, flattened, parallel fingers counted apart ([join [lmap {k v} $fd {string cat "$v " [string map {sky130_fd_pr__ ""} $k]}] {, }])"
}

# wiring C of the eight phase nets (named p0..p7 in the top): C-only netlists of
# each cell flattened first (lib/magic_conly.tcl, as magic_flow's step conly writes the
# whole divider's when the RC extraction runs), every C touching the net;
# effective C weighs a coupling between two phases k*45 deg apart by
# 1 - cos(k*45 deg), as the Lab 2 flow does.  The same cells alone give the ILFD
# (taps o1p..o4n = p0..p7) and the prescaler (P_k = p_k, N_k = p_(k+4)): what the
# Lab 2 lock bench already models (its RC-extracted array + `phaseload`, whose
# wiring share is the extracted prescaler's input); whole - ILFD - prescaler is
# what the top wiring adds.
# -rc 0 (the planted DRC/LVS faults) measures none: without the RC extraction there
# is no C-only netlist of the flat extraction to hold these to (row rcx_net_c).
if {!$dorc} {
    puts "INFO  phase wiring C: not measured (-rc 0)"
} else {
    set chk [file join $work magic check]
    set cnet [file join $chk cnet]
    file mkdir $cnet
    set fh [open [file join $cnet c_netlist.tcl] w]
    puts $fh "source [file join [ivdl::top] lib magic_conly.tcl]"
    puts $fh "cd $chk"
    set cfiles {}
    foreach c {divider ilfd prescaler} {
        set f [file join $cnet ${c}_c.spice]
        if {$c eq "divider" && [dict get $m c_spice] ne ""} {
            set f [dict get $m c_spice]
        } else {
            puts $fh "ivdl_flat_conly $c [file join $cnet ext_$c] $f"
        }
        lappend cfiles $f
    }
    puts $fh "puts C_DONE\nquit -noprompt"
    close $fh
    lassign [ivdl::eda::magic $cnet [file join $cnet c_netlist.tcl]] code text
    if {[regexp {C_DONE} $text] && [llength [lmap f $cfiles {if {[file isfile $f]} {set f} else continue}]] == 3} {
        set maps {}
        foreach k {0 1 2 3 4 5 6 7} n {o1p o2p o3p o4p o1n o2n o3n o4n} {
            dict set maps divider p$k $k; dict set maps ilfd $n $k
            dict set maps prescaler P$k $k; dict set maps prescaler N$k [expr {($k + 4) % 8}]
        }
        foreach c {divider ilfd prescaler} f $cfiles { lassign [ivdl::spice::phase_c $f [dict get $maps $c]] T($c) E($c) }
        set ks {0 1 2 3 4 5 6 7}
        puts "INFO  phase wiring C of the whole divider (flat C-only, fF, total / effective): [join [lmap k $ks {format {p%d %.1f/%.1f} $k [dict get $T(divider) $k] [dict get $E(divider) $k]}] {, }]"
        set e [lmap k $ks {dict get $E(divider) $k}]
        puts [format "INFO  phase effective C spread: max/min %.3f" [expr {[tcl::mathfunc::max {*}$e] / max(1e-9, [tcl::mathfunc::min {*}$e])}]]
        puts "INFO  phase effective C of the blocks alone (fF, ILFD tap / prescaler P_k + N_(k+4)): [join [lmap k $ks {format {p%d %.1f/%.1f} $k [dict get $E(ilfd) $k] [dict get $E(prescaler) $k]}] {, }]"
        set add [lmap k $ks {expr {[dict get $E(divider) $k] - [dict get $E(ilfd) $k] - [dict get $E(prescaler) $k]}}]
        puts [format "INFO  phase C the top wiring adds (whole - ILFD alone - prescaler alone, effective fF): %s; max %.1f" \
                  [join [lmap k $ks a $add {format {p%d %.1f} $k $a}] {, }] [tcl::mathfunc::max {*}$add]]
    } else {
        puts "INFO  phase wiring C: no C netlist (see [file join $cnet magic.log])"
    }
}

# ---- 3. sign-off
set n [dict get $m drc]
if {$n eq ""} {
    ivdl::rows::unmeasured divider_drc_magic "Magic printed no DRC count" layout
} else {
    ivdl::rows::row divider_drc_magic $n "whole divider layout, drc(full)" [join [lrange [dict get $m drc_why] 0 3] "; "]
}
timed klayout {
    lassign [ivdl::eda::klayout_drc [dict get $m gds] divider [file join $work klayout]] n why
}
if {$n eq ""} {
    ivdl::rows::unmeasured divider_drc_klayout $why layout
} else {
    set cats [expr {$n > 0 ? [ivdl::eda::lyrdb_categories [file join $work klayout divider.lyrdb]] : ""}]
    ivdl::rows::row divider_drc_klayout $n "whole divider layout, feol/beol/offgrid/floating_met" [lrange $cats 0 7]
}
# schematic: divider.spice over the blocks' schematics, the routed counters and the kit's cells
set sch [file join $lvd divider_sch.spice]
set cnt [file join $lvd divider_counters_sch.spice]
lab4::vlog2spice $pwr $cnt -power {} -include 0 -ports $lab4::counters_pins
set fh [open $sch w]
puts $fh "* LVS source of the divider (divider_flow.tcl): kit cells, Lab 1 leaf, Lab 2 bias + array,"
puts $fh "* Lab 3 prescaler, routed Lab 4 counters, the divider top"
puts $fh ".include [lab4::kit_cells_spice]"
set top [ivdl::top]
foreach f [list labs/lab1-delaycell/reference/delaycell.spice labs/lab2-ilfd/reference/ilfd_bias.spice \
                labs/lab2-ilfd/reference/ilfd.spice labs/lab3-prescaler/reference/prescaler.spice \
                $cnt labs/lab4-divider/reference/divider.spice] {
    set t [slurp [file join $top $f]]
    puts $fh "* ---- [file tail $f]"
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.(include|lib|end|option|param|temp)\M} $line] && ![regexp -nocase {^\s*\.ends} $line]} continue
        puts $fh $line
    }
}
close $fh
set own {divider ilfd delaycell ilfd_bias prescaler divider_counters}
if {[dict get $m lvs_spice] eq ""} {
    ivdl::rows::unmeasured divider_lvs "Magic wrote no LVS netlist" "layout vs divider.spice"
} else {
    timed lvs {
        set v [ivdl::eda::lvs [dict get $m lvs_spice] divider $sch divider $lvd $own]
    }
    set rep [slurp [dict get $v report]]
    # device count of the top-level comparison (flattened: the last "Number of devices")
    set devs [regexp -all -inline {Number of devices:\s*(\d+)} $rep]
    set dev [lindex $devs end]
    # the cells netgen compared as cells: every own cell must be among them
    set matched {}
    foreach c $own {
        if {[regexp "Subcircuit summary:\[^\n\]*\n(?:\[^\n\]*\n){0,3}?\[^\n\]*Circuit 1: $c \\M" $rep] ||
            [regexp "Circuit 1: $c\\s+\\|Circuit 2: $c\\M" $rep]} { lappend matched $c }
    }
    # what netgen flattened (cells of one side only): own cells would be a FAIL above
    set fl [lsort -unique [lmap {- c} [regexp -all -inline {Flattening unmatched subcell (\S+)} $rep] {set c}]]
    set wr [lsearch -all -inline -regexp $fl {^sky130_fd_pr__.*_[0-9A-Z]{6}$}]
    set other [lmap c $fl { if {$c in $wr} continue; set c }]
    puts "INFO  netgen flattened (unmatched, one side only): [join $other {, }] and [llength $wr] kit device wrappers (gencell)"
    ivdl::rows::row divider_lvs [dict get $v verdict] "layout vs labs/lab4-divider/reference/divider.spice (hierarchical)" \
        [expr {[dict get $v verdict] eq "match" ? "top $dev devices, pins and sizes; cells compared: [join $matched {, }]" : [join [dict get $v reasons] "; "]}]
}

# ---- 4. RC extraction: the R+C netlist against the C-only netlist of the same
# flat extraction (magic_flow ran it after the checks, its own Magic process), and
# the C-only netlist the phase C figures above were read from against it too
if {$dorc} {
    set rcs [dict get $m rc_spice]
    if {$rcs eq ""} {
        foreach r {rcx_net_c rcx_terminals} { ivdl::rows::unmeasured $r [dict get $m reason] "whole divider, R+C vs C-only" }
    } else {
        set nc {}
        foreach f [list $rcs [dict get $m rc_conly]] { lappend nc [regexp -all -line {^C} [slurp $f]] }
        timed rcx_compare { set d [ivdl::rcx::rows $rcs [dict get $m rc_conly] "whole divider" [dict get $m c_spice]] }
        if {[dict size $d]} {
            puts [format "INFO  RC netlist of the whole divider: %d R, %d C (C-only: %d C), %d devices; extraction %s s (%s)" \
                      [dict get $d resistors] {*}$nc [lindex [dict get $d devices] 0] [dict get $m rc_seconds] $rcs]
        }
    }
}
finish

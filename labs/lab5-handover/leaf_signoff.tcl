#!/usr/bin/env tclsh
# The Lab 1 leaf's layout sign-off, for the hand-over (lab5::signoff_layout):
# the Lab 1 reference script draws the leaf from the reference sizes, then the
# same checks as the Lab 1 grader's layout rows (lib/eda.tcl: Magic drc(full),
# extraction, KLayout full deck, netgen LVS with sizes against the reference
# netlist).  Lab 1 has no layout flow of its own outside its grader, and its
# grader runs the benches too: this is its layout half, nothing else.
#   tclsh labs/lab5-handover/leaf_signoff.tcl -work DIR
# Rows: leaf_drc_magic leaf_drc_klayout leaf_lvs; exit 1 on a FAIL.
# The layout: DIR/magic/layout/delaycell.mag (LVS netlist in DIR/magic/check/).
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. .. lib]
package require ivdl

set work [file join [ivdl::build lab5] leaf]
foreach {k v} $argv {
    if {$k ne "-work"} { puts stderr "usage: tclsh leaf_signoff.tcl ?-work DIR?"; exit 2 }
    set work [file normalize $v]
}
set ref [file join $here .. lab1-delaycell reference]
set cell delaycell
file mkdir $work
set lay [ivdl::eda::magic_flow [file join $ref layout_delaycell.tcl] [file join $ref sizes.tcl] \
             $cell [file join $work magic] "" "" {rc 0}]
if {[dict get $lay drc] eq ""} {
    ivdl::rows::unmeasured leaf_drc_magic [dict get $lay reason] layout
} else {
    ivdl::rows::row leaf_drc_magic [dict get $lay drc] layout [join [lrange [dict get $lay drc_why] 0 2] "; "]
}
if {[dict get $lay gds] eq ""} {
    ivdl::rows::unmeasured leaf_drc_klayout "no GDS: [dict get $lay reason]" layout
} else {
    lassign [ivdl::eda::klayout_drc [dict get $lay gds] $cell [file join $work klayout]] n kwhy
    if {$n eq ""} { ivdl::rows::unmeasured leaf_drc_klayout $kwhy layout } \
    else { ivdl::rows::row leaf_drc_klayout $n layout [join [lrange [ivdl::eda::lyrdb_categories [file join $work klayout $cell.lyrdb]] 0 5]] }
}
if {[dict get $lay lvs_spice] eq ""} {
    ivdl::rows::unmeasured leaf_lvs "no extracted netlist: [dict get $lay reason]" "layout vs schematic"
} else {
    set v [ivdl::eda::lvs [dict get $lay lvs_spice] $cell [file join $ref delaycell.spice] $cell [file join $work lvs] $cell]
    ivdl::rows::row leaf_lvs [dict get $v verdict] "layout vs schematic" [join [dict get $v reasons] "; "]
}
exit [ivdl::rows::finish "lab5 leaf sign-off"]

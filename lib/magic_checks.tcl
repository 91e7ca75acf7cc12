# checks_leaf.tcl -- Magic batch checks on a generated leaf cell.
#
#   IVDL_MAGDIR=/abs/dir-with-mag IVDL_CELL=delaycell IVDL_OUTDIR=/abs/out \
#   [IVDL_FAULT=/abs/plant_fault.tcl IVDL_FAULT_KIND=spacing] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         lib/magic_checks.tcl
#
# Steps (all outputs in IVDL_OUTDIR, the .mag directory is only read):
#   1. load the cell; if IVDL_FAULT is set, source it (it edits the loaded cell, saved)
#   2. LVS extraction -> CELL_lvs.spice
#   3. write CELL.gds (for the KLayout deck)
#   4. Magic full DRC: prints "DRC_COUNT n" and one "DRC_WHY <rule> <n>" per rule
# With IVDL_CHECK_STEP=rc (a second run, IVDL_MAGDIR = the first run's IVDL_OUTDIR):
#   RC extraction of the flattened cell (R+C, extresist, each C once) -> CELL_rc.spice,
#   and the C-only netlist of the same extraction -> CELL_rc_conly.spice, "CHECK_RC_DONE"
# With IVDL_CHECK_STEP=conly (a third run, on the same cells): the C-only netlist of
#   the flattened cell per-net C figures are read from -> CELL_c.spice, "CHECK_CONLY_DONE"
# Printed marker lines are what lib/eda.tcl and the graders parse.
# Options (environment): IVDL_EXT_HIER=1 writes the LVS netlist hierarchically
# (own subcells stay subcircuits, for LVS of an array against its hierarchical
# schematic); IVDL_NO_DRC=1 skips Magic DRC
# (fault cases that test other rows).
set ivdl_lib [file dirname [file normalize [info script]]]
proc ivdl_opt {name} { expr {[info exists ::env($name)] && $::env($name) eq "1"} }

set magdir [file normalize $::env(IVDL_MAGDIR)]
set cell   $::env(IVDL_CELL)
set outdir [file normalize $::env(IVDL_OUTDIR)]
file mkdir $outdir
# work on copies so that extraction files and edits never touch the inputs
foreach f [glob -directory $magdir *.mag] { file copy -force $f $outdir }
cd $outdir
load $cell
units internal
snap internal
select clear
# a .mag that does not load leaves an empty new cell: checks on it would
# pass (0 DRC errors); say so and stop
select top cell
set bb [box values]
select clear
if {[lindex $bb 2] - [lindex $bb 0] <= 1 || [lindex $bb 3] - [lindex $bb 1] <= 1} {
    puts "CHECK_ERROR $cell.mag did not load in Magic or holds no layout (is it a Magic .mag file?)"
    quit -noprompt
}

# ---- step "rc" (a fresh Magic on the cells the checks step saved): RC extraction only.
# It runs in its own process: after `gds write` or drc(full) Magic 8.3 extracts no device
# from a poly resistor (res_high_po), and an extresist crash must not cost the DRC rows.
# The cell is flattened first: extresist builds R networks only from the geometry of
# the cell it extracts, so on a hierarchy every device sat on a net's own node with the
# R network hanging off it as dead-end stubs.  Then each capacitance is counted once
# (ivdl::rcx::count_once, lib/rcx.tcl) and the C-only netlist of the same flat
# extraction is written beside the R+C one, for the per-net comparison.
if {[info exists ::env(IVDL_CHECK_STEP)] && $::env(IVDL_CHECK_STEP) eq "rc"} {
set t0 [exec date +%s%N]
source [file join $ivdl_lib rcx.tcl]
# -dotoplabels: the subcells' labels would name nets by aliases (XC1.OUTP) that
# extresist then uses for sub-nodes of another net
flatten -dotoplabels ${cell}_rcflat
load ${cell}_rcflat
cellname delete $cell
cellname rename ${cell}_rcflat $cell
select top cell
set ext [file join $outdir ext_rc]
file mkdir $ext
extract path $ext
extract do resistance
extract all
ext2sim labels on
ext2sim -p $ext
extresist tolerance 10
extresist all
puts "CHECK_RC_COUNT_ONCE [ivdl::rcx::count_once [file join $ext $cell.ext] [file join $ext $cell.res.ext]]"
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p $ext -o [file join $outdir ${cell}_rc.spice]
ext2spice extresist off
ext2spice -p $ext -o [file join $outdir ${cell}_rc_conly.spice]
puts [format "CHECK_RC_SECONDS %.1f" [expr {([exec date +%s%N] - $t0) / 1e9}]]
puts "CHECK_RC_DONE"
quit -noprompt
}

# ---- step "conly" (a fresh Magic on the cells the checks step saved): the C-only
# netlist per-net C figures are read from, of the cell flattened first
# (lib/magic_conly.tcl says why).  Its own process: extraction with resistance on can
# crash on a faulty layout (two ports shorted), which must cost neither the DRC rows
# nor the RC extraction.
if {[info exists ::env(IVDL_CHECK_STEP)] && $::env(IVDL_CHECK_STEP) eq "conly"} {
    source [file join $ivdl_lib magic_conly.tcl]
    ivdl_flat_conly $cell [file join $outdir ext_c] [file join $outdir ${cell}_c.spice]
    puts "CHECK_CONLY_DONE"
    quit -noprompt
}

if {[info exists ::env(IVDL_FAULT)] && $::env(IVDL_FAULT) ne ""} {
    source $::env(IVDL_FAULT)
    load $cell
    save $cell
    puts "CHECK: fault planted: [expr {[info exists ::env(IVDL_FAULT_KIND)] ? $::env(IVDL_FAULT_KIND) : {?}}]"
}

select top cell
set bb [box values]
puts [format "CHECK_BBOX %.3f %.3f %.2f" [expr {([lindex $bb 2]-[lindex $bb 0])*0.005}] \
    [expr {([lindex $bb 3]-[lindex $bb 1])*0.005}] \
    [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])*0.005*0.005}]]
select clear

# ---- LVS extraction
# extraction runs before `gds write` and drc(full): after either of them Magic 8.3
# extracts no device from a poly resistor (res_high_po), checked on this machine
# (the RC extraction is the separate step "rc", see above)
extract path [file join $outdir ext_lvs]
file mkdir [file join $outdir ext_lvs]
extract all
ext2spice lvs
ext2spice hierarchy [expr {[ivdl_opt IVDL_EXT_HIER] ? "on" : "off"}]
ext2spice subcircuit top on
ext2spice -p [file join $outdir ext_lvs] -o [file join $outdir ${cell}_lvs.spice]

# ---- GDS
gds write [file join $outdir $cell.gds]

# ---- Magic full DRC
if {![ivdl_opt IVDL_NO_DRC]} {
drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set why [drc listall why]
set n 0
foreach {rule boxes} $why {
    set k [llength $boxes]
    incr n $k
    puts "DRC_WHY {$rule} $k"
    foreach b [lrange $boxes 0 3] { puts "DRC_AT [lmap v $b {expr {$v*0.005}}]" }
}
puts "DRC_COUNT $n"
}

puts "CHECK_DONE"
quit -noprompt

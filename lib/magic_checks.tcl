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
#   3. C-only extraction -> CELL_c.spice
#   4. write CELL.gds (for the KLayout deck)
#   5. Magic full DRC: prints "DRC_COUNT n" and one "DRC_WHY <rule> <n>" per rule
# With IVDL_CHECK_STEP=rc (a second run, IVDL_MAGDIR = the first run's IVDL_OUTDIR):
#   RC extraction (R+C, extresist) -> CELL_rc.spice, "CHECK_RC_DONE"
# Printed marker lines are what lib/eda.tcl and the graders parse.
# Options (environment): IVDL_EXT_HIER=1 writes the LVS netlist hierarchically
# (own subcells stay subcircuits, for LVS of an array against its hierarchical
# schematic); IVDL_NO_RC=1 skips the RC extraction; IVDL_NO_DRC=1 skips Magic DRC
# (fault cases that test other rows).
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
if {[info exists ::env(IVDL_CHECK_STEP)] && $::env(IVDL_CHECK_STEP) eq "rc"} {
# ---- RC extraction
set t0 [exec date +%s%N]
file mkdir [file join $outdir ext_rc]
extract path [file join $outdir ext_rc]
extract do resistance
extract all
ext2sim labels on
ext2sim -p [file join $outdir ext_rc]
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p [file join $outdir ext_rc] -o [file join $outdir ${cell}_rc.spice]
puts [format "CHECK_RC_SECONDS %.1f" [expr {([exec date +%s%N] - $t0) / 1e9}]]
puts "CHECK_RC_DONE"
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

# ---- C-only extraction (flat, every coupling and ground C), for comparison with RC
if {![ivdl_opt IVDL_NO_RC]} {
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p [file join $outdir ext_lvs] -o [file join $outdir ${cell}_c.spice]
}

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

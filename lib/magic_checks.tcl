# checks_leaf.tcl -- Magic batch checks on a generated leaf cell.
#
#   IVDL_MAGDIR=/abs/dir-with-mag IVDL_CELL=delaycell IVDL_OUTDIR=/abs/out \
#   [IVDL_FAULT=/abs/plant_fault.tcl IVDL_FAULT_KIND=spacing] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         lib/magic_checks.tcl
#
# Steps (all outputs in IVDL_OUTDIR, the .mag directory is only read):
#   1. load the cell; if IVDL_FAULT is set, source it (it edits the loaded cell)
#   2. write CELL.gds (for the KLayout deck)
#   3. Magic full DRC: prints "DRC_COUNT n" and one "DRC_WHY <rule> <n>" per rule
#   4. LVS extraction -> CELL_lvs.spice
#   5. RC extraction (R+C, extresist) -> CELL_rc.spice (not with IVDL_NO_RC=1)
# Printed marker lines are what lib/eda.tcl and the graders parse.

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

# ---- GDS
gds write [file join $outdir $cell.gds]

# ---- Magic full DRC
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

# ---- LVS extraction
extract path [file join $outdir ext_lvs]
file mkdir [file join $outdir ext_lvs]
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p [file join $outdir ext_lvs] -o [file join $outdir ${cell}_lvs.spice]

# ---- RC extraction (IVDL_NO_RC=1: skipped, for planted-fault runs that only
# need DRC and LVS)
if {[info exists ::env(IVDL_NO_RC)] && $::env(IVDL_NO_RC) eq "1"} {
    puts "CHECK: RC extraction skipped (IVDL_NO_RC)"
    puts "CHECK_DONE"
    quit -noprompt
}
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
puts "CHECK_DONE"
quit -noprompt

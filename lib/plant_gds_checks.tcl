# plant_gds_checks.tcl -- Magic batch checks on a GDS layout (e.g. the
# routed Lab 4 counters), with an optional planted fault (tests only).
#
#   IVDL_GDS=/abs/x.gds IVDL_CELL=top IVDL_OUTDIR=/abs/out \
#   [IVDL_FAULT=/abs/planter.tcl IVDL_FAULT_KIND=k IVDL_FAULT_ARGS={dict}] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         lib/plant_gds_checks.tcl
#
# IVDL_PORT_ORDER: the interface's pin order (the ports are numbered so).
# Prints the same marker lines as lib/magic_checks.tcl (DRC_WHY, DRC_COUNT,
# CHECK_DONE); writes CELL.gds (the planted layout, for KLayout) and
# CELL_lay.spice, extracted the way labs/lab4-divider/counters_flow.tcl
# extracts for its LVS row (hierarchical, kit cells as subcircuits).
set cell   $::env(IVDL_CELL)
set outdir [file normalize $::env(IVDL_OUTDIR)]
file mkdir $outdir
cd $outdir
# kit and routed cells are written back as they were read (Magic's own
# rewrite of a kit cell added an npc.2 error); the top cell, the one the
# planter edits, is written from its paint
gds readonly true
gds read [file normalize $::env(IVDL_GDS)]
load $cell
foreach p {GDS_FILE GDS_START GDS_END} { catch {property $p ""} }
units internal
snap internal
select clear

if {[info exists ::env(IVDL_FAULT)] && $::env(IVDL_FAULT) ne ""} {
    load $cell
    source $::env(IVDL_FAULT)
    load $cell
    puts "CHECK: fault planted: $::env(IVDL_FAULT_KIND)"
}

gds write [file join $outdir $cell.gds]

# a GDS holds no port order: number the ports in the interface's order, as
# the flow's extraction does (IVDL_PORT_ORDER; a name with no label is left
# out, and LVS then reports the pin lists differ)
if {[info exists ::env(IVDL_PORT_ORDER)]} {
    select top cell
    set i 0
    foreach p $::env(IVDL_PORT_ORDER) { catch {port $p index [incr i]} }
}

drc style drc(full)
drc euclidean on
select top cell
drc check
drc catchup
set n 0
foreach {rule boxes} [drc listall why] {
    set k [llength $boxes]
    incr n $k
    puts "DRC_WHY {$rule} $k"
}
puts "DRC_COUNT $n"

select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o ${cell}_lay.spice
puts "CHECK_DONE"
quit -noprompt

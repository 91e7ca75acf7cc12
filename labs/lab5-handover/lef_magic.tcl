# lef_magic.tcl -- Magic batch: the LEF view of a layout, and the read-back.
#
#   IVDL_MODE=write IVDL_LAYOUT=/abs/CELL.mag|/abs/X.gds IVDL_CELL=CELL IVDL_OUTDIR=/abs/dir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc lef_magic.tcl
#     loads the layout (a .mag beside its subcells, or a GDS), prints its ports
#     and bounding box, writes OUTDIR/CELL.lef (`lef write`)
#     IVDL_PORT_DIRS_FILE=/abs/file (optional): lines "NAME CLASS USE" set on
#     the ports before the LEF is written (DIRECTION and USE of each PIN)
#   IVDL_MODE=read IVDL_LEF=/abs/CELL.lef IVDL_CELL=CELL IVDL_OUTDIR=/abs/dir ...
#     reads the LEF into an empty session (`lef read`) and prints the same
#     lines for the macro it made
# Printed lines (parsed by labs/lab5-handover/handover.tcl):
#   VIEW_PORT <index> <name> <use> <class>    one per port, in index order
#   VIEW_BBOX <width um> <height um>
#   VIEW_DONE
set mode   $::env(IVDL_MODE)
set cell   $::env(IVDL_CELL)
set outdir [file normalize $::env(IVDL_OUTDIR)]
file mkdir $outdir
cd $outdir

proc view_report {} {
    select top cell
    set bb [box values]
    # a placement boundary (a P&R die area, FIXED_BBOX) is the macro's size
    # where the cell has one: LEF SIZE is written from it
    if {![catch {property FIXED_BBOX} fb] && [llength $fb] == 4} {
        set bb $fb
        puts "VIEW_FIXED_BBOX 1"
    }
    # internal units -> um (`cif scale out` is um per internal unit: 0.005)
    set s [cif scale out]
    set p [port first]
    while {$p ne "" && $p >= 0} {
        puts "VIEW_PORT $p [port $p name] [port $p use] [port $p class]"
        set p [port $p next]
    }
    puts [format "VIEW_BBOX %.3f %.3f" [expr {([lindex $bb 2]-[lindex $bb 0])*$s}] \
              [expr {([lindex $bb 3]-[lindex $bb 1])*$s}]]
}

if {$mode eq "write"} {
    set lay [file normalize $::env(IVDL_LAYOUT)]
    if {[string match *.gds $lay]} {
        gds readonly true
        gds read $lay
    } else {
        # a copy of the .mag folder: Magic may write into the folder it loads from
        foreach f [glob -directory [file dirname $lay] *.mag] { file copy -force $f $outdir }
    }
    load $cell
    units internal
    # pin directions and uses for the LEF (the hand-over's symbol: in ->
    # INPUT, out -> OUTPUT, supplies USE POWER / GROUND), set on this copy
    # only: lines "NAME CLASS USE"
    if {[info exists ::env(IVDL_PORT_DIRS_FILE)]} {
        set fh [open $::env(IVDL_PORT_DIRS_FILE) r]; set dirs [read $fh]; close $fh
        select top cell
        set p [port first]
        while {$p ne "" && $p >= 0} {
            set n [port $p name]
            foreach line [split $dirs \n] {
                if {[lindex $line 0] eq $n} {
                    port $p class [lindex $line 1]
                    port $p use [lindex $line 2]
                }
            }
            set p [port $p next]
        }
    }
    view_report
    lef write [file join $outdir $cell.lef]
} elseif {$mode eq "read"} {
    lef read [file normalize $::env(IVDL_LEF)]
    load $cell
    units internal
    view_report
} else {
    puts "VIEW_ERROR unknown IVDL_MODE $mode"
}
puts "VIEW_DONE"
quit -noprompt

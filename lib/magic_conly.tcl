# magic_conly.tcl -- (Magic Tcl, sourced) the C-only netlist every per-net C figure is
# read from: the cell flattened first, then extracted.
#
#   ivdl_flat_conly CELL EXTDIR OUT
#
# Flattens the loaded CELL (labels of the top only, as the RC extraction does, so that
# both name every net alike), extracts the flat copy into EXTDIR with the RC
# extraction's options and writes its C-only netlist (every C to the substrate and
# every coupling, cthresh 0) to OUT as subckt CELL.  Loads CELL again and deletes the
# copy, so that the caller goes on with the cell as drawn.
#
# Why flat: Magic's hierarchical extraction subtracts too much substrate C where a
# parent's wire lies over a subcell's shape of the same net (the "merge" lines of the
# parent's .ext carry the correction).  On the reference ILFD it lost 4.5 of o4n's
# 8.6 fF to VSS (17 % of the net), and 2-6 % of the other phases (issue 38); the flat
# extraction agrees with the hand count (labs/lab2-ilfd/layout/hand_cap.tcl).
proc ivdl_flat_conly {cell extdir out} {
    set flat ${cell}_cflat
    load $cell
    flatten -dotoplabels $flat
    load $flat
    select top cell
    file mkdir $extdir
    extract path $extdir
    # as the RC extraction runs (lib/magic_checks.tcl, step rc): with resistance on,
    # Magic gives diffusion nodes 2-5 % more substrate C than without
    extract do resistance
    extract all
    extract no resistance
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -p $extdir -o $out.tmp
    load $cell
    cellname delete $flat
    # the subckt takes the cell's own name (pins and nets are the flat copy's)
    set fh [open $out.tmp r]; set t [read $fh]; close $fh
    file delete $out.tmp
    set n 0
    set lines [lmap l [split $t \n] {
        if {[regexp -nocase "^(\\.subckt\\s+)[string map {. \\.} $flat](\\s.*)?\$" $l -> a b]} { incr n; set l "$a$cell$b" }
        set l
    }]
    if {$n != 1} { error "ivdl_flat_conly: no .subckt $flat in the netlist of $cell" }
    set fh [open $out w]; puts -nonewline $fh [join $lines \n]; close $fh
}

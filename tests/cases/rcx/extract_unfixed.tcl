# Extractions as the project ran them before a fix, kept as known-bad inputs for the
# checks of lib/rcx.tcl; IVDL_UNFIXED picks one:
#   rc     (default; before issue 14) the R+C extraction: extresist on the cell as drawn
#          (a hierarchy of kit-device subcells), no count_once.  Its netlist counts every
#          net's coupling C a second time, to VSS, and every R is a dead-end stub.
#          Writes OUTDIR/CELL_rc_unfixed.spice
#   conly  (before issue 38) the C-only netlist per-net C figures were read from: the
#          cell extracted as drawn and flattened only by ext2spice.  Magic's hierarchical
#          extraction subtracts too much substrate C where a parent's wire lies over a
#          subcell's shape of the same net (the reference ILFD's o4n lost 4.5 of 8.6 fF).
#          Writes OUTDIR/CELL_c_hier.spice
#   IVDL_MAGDIR=DIR-with-mag IVDL_CELL=CELL IVDL_OUTDIR=DIR [IVDL_UNFIXED=conly] magic ... extract_unfixed.tcl
set cell $::env(IVDL_CELL)
set out [file normalize $::env(IVDL_OUTDIR)]
set what [expr {[info exists ::env(IVDL_UNFIXED)] ? $::env(IVDL_UNFIXED) : "rc"}]
file mkdir $out
foreach f [glob -directory $::env(IVDL_MAGDIR) *.mag] { file copy -force $f $out }
cd $out
load $cell
file mkdir ext_unfixed
extract path ext_unfixed
if {$what eq "rc"} { extract do resistance }
extract all
if {$what eq "rc"} {
    ext2sim labels on
    ext2sim -p ext_unfixed
    extresist tolerance 10
    extresist all
}
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
if {$what eq "rc"} {
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -p ext_unfixed -o ${cell}_rc_unfixed.spice
} else {
    ext2spice -p ext_unfixed -o ${cell}_c_hier.spice
}
quit -noprompt

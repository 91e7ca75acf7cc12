# The C-only extraction as the project wrote it before issue 38, kept as a known-bad
# input for the per-net check of ivdl::rcx::rows: the cell extracted as drawn (a
# hierarchy) and flattened only by ext2spice.  Magic's hierarchical extraction
# subtracts too much substrate C where a parent's wire lies over a subcell's shape of
# the same net: on the reference ILFD, o4n lost 4.5 of its 8.6 fF to VSS.
#   IVDL_MAGDIR=DIR-with-mag IVDL_CELL=CELL IVDL_OUTDIR=DIR magic ... conly_hier.tcl
# writes OUTDIR/CELL_c_hier.spice
set cell $::env(IVDL_CELL)
set out [file normalize $::env(IVDL_OUTDIR)]
file mkdir $out
foreach f [glob -directory $::env(IVDL_MAGDIR) *.mag] { file copy -force $f $out }
cd $out
load $cell
file mkdir ext_hier
extract path ext_hier
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -p ext_hier -o ${cell}_c_hier.spice
quit -noprompt

# The R+C extraction as the project ran it before issue 14, kept as a known-bad
# input for tests/test_rcx.tcl: extresist on the cell as drawn (a hierarchy of
# kit-device subcells), no count_once.  Its netlist counts every net's coupling C
# a second time, to VSS, and every R is a dead-end stub; the checks must FAIL it.
#   IVDL_MAGDIR=DIR-with-mag IVDL_CELL=CELL IVDL_OUTDIR=DIR magic ... extract_unfixed.tcl
# writes OUTDIR/CELL_rc_unfixed.spice
set cell $::env(IVDL_CELL)
set out [file normalize $::env(IVDL_OUTDIR)]
file mkdir $out
foreach f [glob -directory $::env(IVDL_MAGDIR) *.mag] { file copy -force $f $out }
cd $out
load $cell
file mkdir ext_unfixed
extract path ext_unfixed
extract do resistance
extract all
ext2sim labels on
ext2sim -p ext_unfixed
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p ext_unfixed -o ${cell}_rc_unfixed.spice
quit -noprompt

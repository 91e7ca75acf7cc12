# layout_ilfd.tcl -- Magic Tcl that draws the ILFD array (Lab 2, student template).
# Environment: IVDL_SIZES (leaf sizes), IVDL_OUTDIR (write every .mag there),
# IVDL_ILFD_SPICE / IVDL_BIAS_SPICE (the schematics).  See the reference
# ../reference/layout_ilfd.tcl and ../layout/ for how the reference does it.
# TODO: draw the leaf (source layout_delaycell.tcl), tile four ring cells and two dummies,
# TODO: the common-centroid injection bus, the ring taps, the bias cell, the VSS guard ring,
# TODO: labels for every pin of .subckt ilfd, then save ilfd and quit.
quit -noprompt

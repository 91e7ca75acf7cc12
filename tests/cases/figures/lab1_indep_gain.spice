* lab1_indep_gain -- the Lab 1 bistable cell's large-signal gain, measured apart from the
* lab's bench (delaycell_dcgain.spice): the same circuit (the cell latched on its own outputs,
* loaded by an identical cell, the array's bias cell), its S-curve traced by an own servo
* (a controlled source of gain 50, no low pass: the input that holds vod at each value of VT)
* over -LEVEL .. +LEVEL in one sweep from the middle out, at the CM of the latched level (both
* from lab1_indep_gain_op.spice), written to a file; the folds, the trips and the gain are
* taken in Tcl from it (tests/cases/figures/lab1.tcl).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@ @CM@ @LEVEL@ @STEP@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
VT vt 0 0
Bx x 0 V = 50 * (v(vt) - v(outp) + v(outn))
Bp inp 0 V = @CM@ + 0.5*v(x)
Bn inn 0 V = @CM@ - 0.5*v(x)
X1 vdd 0 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
dc VT 0 -@LEVEL@ -@STEP@
wrdata lab1_scurve_down.txt v(outp) v(outn) v(x)
dc VT 0 @LEVEL@ @STEP@
wrdata lab1_scurve_up.txt v(outp) v(outn) v(x)
quit
.endc
.end

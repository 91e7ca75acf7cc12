* lab1_indep_gain -- the Lab 1 cell's regenerative DC gain and supply current, measured
* apart from the lab's bench (delaycell_dcgain.spice): the same circuit (the cell latched on
* its own outputs, loaded by an identical cell, input CM from a balanced replica, the array's
* bias cell), an own stimulus (a triangle with flat holds at +-0.3 V, where the output levels
* are read; its ramps at the bench's 6 mV/ns, since a regenerative trip lags a faster ramp) and
* the supply current read in the cell's ground lead instead of its supply lead, at the bench's operating
* point (input 0: the balanced latch).  The gain is taken in Tcl from the waveform written here
* (tests/cases/figures/lab1.tcl).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@ @PWL@ @TSTOP@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
XREP vdd 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
Vx x 0 dc 0 pwl(@PWL@)
Bp inp 0 V = v(repcm) + 0.5*v(x)
Bn inn 0 V = v(repcm) - 0.5*v(x)
VGND gnd1 0 0
X1 vdd gnd1 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
op
let ig = i(VGND)
let vd = v(outp) - v(outn)
echo RESULT idd_gnd $&ig
echo RESULT vod_op $&vd
tran 0.1n @TSTOP@
wrdata lab1_gain.txt v(outp) v(outn)
quit
.endc
.end

* lab1_indep_delay -- the Lab 1 cell's propagation delay, measured apart from the lab's bench
* (delaycell_delay.spice): the same circuit (an identical cell drives the cell under test, which
* drives an identical cell, 20 fF of phase wiring and the prescaler's input per phase, every
* cell latched on its own outputs, the array's bias cell), an own stimulus (another period,
* swing and edge rate) and every edge of the waveforms written here measured in Tcl
* (tests/cases/figures/lab1.tcl).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@ @PULSE@ @TSTOP@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
.include @LABS@/lab2-ilfd/benches/phaseload.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
XREP vdd 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
Vs s 0 pulse(@PULSE@)
Bp sp 0 V = v(repcm) + 0.5*v(s)
Bn sn 0 V = v(repcm) - 0.5*v(s)
X0 vdd 0 sp sn ap an ap an rfcm rfcm vbn vbp delaycell
X1 vdd 0 ap an outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
CWP outp 0 20f
CWN outn 0 20f
XLP outp vdd phaseload
XLN outn vdd phaseload
.control
tran 5p @TSTOP@
wrdata lab1_delay.txt v(ap) v(an) v(outp) v(outn)
quit
.endc
.end

* lab1_indep_offset -- the Lab 1 cell's input-referred offset over a mismatch Monte Carlo,
* measured apart from the lab's bench (delaycell_offset_mc.spice): the same circuit, its kit
* devices in the bench's order (so that one seed draws the same samples: every run here is the
* bench's run of the same index), an own stimulus (a shorter triangle with a flat top) and
* each run's waveform appended to one file, its trip points found in Tcl
* (tests/cases/figures/lab1.tcl).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@ @PWL@ @TSTOP@ @SEED@ @RUNS@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
XREP vdd 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
Vx x 0 pwl(@PWL@)
Bp inp 0 V = v(repcm) + 0.5*v(x)
Bn inn 0 V = v(repcm) - 0.5*v(x)
X1 vdd 0 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
set appendwrite
let k = 0
setseed @SEED@
while k < @RUNS@
  mc_source
  tran 0.2n @TSTOP@
  wrdata lab1_offset.txt v(outp) v(outn)
  let k = k + 1
end
quit
.endc
.end

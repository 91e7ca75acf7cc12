* delaycell_offset_mc -- mismatch-only Monte Carlo (use @CORNER@ = tt_mm or another *_mm),
* @RUNS@ runs (30 for the lab), seed @SEED@. Input-referred offset of pair 1 = the differential
* input at which the differential output crosses 0 (pair 2 balanced at CM, one cell load).
* The bias (replica + poly ref) is mismatched too, as on silicon.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @SEED@ @RUNS@.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/bench_bias.spice
Bcm cm 0 V = v(vdd) - vsw
Vid id 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
X1 vdd 0 inp inn cm cm outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn cm cm lp ln rfcm rfcm vbn vbp delaycell
.control
let nruns = @RUNS@
let offs = vector(nruns)
let k = 0
setseed @SEED@
while k < nruns
  mc_source
  dc Vid -0.1 0.1 0.001
  let vod = v(outp) - v(outn)
  meas dc vx when vod=0
  let offs[k] = vx*1000
  echo RESULT offset_run $&k $&vx
  let k = k + 1
end
let m = mean(offs)
let sd = sqrt(mean((offs - m)*(offs - m))*nruns/(nruns-1))
let mx = vecmax(abs(offs))
echo RESULT runs $&nruns
echo RESULT offset_mean_mv $&m
echo RESULT offset_sigma_mv $&sd
echo RESULT offset_max_mv $&mx
quit
.endc
.end

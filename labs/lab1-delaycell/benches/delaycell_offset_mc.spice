* delaycell_offset_mc -- mismatch-only Monte Carlo (use @CORNER@ = tt_mm or another *_mm),
* @RUNS@ runs (30 for the lab), seed @SEED@. Input-referred offset of pair 1 = the differential
* input at which the differential output crosses 0 (pair 2 latched on own outputs as in the ring,
* one cell load). The latched cell has hysteresis, so the input is a slow triangle (+-0.4 V,
* 100 ns per edge) and the offset is the mean of the rising and falling trip points.
* The bias replica (input CM) is mismatched too, as on silicon.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @SEED@ @RUNS@.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/../../lab2-ilfd/reference/ilfd_bias.spice
.include @BENCHDIR@/bench_bias.spice
Bcm cm 0 V = v(repcm)
Vid id 0 0 pwl(0 -0.4 100n 0.4 200n -0.4)
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
X1 vdd 0 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
let nruns = @RUNS@
let offs = vector(nruns)
let k = 0
setseed @SEED@
while k < nruns
  mc_source
  tran 0.2n 200n
  let vod = v(outp) - v(outn)
  let vid = v(id)
  meas tran tup when vod=0 rise=1
  meas tran tdn when vod=0 fall=1
  let tu = tup
  let td = tdn
  meas tran vtu find vid at=$&tu
  meas tran vtd find vid at=$&td
  let vx = (vtu + vtd)/2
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

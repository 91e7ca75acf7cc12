* delaycell_offset_mc -- mismatch-only Monte Carlo (use @CORNER@ = tt_mm or another *_mm),
* @RUNS@ runs (30 for the lab), seed @SEED@. Input-referred offset of pair 1 = the differential
* input at which the differential output crosses 0 (pair 2 balanced at CM, one cell load).
* The bias (replica + poly ref) is mismatched too, as on silicon.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @SEED@ @RUNS@.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
* ---- bench bias (proposal for the array's bias circuit, see README in benches) ----
* Replica cell XREP: pair 1 fully steered to OUTN, pair 2 to OUTP, so each load side
* carries one tail current i_t. Poly reference: res_high_po_0p35 (l=10) held at VSW
* gives i_ref = VSW/Rpoly. Servo 1 (VBN): replica supply current = 2*i_ref.
* Servo 2 (VBP): replica OUTN = VDD - VSW, i.e. load resistance at balance = Rpoly.
* Ideal servo amplifiers (B sources, 1 Meg/10 pF low-pass); devices are kit devices.
.param vsw=0.35 vrfcm=0.8
VRFCM rfcm 0 {vrfcm}
VSREP vdd vddrep 0
XREP vddrep 0 vdd 0 0 vdd repp repn rfcm rfcm vbn vbp delaycell
XRREF rref 0 0 sky130_fd_pr__res_high_po_0p35 l=10
VRREF rref 0 {vsw}
Bbn vbnr 0 V = max(0, min(v(vdd), 0.75 + 2e5*(2*(-i(VRREF)) - i(VSREP))))
Bbp vbpr 0 V = max(0, min(v(vdd), 0.6 + 300*(v(repn) - v(vdd) + vsw)))
Rfn vbnr vbn 1Meg
Cfn vbn 0 10p
Rfp vbpr vbp 1Meg
Cfp vbp 0 10p
* ---- end bench bias ----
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

* delaycell_dcgain -- small-signal differential DC gain of one cell loaded by one identical cell.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ are substituted by Tcl string map.
* Input CM = VDD - VSW (the output CM of a balanced cell under the bench bias);
* pair-2 inputs (CPP/CPN) held at the same CM (balanced), RF pins at VRFCM.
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
VS1 vdd vdd1 0
X1 vdd1 0 inp inn cm cm outp outn rfcm rfcm vbn vbp delaycell
* load: next stage (pair 1 driven by the DUT, pair 2 balanced at CM)
X2 vdd 0 outp outn cm cm lp ln rfcm rfcm vbn vbp delaycell
.control
op
echo RESULT vbn $&v(vbn)
echo RESULT vbp $&v(vbp)
let idd = i(VS1)
echo RESULT idd $&idd
let vocm = (v(outp)+v(outn))/2
echo RESULT vocm $&vocm
dc Vid -0.01 0.01 0.0005
let vod = v(outp) - v(outn)
let g = deriv(vod)
meas dc gain find g at=0
let gain_db = 20*log10(abs(gain))
echo RESULT gain $&gain
echo RESULT gain_db $&gain_db
quit
.endc
.end

* delaycell_dcgain -- small-signal differential DC gain of one cell loaded by one identical cell.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ are substituted by Tcl string map.
* Input CM = VDD - VSW (the output CM of a balanced cell under the bench bias);
* pair-2 inputs (CPP/CPN) held at the same CM (balanced), RF pins at VRFCM.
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

* delaycell_dcgain -- DC gain of one cell loaded by one identical cell, as a latch.
* With pair 2 latched on its own outputs the cell is bistable (hysteresis): its small-signal
* gain at balance is not defined (regenerative, the DC solver jumps branches), so the gain is
* the large-signal (regenerative) gain of the DC transfer, measured with a slow triangular
* input ramp (+-0.3 V, 100 ns per edge, quasi-static):
*   gain = (vod at +0.3 V - vod at -0.3 V) / (trip_up - trip_down)
* i.e. output step over the input hysteresis width. The ring runs when each cell's output
* swing exceeds the next cell's trip threshold (gain > 1 on this definition, x1/cos45 margin).
* Also printed: trip_up_mv / trip_down_mv (input at which vod crosses 0, rising/falling).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ are substituted by Tcl string map.
* Input CM = output CM of a balanced replica cell (node repcm, bench_bias.spice);
* pair 2 (CPP/CPN) cross-coupled on the cell's own outputs as in the latch ring; RF pins at VRFCM.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/../../lab2-ilfd/reference/ilfd_bias.spice
.include @BENCHDIR@/bench_bias.spice
Bcm cm 0 V = v(repcm)
Vid id 0 0 pwl(0 -0.3 100n 0.3 200n -0.3)
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
VS1 vdd vdd1 0
X1 vdd1 0 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
* load: next stage (pair 1 driven by the DUT, pair 2 latched on its own outputs)
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
op
echo RESULT vbn $&v(vbn)
echo RESULT vbp $&v(vbp)
let idd = i(VS1)
echo RESULT idd $&idd
let vocm = (v(outp)+v(outn))/2
echo RESULT vocm $&vocm
tran 0.2n 200n
let vod = v(outp) - v(outn)
let vid = v(id)
meas tran vlo find vod at=1n
meas tran vhi find vod at=100n
meas tran tup when vod=0 rise=1
meas tran tdn when vod=0 fall=1
let tu = tup
let td = tdn
meas tran vtu find vid at=$&tu
meas tran vtd find vid at=$&td
let gain = (vhi - vlo)/(vtu - vtd)
let gain_db = 20*log10(abs(gain))
let tum = vtu*1000
let tdm = vtd*1000
echo RESULT trip_up_mv $&tum
echo RESULT trip_down_mv $&tdm
echo RESULT gain $&gain
echo RESULT gain_db $&gain_db
quit
.endc
.end

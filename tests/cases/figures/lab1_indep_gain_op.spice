* lab1_indep_gain_op -- the Lab 1 cell's kind, small-signal gain at balance, supply current
* and latched level, measured apart from the lab's bench (delaycell_dcgain.spice): the same
* circuit (the cell latched on its own outputs, loaded by an identical cell, input CM from a
* balanced replica, the array's bias cell), but
*  - the balanced point and A(0) by finite differences of operating points: a high-gain
*    controlled source (no low pass) forces vod to vt = 0 and +-2 mV, A(0) = d vod / d vid in Tcl
*    (the bench: a low-passed servo and an AC analysis);
*  - the supply current in the cell's ground lead at vt = 0 (the bench: its supply lead);
*  - the latched level from two cells in a loop with no inversion, each driving the other's
*    pair 1, started latched and settled over 30 ns (the bench: one cell on its own outputs).
* Tight tolerances for the operating points (the differences are 0.6 mV in vid at |A(0)| = 3),
* the defaults for the transient.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
XREP vdd 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
Vt vt 0 dc 0
Evod vod 0 outp outn 1
* VSON = 1: the servo on (operating points); 0 for the transient (a gain of 3000 with no low
* pass rings in time, and the shared bias nodes carry it to the level loop)
VSON son 0 1
Bx x 0 V = 3000 * v(son) * (v(vt) - v(vod))
Bp inp 0 V = v(repcm) + 0.5*v(x)
Bn inn 0 V = v(repcm) - 0.5*v(x)
VGND gnd1 0 0
X1 vdd gnd1 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
XA vdd 0 bp bn ap an ap an rfcm rfcm vbn vbp delaycell
XB vdd 0 ap an bp bn bp bn rfcm rfcm vbn vbp delaycell
.ic v(ap)=@VDD@ v(an)=0 v(bp)=@VDD@ v(bn)=0
.control
option reltol=1e-6 vntol=1e-10 abstol=1e-15
op
let ig = i(VGND)
echo RESULT idd_gnd $&ig
echo RESULT x_0 $&v(x)
echo RESULT vod_0 $&v(vod)
alter Vt dc = 0.002
op
echo RESULT x_p $&v(x)
echo RESULT vod_p $&v(vod)
alter Vt dc = -0.002
op
echo RESULT x_n $&v(x)
echo RESULT vod_n $&v(vod)
option reltol=1e-3 vntol=1e-6 abstol=1e-12
alter VSON dc = 0
tran 0.05n 30n
let lev = v(ap) - v(an)
let cm = (v(ap) + v(an)) / 2
meas tran level find lev at=30n
meas tran cml find cm at=30n
echo RESULT level $&level
echo RESULT cml $&cml
quit
.endc
.end

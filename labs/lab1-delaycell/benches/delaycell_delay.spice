* delaycell_delay -- large-signal propagation delay of the cell (50 % crossing of the
* differential output) driven by an identical driver cell and loaded as in the array: an
* identical cell, the measured wiring C of a phase track and the prescaler's input (Lab 3 converters).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@. Pair 2 of every cell latched on its own outputs (as in the ring).
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/../../lab2-ilfd/reference/ilfd_bias.spice
.include @BENCHDIR@/bench_bias.spice
Bcm cm 0 V = v(repcm)
* ideal differential source (swing +-0.3 V around CM, 100 ps edges) into the driver cell
Vst st 0 pulse(-1 1 1n 100p 100p 2.4n 5n)
Esp sp cm st 0 0.3
Esn sn cm st 0 -0.3
X0 vdd 0 sp sn ap an ap an rfcm rfcm vbn vbp delaycell
VS1 vdd vdd1 0
X1 vdd1 0 ap an outp outn outp outn rfcm rfcm vbn vbp delaycell
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
* the rest of the DUT's load in the array (the Lab 2 bench's load model): the phase track's
* wiring C as measured on the Lab 2 layout (effective phase C, upper end 20 fF) and the
* prescaler's input on every phase (Lab 3's CML-to-CMOS converters, kit devices: phaseload)
CWP outp 0 20f
CWN outn 0 20f
.include @BENCHDIR@/../../lab2-ilfd/benches/phaseload.spice
XLP outp vdd phaseload
XLN outn vdd phaseload
.control
tran 5p 12n
let va = v(ap) - v(an)
let vo = v(outp) - v(outn)
* (INP-INN) rising -> (OUTP-OUTN) rising: M1 (gate INP) pulls OUTN
meas tran ta1 when va=0 rise=2
meas tran ta2 when va=0 fall=2
let td1 = ta1
let td2 = ta2
meas tran to1 when vo=0 rise=1 td=$&td1
meas tran to2 when vo=0 fall=1 td=$&td2
let tplh = (to1 - ta1)*1e12
let tphl = (to2 - ta2)*1e12
let tpd_ps = (tphl + tplh)/2
echo RESULT tphl_ps $&tphl
echo RESULT tplh_ps $&tplh
echo RESULT tpd_ps $&tpd_ps
meas tran vomax max vo from=6n to=12n
meas tran vomin min vo from=6n to=12n
let vpp = vomax - vomin
echo RESULT swing_pp_v $&vpp
quit
.endc
.end

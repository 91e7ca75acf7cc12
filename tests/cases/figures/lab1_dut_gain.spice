* lab1_dut_gain -- a made-up Lab 1 delay cell (test fixture, ideal sources) for the known-answer
* test of delaycell_dcgain.spice (tests/cases/figures/lab1.tcl).  Same pins as the cell.
* A latch whose transfer is known in closed form: with x = INP-INN, y = CPP-CPN (the bench ties
* CPP/CPN to the cell's own outputs) the differential output is
*     OUTP-OUTN = yo + ll*tanh((x - vos + kk*y)/ww)
* so its kind, its A(0) and balanced input, its folds (the trips) and the level a latched copy
* settles at follow from ll, yo, kk, ww, vos (lab1.tcl computes them): an input offset vos
* makes the two trips unequal in size and moves the balanced point off zero input.  The
* supply current is the one source Idd from VDD to VSS (not a round number); every other
* branch returns to VSS.  Outputs: an ideal source behind 10 ohm with 10 fF (tau 0.1 ps:
* nothing at the bench's 1 kHz AC point or in its 20 ns transient).
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
.param ll=0.41 yo=0.037 kk=0.23 ww=0.004 vos=0.0073 vcm=1.4
Idd VDD VSS 137.9u
Bp op VSS V = {vcm} + 0.5*({yo} + {ll}*tanh((v(INP)-v(INN) - {vos} + {kk}*(v(CPP)-v(CPN)))/{ww}))
Bn on VSS V = {vcm} - 0.5*({yo} + {ll}*tanh((v(INP)-v(INN) - {vos} + {kk}*(v(CPP)-v(CPN)))/{ww}))
Rp op OUTP 10
Rn on OUTN 10
Cp OUTP VSS 10f
Cn OUTN VSS 10f
.ends delaycell

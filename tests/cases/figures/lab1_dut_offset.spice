* lab1_dut_offset -- a made-up Lab 1 delay cell (test fixture, ideal sources) for the
* known-answer test of delaycell_offset_mc.spice (tests/cases/figures/lab1.tcl).  Same pins.
* A latch (as lab1_dut_gain.spice, yo = 0) whose input offset is the voltage of the global
* node lab1_vos, drawn anew by every mc_source of the bench's loop: lab1_sign*agauss(0, 20 mV).
* The value is drawn once per run (on a node, not in each expression that uses it) and the
* bench's trip points lie symmetric about it, so each run's offset is that node's voltage;
* lab1.tcl reads the draws back from the same netlist with the same seed (op only) and flips
* lab1_sign for the second case, so the greatest |offset| is once negative, once positive.
* Outputs: an ideal source behind 10 kohm with 1 pF (tau 10 ns): the regenerative jump spans
* many steps, and its lag, the same on the rising and the falling ramp, cancels in the mean of
* the two trips.
.global lab1_vos
.param lab1_sign=1
Vlab1vos lab1_vos 0 {lab1_sign*agauss(0, 0.02, 1)}
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
.param ll=0.41 kk=0.23 ww=0.004 vcm=1.4
Idd VDD VSS 137.9u
Bp op VSS V = {vcm} + 0.5*{ll}*tanh((v(INP)-v(INN) - v(lab1_vos) + {kk}*(v(CPP)-v(CPN)))/{ww})
Bn on VSS V = {vcm} - 0.5*{ll}*tanh((v(INP)-v(INN) - v(lab1_vos) + {kk}*(v(CPP)-v(CPN)))/{ww})
Rp op OUTP 10k
Rn on OUTN 10k
Cp OUTP VSS 1p
Cn OUTN VSS 1p
.ends delaycell

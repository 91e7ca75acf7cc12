* lab1_dut_delay -- a made-up Lab 1 delay cell (test fixture, ideal sources) for the
* known-answer test of delaycell_delay.spice (tests/cases/figures/lab1.tcl).  Same pins.
* The differential input x = INP-INN is delayed by two ideal matched lines, by tlh and by thl.
* When tlh > thl the output follows min() of the two copies, else max(): min() rises when its
* later input rises and falls when its earlier one falls, so the differential output crosses
* 0 exactly tlh after each rising zero crossing of x and thl after each falling one, whatever
* the edges' shape.  The output is an ideal source behind 10 ohm (the bench's load C does not
* move the crossing).  CPP/CPN are not used.  lab1.tcl rewrites the .param line for its cases.
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
.param tlh=377p thl=211p
.param sg={tlh > thl ? 1 : -1} ll=0.4 ww=0.3 vcm=1.4
Idd VDD VSS 137.9u
Bx x VSS V = v(INP) - v(INN)
Tr x VSS xr VSS Z0=50 TD={tlh}
Rr xr VSS 50
Tf x VSS xf VSS Z0=50 TD={thl}
Rf xf VSS 50
Bp op VSS V = {vcm} + 0.5*{ll}*tanh({sg}*min({sg}*v(xr), {sg}*v(xf))/{ww})
Bn on VSS V = {vcm} - 0.5*{ll}*tanh({sg}*min({sg}*v(xr), {sg}*v(xf))/{ww})
Rp op OUTP 10
Rn on OUTN 10
.ends delaycell

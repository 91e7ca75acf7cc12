* lab3_indep -- the Lab 3 reference prescaler at tt, 1.8 V, 27 C, 2.0 GHz, written apart from
* labs/lab3-prescaler/benches/prescaler_ratio.spice: same operating point (eight phases of
* 0.35 V p-p per side at 1.45 V common mode through 1 kohm, tanh-shaped sine with a 10-90 %
* edge of one Tin, one output period skipped after reset and four timed), no measuring in
* ngspice: the waveforms go to wave.txt and tests/cases/figures/lab3.tcl measures them.
* @DUT@ the prescaler netlist, @MC@ 0, 1, or 2 (MC toggled by a kit flop on every OUT rise)
.lib @MODELLIB@ tt
.include @STDCELLS@
.include @DUT@
.option temp=27 klu
.param tin=0.5n
* phase k crosses its common mode rising at 2 ns + k Tin
.param w8={2*3.141592653589793/(8*tin)} a=2.8
.func ph(k) {1.45 + 0.175*tanh(a*sin(w8*(time - 2n) - k*3.141592653589793/4))/tanh(a)}
.func nh(k) {2*1.45 - ph(k)}
VDD vdd 0 1.8
VDUT vdd vddd 0
VRST rst 0 pwl(0 1.8 1.5n 1.8 1.6n 0)
XRI rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
XTG out mcnb rstb 0 0 vdd vdd mcq sky130_fd_sc_hd__dfrtp_1
XTI mcq 0 0 vdd vdd mcnb sky130_fd_sc_hd__inv_1
BMC mc 0 V = @MC@ < 1.5 ? @MC@*1.8 : v(mcq)
BS0 a0 0 V = ph(0)
BS1 a1 0 V = ph(1)
BS2 a2 0 V = ph(2)
BS3 a3 0 V = ph(3)
BS4 a4 0 V = ph(4)
BS5 a5 0 V = ph(5)
BS6 a6 0 V = ph(6)
BS7 a7 0 V = ph(7)
BT0 b0 0 V = nh(0)
BT1 b1 0 V = nh(1)
BT2 b2 0 V = nh(2)
BT3 b3 0 V = nh(3)
BT4 b4 0 V = nh(4)
BT5 b5 0 V = nh(5)
BT6 b6 0 V = nh(6)
BT7 b7 0 V = nh(7)
R0 a0 p0 1k
R1 a1 p1 1k
R2 a2 p2 1k
R3 a3 p3 1k
R4 a4 p4 1k
R5 a5 p5 1k
R6 a6 p6 1k
R7 a7 p7 1k
R8 b0 n0 1k
R9 b1 n1 1k
R10 b2 n2 1k
R11 b3 n3 1k
R12 b4 n4 1k
R13 b5 n5 1k
R14 b6 n6 1k
R15 b7 n7 1k
X1 vddd 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 mc rst out prescaler
* the counters' clock pin
CL out 0 10f
.control
* 2 ns + 6 x 33 Tin + 2 Tin, steps of Tin/6
tran 83.333333p 102n
wrdata wave.txt v(out) v(x1.mx) i(vdut) v(mc) v(x1.ph0) v(x1.ph1) v(x1.ph2) v(x1.ph3) v(x1.ph4) v(x1.ph5) v(x1.ph6) v(x1.ph7) v(x1.sel0) v(x1.sel1) v(x1.sel2) v(x1.sel3) v(x1.sel4) v(x1.sel5) v(x1.sel6) v(x1.sel7)
quit
.endc
.end

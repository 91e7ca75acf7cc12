* delaycell -- ring-array ILFD delay cell (report fig. 7), kit devices only.
* Pins: supply, pair-1 input (previous stage), pair-2 input (coupled ring),
* differential output, injection gates RF+/RF-, bias pins driven by the
* array's own bias circuit (VBN: DC tail mirror gate, VBP: symmetric-load gate).
* Sizes: TODO (student) -- fill W (total), L, nf from your hand_sizing.tcl;
* the layout is drawn from sizes.tcl, so the two must agree (LVS checks it).
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
* pair 1: M1/M2, tail node T1
XM1 OUTN INP T1 VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
XM2 OUTP INN T1 VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
* pair 2: M3/M4 (coupled ring), tail node T2
XM3 OUTN CPP T2 VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
XM4 OUTP CPN T2 VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
* symmetric PMOS loads shared by both pairs: diode M5/M6 beside VBP-biased M7/M8
XM5 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=TODO L=TODO nf=TODO
XM6 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=TODO L=TODO nf=TODO
XM7 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=TODO L=TODO nf=TODO
XM8 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=TODO L=TODO nf=TODO
* injection tails Mb1/Mb2: RF+ into pair 1, RF- into pair 2 (antiphase)
XMB1 T1 RFP VSS VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
XMB2 T2 RFN VSS VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
* DC tails Mt1/Mt2 in parallel: bias current set by VBN, so oscillation
* current does not hang on the RF common mode
XMT1 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
XMT2 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=TODO L=TODO nf=TODO
.ends delaycell

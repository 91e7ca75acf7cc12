* delaycell -- ring-array ILFD delay cell (report fig. 7), kit devices only.
* Pins: supply, pair-1 input (previous stage), pair-2 input (coupled ring),
* differential output, injection gates RF+/RF-, bias pins driven by the
* array's own bias circuit (VBN: DC tail mirror gate, VBP: symmetric-load gate).
* Sizes: W is total width (w per finger * nf); they are the values written by
* hand_sizing.tcl into sizes.tcl (a test keeps the two equal).
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
* pair 1: M1/M2, tail node T1
XM1 OUTN INP T1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.7 nf=2
XM2 OUTP INN T1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.7 nf=2
* pair 2: M3/M4 (coupled ring), tail node T2
XM3 OUTN CPP T2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.7 nf=2
XM4 OUTP CPN T2 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.7 nf=2
* symmetric PMOS loads shared by both pairs: diode M5/M6 beside VBP-biased M7/M8
XM5 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1
XM6 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1
XM7 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
XM8 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1
* injection tails Mb1/Mb2: RF+ into pair 1, RF- into pair 2 (antiphase)
XMB1 T1 RFP VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 nf=1
XMB2 T2 RFN VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 nf=1
* DC tails Mt1/Mt2 in parallel: bias current set by VBN, so oscillation
* current does not hang on the RF common mode
XMT1 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.8 L=1 nf=1
XMT2 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.8 L=1 nf=1
.ends delaycell

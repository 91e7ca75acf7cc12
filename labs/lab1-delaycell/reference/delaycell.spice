* delaycell -- ring-array ILFD delay cell (latch-ring cell), kit devices only.
* Pins: supply, pair-1 input (previous ring stage), pair-2 input (in the ring: the cell's own
* outputs, CPP=OUTP CPN=OUTN, i.e. a regenerative latch), differential output, injection gates
* RF+/RF-, bias pins from the array's bias cell (Lab 2 ilfd_bias): VBN = gate of the DC mirror
* tails, VBP = gate of the triode PMOS loads (a replica servo: the loads' large-signal
* resistance follows a poly target resistor).
* No capacitor: the node C is the devices' own gate/drain C plus wiring and the mux load.
* Sizes: W is total width (w per finger * nf); they are the values written by
* hand_sizing.tcl into sizes.tcl (a test keeps the two equal).
.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
* pair 1: M1/M2 (ring input), tail node T1; L = 0.15: least gate C per gm
XM1 OUTN INP T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XM2 OUTP INN T1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
* pair 2: M3/M4 (latch on own outputs in the ring) as wide as pair 1, tail node T2: RF+
* opens pair 1 (transparent), RF- the latch (hold); the hold keeps a fast ring from racing
* through a stage within one input cycle (the low lock edge)
XM3 OUTN CPP T2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
XM4 OUTP CPN T2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2
* weak diode clamps M5/M6 (limit the low level only) beside the triode loads M7/M8 (gate VBP)
XM5 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XM6 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1
XM7 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1
XM8 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1
* injection tails Mb1/Mb2: RF+ into pair 1, RF- into pair 2 (antiphase)
XMB1 T1 RFP VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2
XMB2 T2 RFN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2
* DC mirror tails Mt1/Mt2 (gate VBN, mirror of the bias cell's MN2): a floor of the pair current
XMT1 T1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMT2 T2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
.ends delaycell

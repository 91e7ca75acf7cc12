* ilfd -- ring-array injection-locked divide-by-8 (Lab 2 reference), kit devices only.
* Two coupled 4-stage rings: the P ring o1p->o2p->o3p->o4p and the N ring o1n->..->o4n, each
* stage a Lab 1 delaycell whose pair 1 takes the previous stage and whose pair 2 latches its
* own outputs (couples the two rings in antiphase); the last stage feeds the first crossed
* (one inversion), so the 8 outputs are 45 deg apart, in lag order
*   o1p o2p o3p o4p o1n o2n o3n o4n   (= phases 0..7; phase k+4 is the complement of phase k).
* RF+ / RF- drive the injection tails of every stage (pair 1 / pair 2, antiphase).
* DL / DR: dummy cells at the ring ends (layout matching only): every gate to VSS except the
* loads' VBP to VDD, outputs to VDD -> no current, no load on the ring.
* XB: the bias (ilfd_bias.spice); VBP and VBN are also pins (monitor only, leave open).
* Include delaycell.spice (Lab 1) and ilfd_bias.spice beside this file.
.subckt ilfd VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP
* cell: VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
X1 VDD VSS o4n o4p o1p o1n o1p o1n RFP RFN VBN VBP delaycell
X2 VDD VSS o1p o1n o2p o2n o2p o2n RFP RFN VBN VBP delaycell
X3 VDD VSS o2p o2n o3p o3n o3p o3n RFP RFN VBN VBP delaycell
X4 VDD VSS o3p o3n o4p o4n o4p o4n RFP RFN VBN VBP delaycell
XDL VDD VSS VSS VSS VSS VSS VDD VDD VSS VSS VSS VDD delaycell
XDR VDD VSS VSS VSS VSS VSS VDD VDD VSS VSS VSS VDD delaycell
XB VDD VSS VBP VBN ilfd_bias
.ends ilfd

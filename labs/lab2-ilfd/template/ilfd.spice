* ilfd -- ring-array injection-locked divide-by-8 (Lab 2, student template).
* Two coupled 4-stage rings from the Lab 1 leaf (delaycell), 8 outputs 45 deg apart,
* RF+/RF- injected into every stage, a dummy cell at each ring end, the bias ilfd_bias
* inside the block (kit devices only: no ideal source, resistor or capacitor in here).
* Phases in lag order: o1p o2p o3p o4p o1n o2n o3n o4n.
* leaf pins: VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
.subckt ilfd VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP
* TODO: four ring cells X1..X4: cell k's pair 1 from cell k-1 (the last crossed into the
*       first: one inversion), pair 2 on the cell's own outputs, RF+/RF- on every cell
X1 VDD VSS TODO TODO TODO TODO o1p o1n RFP RFN VBN VBP delaycell
* TODO: X2, X3, X4
* TODO: the two dummies XDL, XDR (no current, no load on the ring)
* TODO: the bias instance XB of ilfd_bias
.ends ilfd

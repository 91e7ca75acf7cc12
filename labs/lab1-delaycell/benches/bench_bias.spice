* bench_bias.spice -- the bench's bias for the Lab 1 cell benches, included by every Lab 1
* cell bench after `.param vsw=.. vrfcm=.. rlen=..`.
* ---- bench bias ----
* The cell is biased exactly as it works in the array: VBP and VBN come from the array's own
* bias cell (Lab 2 reference ilfd_bias, kit devices only; the deck includes its netlist):
*  - VBP: gate of the triode PMOS loads M7/M8, set by a replica servo: a replica load carries
*    a poly target resistor's current at the same drop, so the loads' resistance follows it.
*  - VBN: gate of the DC mirror tails MT1/MT2 (mirror of the bias cell's MN2); the rest of the
*    tail current is the injection devices' current at the RF common mode VRFCM (0.8 V).
*  - node repcm: output common mode of a balanced cell = a replica cell with every input and
*    output tied to one node (pair 1 and pair 2 balanced, each load side one tail's half),
*    used by the benches as the input CM (self-consistent: the output CM the next stage sees).
VRFCM rfcm 0 {vrfcm}
XBIAS vdd 0 vbp vbn ilfd_bias
VSREP vdd vddrep 0
XREP vddrep 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
* ---- end bench bias ----

* bench_bias.spice -- the bench's bias for the Lab 1 cell benches, included by every Lab 1
* cell bench after `.param vsw=.. vrfcm=.. rlen=..`.
* ---- bench bias ----
* The cell is biased exactly as it works in the latch ring (ring4_lockrange.spice):
*  - VBP = 0 V fixed: the PMOS loads M7/M8 sit fully on, in triode (a resistor set by W/L).
*    No servo: in the ring the pairs switch hard, the swing is set by the load and the
*    clamp diodes, not by a replica loop. (Re-centring the band over PVT by trimming VBP
*    or the injection current is Lab 2's job.)
*  - VBN = 0 V fixed: the DC tails MT1/MT2 are off (minimum devices); the tail current is the
*    injection devices' current at the RF common mode VRFCM (0.8 V in the benches).
*  - node repcm: output common mode of a balanced cell = a replica cell with every input and
*    output tied to one node (pair 1 and pair 2 balanced, each load side one tail's half),
*    used by the benches as the input CM (self-consistent: the output CM the next stage sees).
VRFCM rfcm 0 {vrfcm}
VBPB vbp 0 0
VBNB vbn 0 0
VSREP vdd vddrep 0
XREP vddrep 0 repcm repcm repcm repcm repcm repcm rfcm rfcm vbn vbp delaycell
* ---- end bench bias ----

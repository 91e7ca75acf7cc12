* phases_ring4 -- the ILFD as a 4-cell latch ring of Lab 1 delay cells
* (wiring of labs/lab1-delaycell/benches/ring4_lockrange.spice), injection-
* locked by the RF drive at fin GHz; included into chain.spice.
* Cell k is driven by cell k-1 (the last stage crossed: one inversion), so
* o1p o2p o3p o4p o1n o2n o3n o4n are 8 phases, each lagging the one before
* by 45 deg at fin/8 = one input period: they are the prescaler's p0..p7
* (n0..n7 the complements).  Bias VBP/VBN fixed bench sources (vbp/vbn V),
* RF: RFP/RFN = vrfcm +- arf sin(2 pi fin t).  cw F per ring node is the
* wiring estimate of the schematic (0 with an extracted array).
* Fills: ilfd (netlist with .subckt delaycell) fin vrfcm arf cw vbp vbn vddi
.include @ILFD@
VRP rfp 0 dc @VRFCM@ sin(@VRFCM@ @ARF@ @FIN@e9)
VRN rfn 0 dc @VRFCM@ sin(@VRFCM@ -@ARF@ @FIN@e9)
VBP vbp 0 @VBP@
VBN vbn 0 @VBN@
VILFD vdd vddi 0
* cell: VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
XR1 vddi 0 p7 p3 p0 p4 p0 p4 rfp rfn vbn vbp delaycell
XR2 vddi 0 p0 p4 p1 p5 p1 p5 rfp rfn vbn vbp delaycell
XR3 vddi 0 p1 p5 p2 p6 p2 p6 rfp rfn vbn vbp delaycell
XR4 vddi 0 p2 p6 p3 p7 p3 p7 rfp rfn vbn vbp delaycell
* complements: nk = p(k+4 mod 8)
VN0 n0 p4 0
VN1 n1 p5 0
VN2 n2 p6 0
VN3 n3 p7 0
VN4 n4 p0 0
VN5 n5 p1 0
VN6 n6 p2 0
VN7 n7 p3 0
CW0 p0 0 @CW@
CW1 p1 0 @CW@
CW2 p2 0 @CW@
CW3 p3 0 @CW@
CW4 p4 0 @CW@
CW5 p5 0 @CW@
CW6 p6 0 @CW@
CW7 p7 0 @CW@
.ic v(p0)=@VDDI@ v(p4)=1.2

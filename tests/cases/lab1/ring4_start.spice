* ring4_start -- does a ring of four of a Lab 1 cell oscillate?  The ground truth the gain row's
* verdict is held against (tests/test_lab1.tcl, issue 48): the array's ring as the
* hand analysis models it (4 cells, one inversion, each cell's pair 2 latched on its own
* outputs, 20 fF per node for the wiring, RF pins at their DC level 0.8 V, the array's bias
* cell), kicked by a 50 uA, 1 ns current pulse into one node.
*   pp  peak-to-peak of cell 1's differential output over 120-150 ns (V)
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @LABS@
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @LABS@/lab2-ilfd/reference/ilfd_bias.spice
VRFCM rfcm 0 0.8
XBIAS vdd 0 vbp vbn ilfd_bias
X1 vdd 0 o4n o4p o1p o1n o1p o1n rfcm rfcm vbn vbp delaycell
X2 vdd 0 o1p o1n o2p o2n o2p o2n rfcm rfcm vbn vbp delaycell
X3 vdd 0 o2p o2n o3p o3n o3p o3n rfcm rfcm vbn vbp delaycell
X4 vdd 0 o3p o3n o4p o4n o4p o4n rfcm rfcm vbn vbp delaycell
C1p o1p 0 20f
C1n o1n 0 20f
C2p o2p 0 20f
C2n o2n 0 20f
C3p o3p 0 20f
C3n o3n 0 20f
C4p o4p 0 20f
C4n o4n 0 20f
Ik o1p 0 dc 0 pulse(0 50u 1n 0.1n 0.1n 1n 1000n)
.control
tran 20p 150n
let v1 = v(o1p) - v(o1n)
meas tran pp pp v1 from=120n to=150n
echo RESULT pp $&pp
quit
.endc
.end

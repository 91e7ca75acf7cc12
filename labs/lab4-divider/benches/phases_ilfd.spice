* phases_ilfd -- the ILFD array of Lab 2 (.subckt ilfd, schematic or
* extracted), injection-locked by the RF drive; included into chain.spice.
* Pins matched by name: VDD VSS RFP RFN P0..P7 N0..N7 (Pk lags P(k-1) by
* one input period), optional VBP VBN (fixed bench sources).  Lab 2's
* pin names are this contract.
* Fills: ilfd (netlist) fin vrfcm arf vbp vbn xilfd (instance line)
.include @ILFD@
VRP rfp 0 dc @VRFCM@ sin(@VRFCM@ @ARF@ @FIN@e9)
VRN rfn 0 dc @VRFCM@ sin(@VRFCM@ -@ARF@ @FIN@e9)
VBP vbp 0 @VBP@
VBN vbn 0 @VBN@
VILFD vdd vddi 0
@XILFD@

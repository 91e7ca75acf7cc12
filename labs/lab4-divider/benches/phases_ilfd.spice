* phases_ilfd -- the Lab 2 ILFD array (.subckt ilfd VDD VSS RFP RFN o1p o1n
* o2p o2n o3p o3n o4p o4n VBN VBP; schematic or the RC-extracted netlist of
* labs/lab2-ilfd/layout/flow.tcl rc), injection-locked by the RF drive of
* labs/lab2-ilfd/benches/ilfd_lock.spice (differential sine at RFP/RFN,
* vrfcm V DC, arf V peak per side); included into chain.spice.
* Phases in lag order o1p o2p o3p o4p o1n o2n o3n o4n = nets p0..p7 (pk
* lags p(k-1) by one input period); the prescaler's Nk is p(k+4)
* (chain.tcl prescaler_nets).  VBN/VBP are monitors, left open (vbnm vbpm).
* Start-up kick as in ilfd_lock.spice (.ic on o1p/o1n).
* Fills: ilfd (netlist) fin vrfcm arf vdd xilfd (instance line, chain.tcl)
.include @ILFD@
VRP rfp 0 dc @VRFCM@ sin(@VRFCM@ @ARF@ @FIN@e9)
VRN rfn 0 dc @VRFCM@ sin(@VRFCM@ -@ARF@ @FIN@e9)
VILFD vdd vddi 0
@XILFD@
.ic v(p0)=@VDD@ v(p4)=1.2

* divider.spice -- the whole divider (hierarchical schematic of the hand-over's
* `divider` block, pins of labs/lab5-handover/reference/divider.sym):
*   ILFD array (Lab 2, .subckt ilfd: labs/lab2-ilfd/reference/ilfd.spice with
*     ilfd_bias.spice and the Lab 1 delaycell.spice)
*   32/33 prescaler (Lab 3, .subckt prescaler: labs/lab3-prescaler/reference/prescaler.spice)
*   swallow/program counters (Lab 4, .subckt divider_counters: the routed
*     counters' power-aware netlist, openroad write_verilog -include_pwr_gnd
*     through lab4::vlog2spice -ports {clk rst_n s[0] s[1] s[2] mc out VDD VSS};
*     a build product, so not included here)
*   reset inverter: RST (active high, the prescaler's) -> RSTN (active low, the
*     counters'), the kit's sky130_fd_sc_hd__inv_2
* Wired as the chain benches wire them (labs/lab4-divider/benches/chain.spice,
* phases_ilfd.spice): the ILFD taps in lag order o1p o2p o3p o4p o1n o2n o3n o4n
* are phases p0..p7 on the prescaler's P0..P7, its Nk (complement of Pk) on
* p(k+4); the prescaler's OUT (fck) clocks the counters, the counters' mc sets
* the prescaler's modulus.  VBN/VBP of the ILFD are monitors, left open.
* Kit devices only (all inside the subcircuits and the kit cells).
* Include, before this file: the kit's sky130_fd_sc_hd.spice, delaycell.spice,
* ilfd_bias.spice, ilfd.spice, prescaler.spice and the counters' netlist
* (labs/lab5-handover/divider_flow.tcl does so for LVS).
.subckt divider VDD VSS RFP RFN S0 S1 S2 RST OUT
* ilfd: VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP
XILFD VDD VSS RFP RFN p0 p4 p1 p5 p2 p6 p3 p7 ILFD_VBN ILFD_VBP ilfd
* prescaler: VDD VSS P0..P7 N0..N7 MC RST OUT
XPRE VDD VSS p0 p1 p2 p3 p4 p5 p6 p7 p4 p5 p6 p7 p0 p1 p2 p3 MC RST FCK prescaler
* divider_counters: clk rst_n s[0] s[1] s[2] mc out VDD VSS
XCNT FCK RSTN S0 S1 S2 MC OUT VDD VSS divider_counters
* sky130_fd_sc_hd__inv_2: A VGND VNB VPB VPWR Y
XRSTINV RST VSS VSS VDD VDD RSTN sky130_fd_sc_hd__inv_2
.ends divider

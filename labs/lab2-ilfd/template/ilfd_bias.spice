* ilfd_bias -- bias for the ILFD ring (Lab 2, student template).  Kit devices only.
* Pins: VDD VSS VBP (gate of the leaf's PMOS loads) VBN (gate of the leaf's DC tails).
* Goal: the free-running frequency must follow an on-chip reference (e.g. a poly resistor,
* sky130_fd_pr__res_high_po_0p35) and not VDD, the MOS corner or the temperature, so that
* one band of at least 1.8-2.2 GHz locks at all 16 PVT points (ilfd_common_band).
.subckt ilfd_bias VDD VSS VBP VBN
* TODO: reference resistor, the loop or cell that sets VBP, the mirror that sets VBN,
*       a start-up circuit if the bias has a zero-current state
XTODO VBP VBN VDD VSS TODO
.ends ilfd_bias

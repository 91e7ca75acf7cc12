* ilfd_bias -- bias of the ILFD ring array (Lab 2 reference), kit devices only.
* Pins: VDD VSS VBP VBN
*   VBP: gate of the leaf's triode PMOS loads M7/M8.  VBN: gate of the leaf's DC tails MT1/MT2.
* Constant-gm (beta-multiplier) cell with the reference resistor in poly (res_high_po_0p35):
*   MP1 (diode, W/L = S1) and MP2 (4 x S1) carry equal currents (NMOS mirror MN1/MN2);
*   Vsg1 - Vsg2 = I R  ->  Vov1 = 2 (1 - 1/sqrt 4) / (k'p S1 R) = 1 / (k'p S1 R).
* VBP = VDD - Vsg1, so a load PMOS of the same L (0.15, the leaf's M7/M8) with W/L = S_L, gate
* at VBP, has the small-signal triode conductance k'p S_L Vov1 = (S_L/S1) / R: it follows the
* poly resistor instead of VDD, the PMOS corner and the mobility's temperature drift (the
* fixed-gate load follows all three, design-evidence.md).  L = 0.15 (the lowest |Vtp|) keeps
* VBP off its floor: measured (op) VBP 0.21-0.93 V over the 16 PVT points, 0.57 V at tt.
* VBN (MN2 diode, W/L 4/1) is the gate of the leaf's DC mirror tails MT1/MT2 (same L).
* Start-up: MS1 (long, always on) pulls SU high while no current flows; MS3 then pulls VBP
* low until MN2's current lifts VBN and MS2 pulls SU down again.
.subckt ilfd_bias VDD VSS VBP VBN
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1
XMP2 VBN VBP S2 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=4
XR1 VDD S2 VSS sky130_fd_pr__res_high_po_0p35 l=8
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMS3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
.ends ilfd_bias

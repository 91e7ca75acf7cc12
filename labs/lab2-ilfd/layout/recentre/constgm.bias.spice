* ilfd_bias -- the constant-gm bias of the ILFD ring array: the Lab 2 reference until issue 49,
* now the re-centring study's first column `constgm` (labs/lab2-ilfd/layout/NOTES-recentre.md;
* a study input of tools/ilfd_sizing_study.tcl -bias).  Kit devices only.
* Pins: VDD VSS VBP VBN
*   VBP: gate of the leaf's triode PMOS loads M7/M8.  VBN: gate of the leaf's DC tails MT1/MT2.
* Constant-gm (beta-multiplier) cell with the reference resistor in poly (res_high_po_0p35):
*   MP1 (diode, W/L = S1) and MP2 (4 x S1) carry equal currents (NMOS mirror MN1/MN2);
*   Vsg1 - Vsg2 = I R  ->  Vov1 = 2 (1 - 1/sqrt 4) / (k'p S1 R) = 1 / (k'p S1 R).
* VBP = VDD - Vsg1: a load PMOS with its gate at VBP has the small-signal triode conductance
* k'p S_L Vov (Vsd -> 0), which follows the poly resistor instead of VDD and the PMOS corner.
* But the loads work at a large Vsd (0.35 V at balance), where g = k'p S_L (Vov - Vsd/2): where
* k'p is low (hot, slow PMOS) the subtracted term shrinks and the loads get STRONGER.  With
* MP1/MP2 at the loads' L (0.15) the load conductance at Vsd 0.35 V was 1.20x its tt/27 C value
* at ss/1.62 V/125 C and 0.58-0.68x at the 1.98 V/-40 C corners (tools/ilfd_bias_op.tcl): the
* hot slow corner ran fast (the array locked /7 there at 1.8 GHz).
* MP1/MP2 at L = 0.18 (W scaled with L), R1 and MN1/MN2 re-tuned so that the load conductance
* and the DC tail current at tt/27 C are the L = 0.15 cell's (0.463 mS, 25.2 uA): the diode's
* |Vtp| at L = 0.18 is above the loads' (L = 0.15), so part of the loads' overdrive is that
* offset and a smaller part the 1/(k'p S1 R) term that grows where k'p falls.  Measured: load
* conductance 1.10x its tt/27 C value at ss/1.62 V/125 C, 0.72-0.77x at the cold 1.98 V
* corners, tt/27 C unchanged; the array now locks /8 at ss/1.62 V/125 C at 1.8 GHz.
* VBN (MN2 diode, L = 1, the leaf's DC tails MT1/MT2 4/1 mirror it 4/3.27).
* Start-up: MS1 (long, always on) pulls SU high while no current flows; MS3 then pulls VBP
* low until MN2's current lifts VBN and MS2 pulls SU down again.
.subckt ilfd_bias VDD VSS VBP VBN
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=0.60 L=0.18 nf=1
XMP2 VBN VBP S2 VDD sky130_fd_pr__pfet_01v8 W=2.40 L=0.18 nf=4
XR1 VDD S2 VSS sky130_fd_pr__res_high_po_0p35 l=8.43
XMN1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMS3 VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
.ends ilfd_bias

* ilfd_bias -- bias of the ILFD ring array (Lab 2 reference), kit devices only.
* Pins: VDD VSS VBP VBN
*   VBP: gate of the leaf's triode PMOS loads M7/M8.  VBN: gate of the leaf's DC tails MT1/MT2.
* Replica-servoed load bias (re-centring attempt 3 of issue 34, the reference since issue 49;
* the attempts and the constant-gm cell before it: labs/lab2-ilfd/layout/NOTES-recentre.md).
* Why a servo: a constant-gm cell holds the loads' small-signal conductance k'p S Vov (Vsd -> 0),
* but the loads work at a large drop, where g = k'p S (Vov - Vsd/2): where k'p is low (hot, slow
* PMOS) they got stronger and the ring ran fast; the array's band spread over PVT by more than
* the lock range is wide.  Here VBP is set so that a replica load carries, at a fixed fraction
* of VDD, the current of a poly target resistor: the loads' large-signal resistance follows the
* poly resistor instead of k'p.
* - Constant-gm core (MP1/MP2/R1/MN1/MN2, start-up MS1-MS3): VBN (the leaf's DC tails mirror
*   MN2 4/3.27, and the OTA tail).  Its diode node PB biases nothing else.
* - Bridge: VDD-XRA-8 units-VSS (target) against VDD-XMR-8 units-VSS (replica, gate VBP),
*   compared at the taps NT/MT 3 units down (inside the OTA's input range).  The replica then
*   has XRA's resistance at Vsd* = VDD XRA/(XRA + 8 units), about 0.15 VDD.
* - Symmetrical OTA (MI1/MI2, tail MT on VBN, mirrors MP3-MP6, MN7/MN8): VBP rises when MT > NT.
* - XMC: VBP to VDD, the loop's dominant pole; VBP moves with VDD like the loads' sources.
* XRA's length sets the ring's speed: Lab 1 hand_sizing.tcl sizes the loads from VBP at tt, with
* k_ls calibrated on the array's measured tt band.
.subckt ilfd_bias VDD VSS VBP VBN
* constant-gm core: VBN
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.60 L=0.18 nf=1
XMP2 VBN PB S2 VDD sky130_fd_pr__pfet_01v8 W=2.40 L=0.18 nf=4
XR1 VDD S2 VSS sky130_fd_pr__res_high_po_0p35 l=8.43
XMN1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMS3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
* bridge: reference arm RA (target) + 8 unit resistors; replica arm XMR + 8 unit resistors; taps after 3 units
XRA VDD N VSS sky130_fd_pr__res_high_po_0p35 l=6.7
XRN1 N N1 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN2 N1 N2 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN3 N2 NT VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN4 NT N4 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN5 N4 N5 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN6 N5 N6 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN7 N6 N7 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRN8 N7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XMR M VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1
* symmetrical OTA: VBP rises when MT > NT
XRM1 M M1 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM2 M1 M2 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM3 M2 MT VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM4 MT M4 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM5 M4 M5 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM6 M5 M6 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM7 M6 M7 VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XRM8 M7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.75
XMI1 X1 NT T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMI2 X2 MT T VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XMT T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XMP3 X1 X1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMP4 X2 X2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMP5 VBP X2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMP6 Y X1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
XMN7 Y Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMN8 VBP Y VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
* VBP decoupling to VDD (dominant pole)
XMC VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=5 nf=1
.ends ilfd_bias

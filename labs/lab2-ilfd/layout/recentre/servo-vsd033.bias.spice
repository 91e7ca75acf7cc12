* ilfd_bias -- re-centring attempt `servo-vsd033` (issue 34; labs/lab2-ilfd/layout/NOTES-recentre.md):
* replica-servoed load bias: the replica held at about a fifth of VDD (XRA : 8 units = 1 : 2.1),
* its target resistor XRA chosen so that VBP at tt is the reference's (the same centre).
* Not the reference: a study input of tools/ilfd_sizing_study.tcl -bias (drawn by layout_bias.tcl,
* checked and RC-extracted with the reference leaf and array).
* Constant-gm core as the reference's (its diode node PB now only biases VBN); VBP comes from a
* symmetrical OTA that servos a replica load (XMR, gate VBP) so that it carries the same current
* at the same drop as the target resistor XRA: the bridge VDD-XRA-8 units-VSS against
* VDD-XMR-8 units-VSS, compared at the taps NT/MT (3 units down, inside the OTA's input range).
* The replica then has the resistance of XRA at Vsd* = VDD XRA/(XRA + 8 units).  XMC: VBP to VDD
* (the loop's dominant pole; VBP moves with VDD like the loads' sources).
.subckt ilfd_bias VDD VSS VBP VBN
* constant-gm core: VBN (DC tails, OTA tail)
XMP1 PB PB VDD VDD sky130_fd_pr__pfet_01v8 W=0.60 L=0.18 nf=1
XMP2 VBN PB S2 VDD sky130_fd_pr__pfet_01v8 W=2.40 L=0.18 nf=4
XR1 VDD S2 VSS sky130_fd_pr__res_high_po_0p35 l=8.43
XMN1 PB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMN2 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.27 L=1 nf=1
XMS1 SU VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XMS2 SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XMS3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
* bridge: reference arm RA (target) + 8 unit resistors; replica arm XMR + 8 unit resistors; taps after 3 units
XRA VDD N VSS sky130_fd_pr__res_high_po_0p35 l=9.1
XRN1 N N1 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN2 N1 N2 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN3 N2 NT VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN4 NT N4 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN5 N4 N5 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN6 N5 N6 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN7 N6 N7 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRN8 N7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XMR M VBP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
* symmetrical OTA: VBP rises when MT > NT
XRM1 M M1 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM2 M1 M2 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM3 M2 MT VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM4 MT M4 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM5 M4 M5 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM6 M5 M6 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM7 M6 M7 VSS sky130_fd_pr__res_high_po_0p35 l=4.71
XRM8 M7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=4.71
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

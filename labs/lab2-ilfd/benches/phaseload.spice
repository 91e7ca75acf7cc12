* phaseload -- the Lab 3 prescaler's input as one ILFD tap sees it (kit devices only).
* Used by the Lab 2 deck on every phase (ilfd_lock.spice; Lab 1's delay row runs it on its ring),
* so that the leaf is sized and measured against the load it drives in the divider.
.subckt phaseload PH VDDL
* The Lab 3 prescaler's input as one ILFD tap sees it (kit devices, the
* reference's sizes).  The prescaler restores every phase with its own
* CML-to-CMOS converter (tail, NMOS pair, PMOS mirror, inverter); a tap drives
* the P input of one converter (pair device with its drain on the mirror's
* diode CA) and the N input of another (nk = p(k+4); drain on the high-gain
* node CO: Miller).  Both roles are modelled by a converter replica; the other
* input of each replica is VR, the tap's own mean (long PMOS into a MOS
* capacitor), standing in for the complementary tap.  XCWR: the prescaler's
* input wiring and its Miller share after RC extraction (measured 24 fF per
* tap on the extracted prescaler vs 7.8 fF on its schematic, 2 GHz, tt).
* Supplied from VDDL, so that IDD is the ILFD's alone.
XMBP NB 0 VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1
XMBN NB NB 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
XTA TA NB 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1
XAA CAA PH TA 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XAB COA VR TA 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XALA CAA CAA VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XALB COA CAA VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XAIP OA COA VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XAIN OA COA 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XTB TB NB 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1
XBA CAB VR TB 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XBB COB PH TB 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XBLA CAB CAB VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XBLB COB CAB VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XBIP OB COB VDDL VDDL sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XBIN OB COB 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
XRF VR 0 PH VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XCF 0 VR 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=1.5 nf=1
XCWR 0 PH 0 0 sky130_fd_pr__nfet_01v8 W=1.1 L=1 nf=1
.ends phaseload

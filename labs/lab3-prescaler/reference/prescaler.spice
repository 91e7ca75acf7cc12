* prescaler.spice -- phase-switching 32/33 prescaler (Lab 3 reference)
*
* Pins: VDD VSS P0..P7 N0..N7 (ILFD phases, differential CML levels; Pk lags
*       P(k-1) by one input period Tin = 45 deg at fin/8), MC (1 -> /33),
*       RST (active high, asynchronous), OUT (fin/32 or fin/33, CMOS, to the counters)
*
* Architecture
*  1. one CML-to-CMOS converter per phase (NMOS pair, PMOS mirror, a small
*     inverter on the mirror output CO and a driver inverter): PHk = Pk
*     restored.  Each ILFD tap sees only the gate of one pair device, so no
*     select change can join two taps (a transmission-gate mux did: during a
*     step it tied two ring nodes together for ~4 Tin and pulled the ring).
*  2. 8:1 logic mux (AND-OR, kit cells): MX = OR_k (PHk & SELk); MXB0 = not MX
*     (nor of the two nand4 halves), MX = its inverse (clock buffer).
*  3. divide-by-4: 2-bit Johnson counter Q1,Q2 clocked by MX rising; OUT = Q2.
*  4. phase-change enable: MCL = MC sampled on the falling edge of the /4
*     output (mid output period, MC from the counters is settled);
*     STEP = MCL & Q1 & !Q2 is high for exactly one MX period, the one that
*     ends with the rising edge of OUT.
*  5. phase pointer, make-before-break:
*       R (one-hot, 8 FFs, MX rising)   : R <= STEP ? rotate(R) : R   (k -> k+1, the lagging phase)
*       C (copy, one FF per phase)      : Ck <= Rk on the falling edge of
*                                         PH(k+1), the lagging restored phase
*     Reset selects phase 6 (R6 = 1, C = 0), so the wrap 7 -> 0 comes in the
*     first periods of a short bench.
*       SELk = Rk | Ck
*     At the step edge (PHk rising) R adds phase k+1 while C still holds k:
*     the mux ORs PHk and PHk+1, identical to PHk until PHk falls (window
*     4 Tin after the edge).  The falling edge of PHk+1 (1 Tin after PHk
*     fell) copies Rk = 0 into Ck and drops phase k while both phases are
*     low (window 3 Tin).  Ck is clocked from its own lagging phase, not
*     from the mux output: its path (converter, flop, SEL) is short, and Rk
*     changes only on MX edges at phases k-1 or k, 5-6 Tin away from the
*     edge of PHk+1 that samples it.  The period that contains the step is
*     9 Tin: 3*8 + 9 = 33.
*  Slow logic: sky130_fd_sc_hd cells by reference; the bench includes the
*  kit's sky130_fd_sc_hd.spice (needs the combined model lib, scale=1u).
*  Internal nets SEL0..SEL7 (active-high select) and PH0..PH7 (the restored
*  phases, the mux inputs: the bench times each step's window at them) are
*  probed by the bench.
*
.subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT
* ---- bias: long PMOS (gate at VSS) into an NMOS diode; NB is shared by the 8 converters
XMBP NB VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2
XMBN NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
* ---- one CML-to-CMOS converter per phase (isolates the ILFD taps: each
*      tap sees only the gate of one pair device): NMOS pair, PMOS mirror
*      (CO follows Pk), a small inverter on the weak node CO and a driver
*      inverter beside it: PHk (= Pk restored) drives the wire to the logic
XCT0 TAIL0 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA0 CA0 P0 TAIL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB0 CO0 N0 TAIL0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA0 CA0 CA0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB0 CO0 CA0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP0 PHB0 CO0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN0 PHB0 CO0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP0 PH0 PHB0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN0 PH0 PHB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT1 TAIL1 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA1 CA1 P1 TAIL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB1 CO1 N1 TAIL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA1 CA1 CA1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB1 CO1 CA1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP1 PHB1 CO1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN1 PHB1 CO1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP1 PH1 PHB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN1 PH1 PHB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT2 TAIL2 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA2 CA2 P2 TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB2 CO2 N2 TAIL2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA2 CA2 CA2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB2 CO2 CA2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP2 PHB2 CO2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN2 PHB2 CO2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP2 PH2 PHB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN2 PH2 PHB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT3 TAIL3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA3 CA3 P3 TAIL3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB3 CO3 N3 TAIL3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA3 CA3 CA3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB3 CO3 CA3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP3 PHB3 CO3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN3 PHB3 CO3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP3 PH3 PHB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN3 PH3 PHB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT4 TAIL4 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA4 CA4 P4 TAIL4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB4 CO4 N4 TAIL4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA4 CA4 CA4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB4 CO4 CA4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP4 PHB4 CO4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN4 PHB4 CO4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP4 PH4 PHB4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN4 PH4 PHB4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT5 TAIL5 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA5 CA5 P5 TAIL5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB5 CO5 N5 TAIL5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA5 CA5 CA5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB5 CO5 CA5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP5 PHB5 CO5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN5 PHB5 CO5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP5 PH5 PHB5 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN5 PH5 PHB5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT6 TAIL6 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA6 CA6 P6 TAIL6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB6 CO6 N6 TAIL6 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA6 CA6 CA6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB6 CO6 CA6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP6 PHB6 CO6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN6 PHB6 CO6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP6 PH6 PHB6 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN6 PH6 PHB6 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCT7 TAIL7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XCA7 CA7 P7 TAIL7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCB7 CO7 N7 TAIL7 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XCLA7 CA7 CA7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCLB7 CO7 CA7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIP7 PHB7 CO7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCIN7 PHB7 CO7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XCDP7 PH7 PHB7 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XCDN7 PH7 PHB7 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
* ---- 8:1 logic mux (AND-OR): MX = OR_k (PHk & SELk); make-before-break is a true OR
XA0 PH0 SEL0 VSS VSS VDD VDD TN0 sky130_fd_sc_hd__nand2_2
XA1 PH1 SEL1 VSS VSS VDD VDD TN1 sky130_fd_sc_hd__nand2_2
XA2 PH2 SEL2 VSS VSS VDD VDD TN2 sky130_fd_sc_hd__nand2_2
XA3 PH3 SEL3 VSS VSS VDD VDD TN3 sky130_fd_sc_hd__nand2_2
XA4 PH4 SEL4 VSS VSS VDD VDD TN4 sky130_fd_sc_hd__nand2_2
XA5 PH5 SEL5 VSS VSS VDD VDD TN5 sky130_fd_sc_hd__nand2_2
XA6 PH6 SEL6 VSS VSS VDD VDD TN6 sky130_fd_sc_hd__nand2_2
XA7 PH7 SEL7 VSS VSS VDD VDD TN7 sky130_fd_sc_hd__nand2_2
XGA TN0 TN1 TN2 TN3 VSS VSS VDD VDD MXG0 sky130_fd_sc_hd__nand4_2
XGB TN4 TN5 TN6 TN7 VSS VSS VDD VDD MXG1 sky130_fd_sc_hd__nand4_2
XI1 MXG0 MXG1 VSS VSS VDD VDD MXB0 sky130_fd_sc_hd__nor2_4
XI2 MXB0 VSS VSS VDD VDD MX sky130_fd_sc_hd__clkinv_8
* ---- reset
XIR RST VSS VSS VDD VDD RB sky130_fd_sc_hd__inv_2
* ---- divide-by-4 (Johnson), OUT = Q2
XF1 MX Q2B RB VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
XF2 MX Q1 RB VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
XIQ2 Q2 VSS VSS VDD VDD Q2B sky130_fd_sc_hd__inv_1
XBO Q2 VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
* ---- phase-change enable: MC sampled on the falling edge of OUT (rising Q2B)
XFE Q2B MC RB VSS VSS VDD VDD MCL sky130_fd_sc_hd__dfrtp_1
XST MCL Q1 Q2B VSS VSS VDD VDD STEP sky130_fd_sc_hd__and3_1
* ---- phase pointer R (MX rising) and copy C (MX falling = MXB0 rising)
XMR0 R0 R7 STEP VSS VSS VDD VDD DR0 sky130_fd_sc_hd__mux2_1
XR0 MX DR0 RB VSS VSS VDD VDD R0 sky130_fd_sc_hd__dfrtp_1
XC0 PH1 R0 RB VSS VSS VDD VDD C0 sky130_fd_sc_hd__dfrtn_1
XS0 R0 C0 VSS VSS VDD VDD SELB0 sky130_fd_sc_hd__nor2_2
XSI0 SELB0 VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__inv_2
XMR1 R1 R0 STEP VSS VSS VDD VDD DR1 sky130_fd_sc_hd__mux2_1
XR1 MX DR1 RB VSS VSS VDD VDD R1 sky130_fd_sc_hd__dfrtp_1
XC1 PH2 R1 RB VSS VSS VDD VDD C1 sky130_fd_sc_hd__dfrtn_1
XS1 R1 C1 VSS VSS VDD VDD SELB1 sky130_fd_sc_hd__nor2_2
XSI1 SELB1 VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__inv_2
XMR2 R2 R1 STEP VSS VSS VDD VDD DR2 sky130_fd_sc_hd__mux2_1
XR2 MX DR2 RB VSS VSS VDD VDD R2 sky130_fd_sc_hd__dfrtp_1
XC2 PH3 R2 RB VSS VSS VDD VDD C2 sky130_fd_sc_hd__dfrtn_1
XS2 R2 C2 VSS VSS VDD VDD SELB2 sky130_fd_sc_hd__nor2_2
XSI2 SELB2 VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__inv_2
XMR3 R3 R2 STEP VSS VSS VDD VDD DR3 sky130_fd_sc_hd__mux2_1
XR3 MX DR3 RB VSS VSS VDD VDD R3 sky130_fd_sc_hd__dfrtp_1
XC3 PH4 R3 RB VSS VSS VDD VDD C3 sky130_fd_sc_hd__dfrtn_1
XS3 R3 C3 VSS VSS VDD VDD SELB3 sky130_fd_sc_hd__nor2_2
XSI3 SELB3 VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__inv_2
XMR4 R4 R3 STEP VSS VSS VDD VDD DR4 sky130_fd_sc_hd__mux2_1
XR4 MX DR4 RB VSS VSS VDD VDD R4 sky130_fd_sc_hd__dfrtp_1
XC4 PH5 R4 RB VSS VSS VDD VDD C4 sky130_fd_sc_hd__dfrtn_1
XS4 R4 C4 VSS VSS VDD VDD SELB4 sky130_fd_sc_hd__nor2_2
XSI4 SELB4 VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__inv_2
XMR5 R5 R4 STEP VSS VSS VDD VDD DR5 sky130_fd_sc_hd__mux2_1
XR5 MX DR5 RB VSS VSS VDD VDD R5 sky130_fd_sc_hd__dfrtp_1
XC5 PH6 R5 RB VSS VSS VDD VDD C5 sky130_fd_sc_hd__dfrtn_1
XS5 R5 C5 VSS VSS VDD VDD SELB5 sky130_fd_sc_hd__nor2_2
XSI5 SELB5 VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__inv_2
XMR6 R6 R5 STEP VSS VSS VDD VDD DR6 sky130_fd_sc_hd__mux2_1
XR6 MX DR6 RB VSS VSS VDD VDD R6 sky130_fd_sc_hd__dfstp_1
XC6 PH7 R6 RB VSS VSS VDD VDD C6 sky130_fd_sc_hd__dfrtn_1
XS6 R6 C6 VSS VSS VDD VDD SELB6 sky130_fd_sc_hd__nor2_2
XSI6 SELB6 VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__inv_2
XMR7 R7 R6 STEP VSS VSS VDD VDD DR7 sky130_fd_sc_hd__mux2_1
XR7 MX DR7 RB VSS VSS VDD VDD R7 sky130_fd_sc_hd__dfrtp_1
XC7 PH0 R7 RB VSS VSS VDD VDD C7 sky130_fd_sc_hd__dfrtn_1
XS7 R7 C7 VSS VSS VDD VDD SELB7 sky130_fd_sc_hd__nor2_2
XSI7 SELB7 VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__inv_2
.ends prescaler

* prescaler.spice -- phase-switching 32/33 prescaler (Lab 3, student template)
*
* Pins (keep this order): VDD VSS P0..P7 N0..N7 (ILFD phases, differential CML,
* common mode ~1.45 V, 0.35-0.7 V single-ended swing; Pk lags P(k-1) by one
* input period Tin), MC (1 -> divide by 33), RST (active high), OUT (CMOS).
* Kit devices only (sky130_fd_pr__nfet_01v8 / pfet_01v8) and sky130_fd_sc_hd
* cells by reference (the bench includes the kit's sky130_fd_sc_hd.spice; read
* each cell's port order from its .subckt line).  No ideal element inside.
* Name the active-high select of phase k SEL<k> (SEL0..SEL7): the bench
* measures the timing margin of every phase step on these nets.
*
.subckt prescaler VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 N0 N1 N2 N3 N4 N5 N6 N7 MC RST OUT
* ---- 8:1 mux, phase 0 shown (transmission gates on P and N)
XTPN0 MXP SEL0 P0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTPP0 MXP SELB0 P0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XTNN0 MXN SEL0 N0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XTNP0 MXN SELB0 N0 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
* TODO: phases 1..7
* TODO: CML-to-CMOS converter MXP/MXN -> MX (level restoring, rises with the phase)
* TODO: divide-by-4 clocked by MX, OUT = its output
* TODO: phase-change enable clocked from the divide-by-4 output, MC
* TODO: phase pointer (one-hot) stepping to the lagging phase, reset by RST,
*       glitch-free: change the select only while old and new phase agree
.ends prescaler

# Lab 1 benches (templates)

Placeholders filled by Tcl `string map` (see `run_bench.tcl`): `@MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@`,
`@SEED@ @RUNS@` (offset MC), `@FIN@ @ARF@ @TSTOP@` (ring4_freerun). Each deck prints `RESULT key value`.

    tclsh run_bench.tcl delaycell_dcgain.spice     build/x tt 1.8 27            -> gain, gain_db, idd, vbn, vbp
    tclsh run_bench.tcl delaycell_delay.spice      build/x ss 1.62 125          -> tpd_ps, tphl_ps, tplh_ps
    tclsh run_bench.tcl delaycell_offset_mc.spice  build/x tt_mm 1.8 27 "" 1 30 -> offset_mean/sigma/max_mv, runs
    tclsh run_bench.tcl ring4_freerun.spice        build/x tt 1.8 27 "" 1 30 FIN=2e9 ARF=0.5 TSTOP=300

Offset MC: `setseed @SEED@` then `mc_source` per run re-draws the tt_mm mismatch; same seed gives
identical numbers, another seed differs (checked).

## Bias (same block in every bench, text in bias_block.txt)
A replica cell (pair 1 steered to OUTN, pair 2 to OUTP: each load side carries one tail current
i_t) and a poly reference (sky130_fd_pr__res_high_po_0p35, l=10 um, held at VSW=0.35 V):
- VBN servo: replica supply current = 2*VSW/Rpoly, so i_t tracks the poly resistor.
- VBP servo: replica OUTN = VDD - VSW, so the load's drop at i_t is VSW: R_load(balance) = Rpoly.
The servo amplifiers are ideal B sources behind a 1 Meg/10 pF low-pass (slow: the bias is DC;
a transient starts from the operating point, do not use `uic`). On silicon: two 5-transistor OTAs.
Known limit: the replica's injection devices sit at the RF common mode, while a 1 V peak RF swing
raises the mean injection current (+42 % ring current at tt) and the oscillation frequency (x1.15).

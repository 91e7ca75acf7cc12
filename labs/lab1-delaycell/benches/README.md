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

## Lock range (ring4_lockrange.spice + lockrange_bisect.tcl)
`ring4_lockrange.spice`: one fin per run. Extra placeholders `@VRFCM@ @VSW@ @RLEN@ @CW@` (wiring C per
ring node, ideal, bench only) `@TSTEP@`. RESULT amp_v, nrise, per_err_pct (last 20 output cycles vs
8/fin), drift_deg (max-min output phase against the input grid over those cycles; one input cycle =
45 deg, so /7 or /9 slips show), pullin_ns, lock (|per_err| < 0.1 % and drift < 20 deg and >= 60
cycles), idd_ring_ma, idd_total_ma. Rising crossings are counted with 50 mV hysteresis (a stalled
ring otherwise "oscillates" on numerical noise).

    tclsh lockrange_bisect.tcl build/lr tt 1.8 27 -fc 2.0e9 -lo 1.5e9 -hi 2.6e9 -tol 10e6 -tstop 400 CW=0
      -> RESULT lock_lo_ghz / lock_hi_ghz / unlock_below_ghz / unlock_above_ghz / pullin_lo_ns / pullin_hi_ns

Parallel bisection (-jobs/2 points per edge per step, 8 jobs ~25-45 s a step). It assumes a contiguous
band around the start point; isolated locked points outside a slipping gap were seen (exploration),
so a grid check of the reported band is worth doing at sign-off.
Measured (committed cell, tt/1.8/27, CW=0, VRFCM 0.8, ARF 0.5): 1.9625-2.0375 GHz, 91 s wall.
With CW=15f the same cell did not lock at 1.72/1.94/2.00/2.16/2.38 GHz.

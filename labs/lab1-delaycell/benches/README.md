# Lab 1 benches

Templates with `@KEY@` placeholders, filled by `ivdl::spice::deck` (lib).
`@MODELLIB@` and `@BENCHDIR@` are filled by the lib; the graders and scripts
give the rest.  Every deck prints `RESULT key value` lines.  By hand:

    tclsh tools/run_bench.tcl labs/lab1-delaycell/benches/delaycell_dcgain.spice ss 1.62 125 \
        DUT=labs/lab1-delaycell/reference/delaycell.spice

| deck | measures | RESULT keys |
|---|---|---|
| `delaycell_dcgain.spice` | DC gain of one cell (pair 2 latched on its own outputs, as in the ring), loaded by an identical cell: a DC servo finds the balanced point (vod = 0) and an AC analysis there gives A(0); monostable (A(0) > 0): gain = A(0); bistable: gain = 2 L / trip width, L the level of a latched identical cell, the trips the folds of the DC transfer at that level's CM (the servo sweeps vod out to -L and +L; a trip past 2 V reads 2 V); a trip past L (the ring stalls) gives a gain under 1 | `gain a0 bistable idd vid_bal_mv vbn vbp vocm`; bistable: `level_mv trip_up_mv trip_down_mv` |
| `delaycell_offset_mc.spice` | mismatch-only Monte Carlo (`setseed @SEED@`, `mc_source` per run, `tt_mm`): offset = mean of the two trip points | `offset_mean_mv offset_sigma_mv offset_max_mv runs` |
| `ring4_lockrange.spice` | the 4-stage latch ring (8 phases) at one fin: lock = mean period over the last 20 output cycles within 0.1 % of 8/fin AND output-to-input phase drift < 20°, ≥ 60 cycles; crossings counted with 50 mV hysteresis | `lock per_err_pct drift_deg pullin_ns amp_v nrise idd_ring_ma idd_total_ma` |
| `kit_vth_mismatch.spice` | σVth of one nfet and one pfet from the kit's mismatch models | `sigma_vth_n_mv sigma_vth_p_mv runs` |
| `kit_polyres.spice` | the poly reference resistor at −40/27/125 °C in one resistor section | `r_-40 r_27 r_125` |

`bench_bias.spice` is included by the cell benches: VBP and VBN from the
array's own bias cell (Lab 2 `reference/ilfd_bias.spice`, kit devices; each
cell deck includes it) and RF pins at 0.8 V, i.e. the cell biased as in the
array (hand-analysis.md, section 7, says why a tracking bias is needed).
The delay row is measured on the ring the cells make (`delay_ring.tcl`): four
of the cell in the reference array's netlist (`labs/lab2-ilfd/reference/ilfd.spice`,
two coupled 4-stage rings, one inversion) on the array's bias cell, RF at DC,
run by the Lab 2 deck (`labs/lab2-ilfd/benches/ilfd_lock.spice`): every phase
loaded by the prescaler's input (Lab 3's CML-to-CMOS converters as kit devices,
`phaseload.spice`) and by the wiring C the leaf does not carry itself, per
phase node: `ilfd::sch_c` on the schematic (the leaf's own junction and wiring C
and the phase track), `ilfd::track_c` on the RC-extracted leaf (the track
alone).  Both are measured on the reference by `tools/phase_wiring.tcl` and kept
in `labs/lab2-ilfd/benches/phase_wiring.tcl`.  The figure is T/8, T the ring's
free-running period over the second half of a 100 ns run: four stages and one
inversion make half a period.  `tests/test_figures.tcl` holds every row against
the RC-extracted array running free at the same corner (within 4 %).

`lockrange_bisect.tcl OUTDIR CORNER VDD TEMP ?options? ?KEY=VAL?` finds both
lock edges by parallel bisection on the lib's job pool; it assumes a
contiguous band around its start point, so check the reported band on a grid
at sign-off.

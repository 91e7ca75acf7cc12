# Re-centring the ILFD (issues 34 and 49): analysis and attempts

The rows: `ilfd_lock_range` (lock /8 over at least 1.6-2.4 GHz at tt) and `ilfd_common_band`
(a band of at least 1.8-2.2 GHz locked at all 16 PVT points: ss/ff/sf/fs × 1.62/1.98 V ×
−40/125 °C), both on the RC-extracted array under the Lab 2 bench's load (`phaseload` on every
tap).  This note is written by `tclsh tools/ilfd_attempts.tcl -md FILE` from the saved study
reports in `recentre/`; a test regenerates it and compares.  The first column, `constgm`, is the
constant-gm bias that was the reference until issue 49 (`recentre/constgm.bias.spice`); the
last, attempt 3 `servo-vsd026-slow`, is the reference's bias since
(`labs/lab2-ilfd/reference/ilfd_bias.spice`).

## How each attempt was measured

One swept-injection run per point, the Lab 2 grader's bench (`ilfd_lock.spice`, down
3.4-1.4 GHz at 2 GHz/µs, 20 ps max step, KLU, one ngspice thread; `benches/README.md` holds it
against the fixed-frequency bench), on the array drawn by the reference layout script with the
attempt's bias cell, checked by Magic DRC and LVS with sizes and RC-extracted:
`tools/ilfd_sizing_study.tcl NAME -bias BIAS -points "tt 1.8 27 + the 16" -swept 1 >
recentre/NAME.txt` (BIAS: `recentre/NAME.bias.spice`; for attempt 3, the reference's).
`recentre/bias_op.txt` is `tools/ilfd_bias_op.tcl` on the same bias files (bias cell alone:
VBP, and one leaf load's conductance at Vsd 0.35 V at every point).  A report's first line
names the study's own run folder.

## Per point: the locked band, GHz

| point | constgm | servo-vsd033 | servo-vsd026 | servo-vsd026-slow |
|---|---|---|---|---|
| tt_1.8V_27C | 1.978-3.236 | 1.868-3.140 | 1.577-2.894 | 1.420-2.724 |
| ss_1.62V_-40C | 1.681-2.773 | 1.994-3.053 | 1.531-2.678 | 1.410-2.498 |
| ss_1.62V_125C | 2.442-3.027 | 2.025-2.731 | 1.613-2.455 | 1.407-2.268 |
| ss_1.98V_-40C | 1.989-3.301 | 1.800-3.191 | 1.443-2.862 | 1.408-2.683 |
| ss_1.98V_125C | 2.460-3.304 | 1.784-2.842 | 1.452-2.560 | 1.410-2.407 |
| ff_1.62V_-40C | 1.587-2.970 | 2.218-3.400 | 1.899-3.360 | 1.734-3.175 |
| ff_1.62V_125C | 2.359-3.380 | 2.054-3.179 | 1.807-2.983 | 1.607-2.792 |
| ff_1.98V_-40C | 1.955-3.400 | 2.275-3.400 | 2.006-3.400 | 1.871-3.400 |
| ff_1.98V_125C | 2.371-3.400 | 1.987-3.334 | 1.789-3.134 | 1.639-2.977 |
| sf_1.62V_-40C | 1.542-2.930 | 2.130-3.400 | 1.698-3.140 | 1.548-2.965 |
| sf_1.62V_125C | 2.278-3.295 | 1.990-3.097 | 1.654-2.820 | 1.468-2.637 |
| sf_1.98V_-40C | 1.928-3.400 | 2.107-3.400 | 1.771-3.370 | 1.642-3.181 |
| sf_1.98V_125C | 2.344-3.400 | 1.897-3.207 | 1.638-2.955 | 1.488-2.784 |
| fs_1.62V_-40C | 1.528-2.683 | 1.824-2.966 | 1.519-2.701 | 1.408-2.504 |
| fs_1.62V_125C | 2.438-3.102 | 1.946-2.744 | 1.651-2.531 | 1.424-2.348 |
| fs_1.98V_-40C | 1.734-3.124 | 1.735-3.150 | 1.488-2.908 | 1.410-2.743 |
| fs_1.98V_125C | 2.337-3.302 | 1.741-2.849 | 1.511-2.643 | 1.402-2.494 |
| **tt band (row: 1.6-2.4 GHz)** | 1.978-3.236 | 1.868-3.140 | 1.577-2.894 | 1.420-2.724 |
| **common band of the 16 PVT points (row: 1.8-2.2 GHz)** | 2.460-2.683 | 2.275-2.731 | 2.006-2.455 | 1.871-2.268 |
| bands scaled by 1/s fit the common row for s in (empty: no re-centring alone fits) | 1.367-1.220 (empty) | 1.264-1.241 (empty) | 1.114-1.116 | 1.039-1.031 (empty) |
| highest low edge | ss_1.98V_125C | ff_1.98V_-40C | ff_1.98V_-40C | ff_1.98V_-40C |
| lowest high edge | fs_1.62V_-40C | ss_1.62V_125C | ss_1.62V_125C | ss_1.62V_125C |
| load conductance at Vsd 0.35 V over the 16 points, /tt (bias_op.txt) | 0.476-1.341 | 0.886-1.188 | 0.894-1.140 | 0.888-1.145 |
| Lab 1 hand sizing at this bias: k_ls from the tt band | 0.1305 | 0.1252 | 0.1265 | 0.129 |
| ... the load width it derives, µm (drawn: 5.00) | 4.00 | 4.00 | 4.50 | 5.00 |
| worst current at 2.0 GHz, mA (row: 2) | 1.874 (ff_1.98V_125C) | 1.997 (ff_1.98V_-40C) | 1.827 (ff_1.98V_-40C) | 1.725 (ff_1.98V_-40C) |

A band that reads 3.400 at its top was locked where the sweep starts (it may reach higher); one
that reads within a few MHz of 1.4 at its bottom, where the sweep ends.

- **constgm**: ilfd_lock_range FAIL (1.978-3.236 GHz), ilfd_common_band FAIL (2.460-2.683 GHz), ilfd_current PASS (1.874 mA)
- **servo-vsd033**: ilfd_lock_range FAIL (1.868-3.140 GHz), ilfd_common_band FAIL (2.275-2.731 GHz), ilfd_current PASS (1.997 mA)
- **servo-vsd026**: ilfd_lock_range PASS (1.577-2.894 GHz), ilfd_common_band FAIL (2.006-2.455 GHz), ilfd_current PASS (1.827 mA)
- **servo-vsd026-slow**: ilfd_lock_range PASS (1.420-2.724 GHz), ilfd_common_band FAIL (1.871-2.268 GHz), ilfd_current PASS (1.725 mA)

## Analysis

- **Re-centring alone cannot meet the common band with the constant-gm bias's spread.**  Scale every
  band by 1/s (a slower or faster ring, same spread): the common row needs the highest low edge
  ≤ 1.8 GHz and the lowest high edge ≥ 2.2 GHz, i.e. s in the row "bands scaled by 1/s" of
  the table.  For `constgm` that interval is empty: its hot bands (low edges up to
  2.460 GHz at ss/1.98 V/125 °C) lie above its cold ones (high edge
  2.683 GHz at fs/1.62 V/−40 °C).  The frequency moves over PVT by
  more than the lock range is wide; the spread has to shrink first.
- **Why `constgm` spreads.**  A constant-gm bias holds the loads' small-signal
  conductance k'p S Vov, but the loads work at a large drop, where the conductance is
  k'p S (Vov − Vsd/2): where k'p is low (hot, slow PMOS) the subtracted term shrinks and the
  ring runs fast (`NOTES-history.md`); the load conductance at Vsd 0.35 V spans the row
  "load conductance" of the table over the 16 points.
- **Attempt 1, `servo-vsd033`: a replica-servoed load bias.**  An OTA of kit devices holds a
  replica load at the resistance of a poly resistor (bridge against the resistor, compared at
  taps inside the OTA's input range; VBP decoupled to VDD).  The load conductance spread
  shrinks (table) and the temperature trend reverses: the hot bands now lie below the cold ones,
  and the fast-NMOS cold points lie highest (the injection devices' current at the fixed RF
  common mode follows the NMOS corner).  The interval of s is still empty, though narrowly;
  the tt band has hardly moved (the replica was set to `constgm`'s VBP at tt).
- **Attempt 2, `servo-vsd026`: the replica at a lower drop, weaker loads.**  A smaller replica
  drop moves the temperature trend back towards flat, and a longer target resistor slows the
  ring: the tt band is 1.577-2.894 GHz, and its spread is the first that a uniform
  re-centring would fit (the interval of s is not empty), with no margin: a ring slower by that
  factor at every point.
- **Attempt 3, `servo-vsd026-slow`: the same with a longer target resistor, to slow every point
  by that factor.**  tt 1.420-2.724 GHz, common band 1.871-2.268 GHz:
  the bands did not move alike (the hot slow-PMOS high edges came down further than the
  ff/1.98 V/−40 °C low edge), and the interval of s closed again.

## Where this leaves the rows

- **`ilfd_lock_range`: met since issue 49 by the reference, which is attempt 3.**  tt band
  1.420-2.724 GHz on the Lab 2 bench.  Attempt 2 met the row too, its bottom at
  1.577 GHz, but it is not what Lab 1's hand sizing gives at its
  bias: `hand_sizing.tcl` sizes the load from VBP at tt and from k_ls, calibrated on the array's
  measured tt band (rows "Lab 1 hand sizing" of the table).  At attempt 2 it asks for a
  4.50 µm load, so the leaf would change and the array move; at attempt 3 it
  gives the drawn 5.00 µm back (a test holds the re-derived sizes to
  `sizes.tcl`, and the saved band to the Lab 2 grader's): the leaf, its layout and every size
  are unchanged, the bias cell and every figure after it are new.  The constant-gm reference
  was not at that point either (4.00 µm): its k_ls, typed in from an earlier array,
  had gone stale as the array moved, and nothing compared the sizing with the array again.
  Under the assembled divider's load (its top wiring as 9.2 fF per tap
  more, a grounded proxy: `-tapc`) the tt band moves down: attempt 2
  1.404-2.469 GHz, attempt 3
  1.404-2.316 GHz
  (`recentre/*-tapc.txt`; both bottoms are the sweep's end): attempt 3 loses the row's top
  there.  That condition is a row of its own in `spec/open.tcl` (the flat extraction's top
  wiring, re-measured on the reference).
- **`ilfd_common_band`: not met by any attempt.**  The best, attempt 3, misses at
  ff/1.98 V/−40 °C: its low edge there is 1.871 GHz while the
  hot slow-PMOS points' high edges already sit near 2.2 GHz (ss/1.62 V/125 °C
  2.268 GHz).  What is left is the spread, not the centre
  (the row "bands scaled by 1/s"): the fast-NMOS, high-VDD, cold point runs fastest.  Likely
  causes, not yet separated by a measurement: the injection devices' current at the fixed RF
  common mode follows the NMOS corner and VDD, and the replica's drop is a fixed fraction of
  VDD (a larger drop at 1.98 V: loads stronger at small drops).  The next lever is there: a
  drop independent of VDD (a reference that neither the constant-gm current, which moves with
  VDD and temperature, nor VDD sets) or a tail current that falls where the NMOS is fast.
- Each attempt also has to keep the other rows: the worst current at 2.0 GHz is in the table
  (row `ilfd_current`: 2 mA); each attempt's array was DRC-clean (Magic) and LVS-matched with
  sizes before it was extracted (the first line of each report).

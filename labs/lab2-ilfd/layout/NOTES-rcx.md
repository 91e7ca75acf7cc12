# The ILFD array with each capacitance counted once (issue 14)

Until issue 14 the R+C netlist (`flow.tcl rc`, `build/lab2/ilfd_rc.spice`) counted every
net's coupling C a second time, to VSS, and (extracted on the hierarchy) hung its 1094
resistors off the nets as dead-end stubs.  The flow now flattens the array (top labels
only), rewrites Magic's `.res.ext` with `ivdl::rcx::count_once` (lib/rcx.tcl) and checks
the result against the C-only netlist of the same extraction (rows `rcx_net_c`,
`rcx_terminals`; the flow refuses a failing netlist).

| | before (double count) | after |
|---|---|---|
| capacitance in all | 673.2 fF (hierarchical C-only: 404.7 fF) | 421.2 fF, every net within 0.001 % of the flat C-only netlist |
| resistors; terminals on R nets behind an R | 1094; 0 of 383 | 1101; 475 of 475 |
| o1p, total C | 42.8 fF (hierarchical C-only: 23.3 fF) | 23.9 fF; hand count from the layout 23.3 fF (`hand_cap.tcl`) |

(before: the array's cells extracted with `tests/cases/rcx/extract_unfixed.tcl`, the old
recipe; after: `flow.tcl signoff`.)

Lock of the RC-extracted array (the grader's lock bench and criteria, `tclsh
tools/ilfd_rc_points.tcl NAME build/lab2/ilfd_rc.spice "P V T ..." "GHz ..."`; before: the
figures in NOTES-history.md (once the handout's State), measured on the double-counting netlist with the same bias):

| point | before | after |
|---|---|---|
| tt/1.8 V/27 °C | locks /8 at 1.4-2.4 GHz (not 1.35, not 2.42) | locks /8 at 2.0-3.2 GHz: not 1.4/1.6/1.8 (350/320/300 MHz: /4, /5, /6), not 1.85/1.9/1.95 (289/271/279 MHz), locks 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, not 3.4 (356 MHz) |
| ss/1.62 V/125 °C | locks 1.8, 2.0, 2.2 | locks none of 1.8/2.0/2.2 (348/341/334 MHz); locks 2.5 and 2.8 |
| sf/1.62 V/125 °C | locks 1.8, 2.0, 2.2 | locks none of 1.8/2.0/2.2 (343/333/314 MHz); locks 2.5 and 2.8 |
| ff/1.98 V/−40 °C | locks 1.8, 2.0, 2.2 | locks 2.0, 2.2, not 1.8 (319 MHz) |
| fs/1.98 V/−40 °C | locks 1.8, 2.0, 2.2 | locks 1.8, 2.0, 2.2 |

The grader's own bisection at tt (`IVDL_FORM=full tclsh tests/run.tcl tests/test_lab2.tcl`,
the reference graded at typical, 3805 s on 4 jobs) puts the edges at 1.994 and 3.213 GHz.

Locked: phase error 0.06-0.40 %, supply current 1.46-1.50 mA (tt), 1.54-1.68 mA (−40 °C
points).  With its wiring C counted once the array runs faster: at tt the band's edges moved up by
a third to two fifths (1.4 -> 2.0 GHz, 2.4 -> 3.2 GHz), and the hot, low-supply corners
free-run above the band.  `ilfd_lock_range` and `ilfd_common_band` were open then; the
re-centring that followed (a replica-servoed load bias, the reference since issue 49: the lock
range met, the common band not) is in `NOTES-recentre.md`.

# Issue 14 on the prescaler: the extracted bench before and after the flat, count-once R+C extraction (measured 2026-12-17)

Every figure here was printed by the runs below (RESULT lines of the grader's ngspice logs,
rows, TIME lines). Raw outputs were kept outside the tree (/tmp/lab3_before, /tmp/lab3_after).
The machine was shared (load 5-8 on 8 cores); the bench ran two ngspice jobs, one thread each.

- **before**: commit 811bdb2 (hierarchical extresist: coupling C counted again to VSS, R as dead-end stubs)
- **after**: this branch (b07b6e7 + the rcx_terminals fix 798ac18 + the flow change 8fc4ce7)

Command, the same on both sides (the `make` target's, from the tree's root):

    IVDL_JOBS=2 IVDL_FORM=full tclsh labs/lab3-prescaler/layout_flow.tcl \
      -save build/results/lab3_layout.rows -bench full -bench_save build/results/lab3_rc.rows

The same routed logic on both sides (identical DEF), layout 73.9 x 233.0 um, DRC 0/0, LVS match (824 devices).

## The extraction

| | before | after |
|---|---|---|
| R+C netlist: R / C / devices | 12651 / 10894 / 970 | 9058 / 11780 / 970 |
| sum of all C | 1743.7 fF | 1339.3 fF (C-only netlist of the same flat extraction: 1339.3 fF) |
| R merged by `lab3::rc_lump_supply` (supply mesh) | 8896 -> 3755 R left | 5824 -> 3234 R left |
| rcx_net_c | -- | PASS 0.35 % (445 nets; worst a_7387_3017 1.475 vs 1.480 fF) |
| rcx_terminals | (181 of 3697 terminals on a net's own node: the stubs) | PASS 0 (3880 of 3880 behind wiring R) |
| Magic extraction errors (rc step) | 2836 (prescaler_logic) | 0 |
| RC extraction (CHECK_RC_SECONDS) / whole Magic step | 11.8 s / 23.7 s | 2.7 s / 13.8 s |

After `-dotoplabels` flattening the kit cells' rails and wells are sub-nodes of VDD/VSS
(no VPWR/VGND/VPB/VNB names are left): after lumping no resistor and no sub-node name of
VDD/VSS is left in either netlist.

## The extracted bench (full form: tt/ss/ff, 1.6/2.0/2.4 GHz, 2 periods skipped, 8 judged)

| corner | fin (GHz) | timing margin, MC=1 (Tin) before -> after | add / remove before | add / remove after | counts MC=0 / 1 / toggled, after | narrowest pulse at MX (Tin) before -> after | I w/o ILFD (mA) before -> after | PH delay rise/fall (Tin) before -> after |
|---|---|---|---|---|---|---|---|---|
| tt 1.8V 27C | 1.6 | 2.088 -> 2.033 | 2.20 / 2.09 | 2.19 / 2.03 | 32x8 / 33x8 | 3.64 -> 3.68 | 0.971 -> 0.982 | 1.03/0.97 -> 1.05/0.98 |
| tt 1.8V 27C | 2.0 | 1.845 -> 1.768 | 1.84 / 1.87 | 1.77 / 1.77 | 32x8 / 33x8 / 32-33-32-33-32-33-32-33 | 3.52 -> 3.58 | 1.053 -> 1.067 | 1.23/1.20 -> 1.26/1.20 |
| tt 1.8V 27C | 2.4 | 1.431 -> 1.333 | 1.43 / 1.61 | 1.33 / 1.52 | 32x8 / 33x8 | 3.41 -> 3.47 | 1.135 -> 1.152 | 1.44/1.42 -> 1.47/1.42 |
| ss 1.62V 125C | 1.6 | 1.330 -> 1.209 | 1.33 / 1.62 | 1.21 / 1.48 | 32x8 / 33x8 | 3.42 -> 3.48 | 0.702 -> 0.714 | 1.45/1.39 -> 1.47/1.38 |
| ss 1.62V 125C | 2.0 | 0.717 -> 0.585 | 0.72 / 1.25 | 0.58 / 1.08 | 32x8 / 33x8 / 32-33-32-33-32-33-32-33 | 3.24 -> 3.32 | 0.776 -> 0.790 | 1.76/1.71 -> 1.78/1.71 |
| ss 1.62V 125C | 2.4 | 0.082 -> -0.082 | 0.08 / 0.88 | -0.08 / 0.68 | before 32x8 / 33x8, after 32x8 / 32.75-33-33-33-33-33-33-33 | 3.06 -> 3.16 | 0.848 -> 0.866 | 2.07/2.03 -> 2.09/2.03 |
| ff 1.98V -40C | 1.6 | 2.366 -> 2.328 | 2.71 / 2.37 | 2.64 / 2.33 | 32x8 / 33x8 | 3.75 -> 3.78 | 1.371 -> 1.381 | 0.75/0.71 -> 0.77/0.71 |
| ff 1.98V -40C | 2.0 | 2.189 -> 2.146 | 2.44 / 2.19 | 2.39 / 2.15 | 32x8 / 33x8 / 32-33-32-33-32-33-32-33 | 3.67 -> 3.71 | 1.462 -> 1.475 | 0.89/0.87 -> 0.92/0.88 |
| ff 1.98V -40C | 2.4 | 2.032 -> 1.973 | 2.11 / 2.03 | 2.06 / 1.97 | 32x8 / 33x8 | 3.60 -> 3.64 | 1.553 -> 1.569 | 1.03/1.02 -> 1.06/1.03 |

Rows (worst over the fins, per corner): timing margin before tt 1.431 / ss **0.082 FAIL** / ff 2.032,
after tt 1.333 / ss **-0.082 FAIL** / ff 1.973 Tin (all at 2.4 GHz). After, ss/2.4 GHz MC=1 also
FAILs prescaler_ratio (first judged period 32.75). Narrowest pulse before 3.406 / 3.056 / 3.600,
after 3.472 / 3.160 / 3.636 Tin; current row (measured + 2 mA ILFD budget) before 3.135 / 2.848 /
3.553, after 3.152 / 2.866 / 3.569 mA. Flow result: before 29 PASS 1 FAIL, after 28 PASS 2 FAIL.

## Time

| | before | after |
|---|---|---|
| full bench (TIME rc_bench), 9 jobs, 2 at a time | 2192.9 s | 3601.5 s |
| whole flow (wall) | 37 min 24 s | 60 min 37 s |
| per job, tt 1.6 / 2.0 / 2.4 GHz | 309 / 460 / 384 s | 622 / 947 / 604 s |
| per job, ss 1.6 / 2.0 / 2.4 GHz | 376 / 490 / 333 s | 527 / 744 / 510 s |
| per job, ff 1.6 / 2.0 / 2.4 GHz | 575 / 731 / 448 s | 892 / 1251 / 739 s |
| CI's short bench (tt, 2.0 GHz, MC=1; `-bench short -bench_mc 1`, one job) | 84.1 s, margin 1.834 | 121.3 s, margin 1.762 |

CI's form: `IVDL_JOBS=1 IVDL_FORM=short tclsh labs/lab3-prescaler/layout_flow.tcl -work build/lab3/ci_short -def build/lab3/layout/pnr/prescaler_logic.def -bench short -bench_mc 1`.

## On main after the merges

Main's `count_once` (from the counters' work) anchors a net without a label on its
heaviest wiring node, or, where the net has only device terminals (the diffusion between
two series transistors in a kit cell, 132 nets here), on a node added halfway along its
largest resistor: the prescaler's R+C netlist on main has 9190 R instead of 9058, each
net's C is the same (rcx_net_c 0.35 %, 3880 of 3880 terminals behind R).  The tables
above were measured with the branch's anchor (the heaviest sub-node, a terminal on those
nets).  The CI point on main (the test_lab3 layout run, tt, 2.0 GHz, MC = 1, 2 cores):
timing margin 1.762 Tin (branch 1.768, before 1.845), rows PASS.

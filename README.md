# ivdividerlabs

A graded lab course, and the signed-off blocks behind it, for a PLL feedback
divider on SKY130 (1.8 V devices `sky130_fd_pr__nfet_01v8` / `pfet_01v8`):
a ring-array injection-locked divide-by-8 (ILFD), a phase-switching 32/33
prescaler, and swallow/program counters giving N = 32P + S = 512..519.

## Two commands

    make         # build, simulate and grade every lab's reference (full form),
                 # then print the spec table with the measured figures
    make test    # the test suite (short forms, known-bad cases, bad inputs)

Both first run `tools/setup.sh`: it installs `tcllib` and `gnuplot` from Debian
when missing, and checks that `magic`, `netgen`, `klayout`, `ngspice`,
`iverilog`, `yosys`, `xschem` and `$PDK_ROOT/sky130A` (default `/opt/pdk`)
are there, naming whatever is not.  Every generated file (GDS, extraction,
raw files, logs, DRC reports) goes to `build/`, which git ignores.

`make datasheet` regenerates `labs/lab5-handover/datasheet.md` (and its
plots) from the rows the graders saved under `build/results/`; `make` runs
it after the graders.

`make spec` prints the spec table alone: every row of the brief with the
brief's figure beside the limit, and `not yet measured` for rows no lab
has measured yet.

## Grading a submission

    tclsh labs/lab1-delaycell/grade.tcl path/to/your/folder

prints one row per check,
`PASS|FAIL  row-id  measured  limit  (brief: figure)  conditions`,
and exits non-zero on any FAIL.  The grader works on a copy under
`build/grade/` and never writes into your folder.  Start from the lab's
`template/`: the grader run on it FAILs with the TODOs it finds.

## Tree

| path | what |
|---|---|
| `spec/spec.tcl` | the one table of limits, each with the brief's figure; `spec/print_table.tcl` prints it |
| `lib/` | the `ivdl` Tcl package (see `lib/README.md`) |
| `labs/lab1-delaycell/` | delay cell: `reference/`, `template/`, `benches/`, `grade.tcl` |
| `labs/lab2-ilfd/` | ring-array ILFD: `reference/`, `template/`, `benches/`, `layout/`, `grade.tcl`, `handout.md` |
| `labs/lab3-prescaler/` | 32/33 phase-switching prescaler: `reference/`, `template/`, `benches/`, `grade.tcl`, `handout.md`; `layout/` and `layout_flow.tcl` (layout, DRC, LVS, RC extraction, bench on the extracted netlist) |
| `labs/lab4-divider/` | programmable divider: counters (Verilog, yosys, OpenROAD P&R, DRC/LVS, ngspice: `counters_flow.tcl`), the chain bench (`benches/chain.spice`, `chain.tcl`), `template/`, `grade.tcl`, `handout.md` |
| `labs/lab5-handover/` | hand-over set: behavioural Verilog of the prescaler and the divider, xschem symbols, LEF views, the generated `datasheet.md`, `grade.tcl`; the whole divider's layout and sign-off (`divider_flow.tcl`, `divider_layout.tcl`) |
| `tests/run.tcl`, `tests/test_*.tcl` | the test suite; ends with `N passed, N failed` |
| `tests/cases/` | inputs we write: known-bad submissions (generated from the references at test time by fault planters), bad inputs |
| `tests/fixtures/` | tool output taken as it came, for the verdict logic |
| `tools/` | set-up and measurement scripts |

## Where the labs stand

| lab | state |
|---|---|
| 1 delay cell | reference (leaf re-sized for the Lab 3 converter load: L = 0.15 pairs, a latch as wide as pair 1 that holds on RF-, triode loads 5/0.15 and DC tails on the array's bias; `hand_sizing.tcl` derives the load from the measured node C), template, grader, known-bad cases, hand analysis and the spec decision; the delay at tt is in its window, schematic 448.4 ps and RC-extracted 567 ps; known open, pinned in `tests/test_lab1.tcl`: the schematic delay at ss/ff (no junction/internal C: 250.5 / 406.5 ps against 417-625) and the offset (46.7 mV against 22) |
| 2 ILFD array | reference array + constant-gm bias (kit devices), layout signed off (DRC, LVS, dummies/guard ring, area 0.0041 mm²), benches (free-running, lock with ratio and phase-drift test, phase spacing, MC; the load is Lab 3's converters, `benches/phaseload.spice`), grader, template, known-bad cases; with the re-sized leaf the RC-extracted array locks /8 at tt over 1.4-2.4 GHz (not 1.3, not 2.45: the row passes with a thin upper margin) and 11 of the 12 bounding PVT points at 1.8/2.0/2.2 GHz; the common band is known open (ss/1.62 V/125 °C locks /7 at 1.8 GHz), pinned in `tests/test_lab2.tcl` (`labs/lab2-ilfd/handout.md`, State); with the whole divider's top wiring (up to 9.2 fF per tap, bench proxy) tt locks only up to 2.1 GHz (not 2.2/2.4): a re-size for the assembled load is open |
| 3 prescaler | transistor-level reference (one CML-to-CMOS converter per ILFD phase, logic mux, per-phase copy register) with an ideal 8-phase source, meets its rows schematic and RC-extracted at tt/ss/ff; grader, known-bad cases; layout (Magic Tcl analog front end + OpenROAD-routed kit cells by reference), DRC-clean on the KLayout full deck and Magic `drc(full)`, LVS match with sizes, RC extraction and the bench on the extracted netlist (`labs/lab3-prescaler/layout_flow.tcl`); planted layout faults in the tests |
| 4 divider | counters RTL to routed, DRC- and LVS-clean layout, RC-extracted (flat, signal nets R+C) and simulated; grader, template, known-bad cases; transistor-level chain (ideal 8-phase source, Lab 3 prescaler, RC-extracted counters) counts 512..519 at tt and ss/1.62/125 (MC slack 6.75 / 6.21 ns); the RF-driven extracted N = 519 chain (ILFD + prescaler + counters, all RC-extracted; `labs/lab4-divider/chain519.tcl`) counts 7x33 9x32 in both output periods at 2.0 GHz (the row's point; ILFD locked /8, pull-in 1.7 ns) and at 1.8 GHz, with the re-sized leaf (before it, the extracted ILFD locked /9 at 2.0 GHz: the old leaf's upper lock edge); 25 ps max step, 1300-2685 s per run on 2-3 threads; not run yet at the lock-range edges and at ss/ff |
| 5 hand-over | Verilog model = ngspice count sequence at N = 512 and 519 (tt); symbols checked against `.subckt`, xschem, layout ports and the extracted LVS netlist; LEF (Magic `lef write`, read back) of the leaf, the ILFD array, the prescaler, the counters and the whole divider (each flow-built block taken through its sign-off flow by the hand-over, re-run when its sources change); the generated datasheet; the whole divider is laid out (`labs/lab5-handover/divider_flow.tcl`: the signed-off ILFD, prescaler and routed counters + top wiring with a length-matched, unshielded phase bus; schematic `labs/lab4-divider/reference/divider.spice`): 207.6 x 298.6 um, Magic drc(full) 0, KLayout full deck 0, hierarchical LVS match (own cells compared as cells), all 12 hand-over rows PASS; a phase wire opened in the top is caught by LVS (`tests/test_lab5_divider.tcl`); the top wiring adds 6.6-9.2 fF effective per ILFD tap beyond the Lab 2 bench (18.9-20.3 fF with the first, shielded bus), and with it as a bench proxy the RC-extracted ILFD locks at tt at 1.6/2.0/2.1 GHz, not 2.2/2.4: **open, the ILFD must be re-sized for the assembled load** (test holds the top to 10 fF); open: no RC-extracted bench of the whole layout (the top wiring is not in the Lab 4 N = 519 chain) |

## Test time

`make test` runs two test runners side by side (`tests/run_split.sh`, half
the cores each: most stages keep one core busy), prints both logs with the
time of each stage, and ends with the summed `N passed, N failed`.  CI runs
it on 2 cores within 60 minutes, so the short forms below sample fewer points
than `make` (which grades every reference in its full form):

- Lab 2: the RC-extracted array costs ~3.5-6 CPU-min per transient (400-500 ns).  The
  short form checks the tt row at 1.6/2.0/2.4 GHz; in CI the known-bad case
  is graded at tt at the row's two edges, 1.6 and 2.4 GHz, with no free-running
  run (before: one free-running run + 2.0 GHz, 800 ns of RC transient; now
  900 ns), and the reference's own grade runs only with
  `IVDL_FORM=full tclsh tests/run.tcl tests/test_lab2.tcl` (pins the known-open
  rows; the full form bisects both tt edges, schematic and RC-extracted: the
  reference's grade took 2135 s with IVDL_JOBS=4 on the shared machine).
  The CI short form of test_lab2 (template, ideal element, the known-bad case
  at 1.6/2.4 GHz) took 279 s with IVDL_JOBS=2 on the shared machine (not
  taskset-measured).
- Lab 3: the short form grades 2.0 GHz (the MC-toggled point) at tt/ss/ff;
  the full form 1.6/2.0/2.4 GHz at five corners; known-bad cases at tt, each
  with only the MC points that show its fault.  The reference layout run
  also grades its RC extraction (supply mesh merged) at tt, 2.0 GHz, MC=1:
  one transient, 99 s.  `make` grades the extraction at tt/ss/ff in the
  full form.
- Lab 4: CI grades the RTL, gate-level and P&R steps and one transient of
  the RC-extracted counters (tt, S = 7, about 2 min on one core); the
  transistor-level chain (eight S values, 37 min on 2 cores) runs in `make`, and so
  does the RC-extracted N = 519 chain (`chain519.tcl`, 1300-1336 s on 2-3 threads);
  CI checks only its judge on generated waveforms (7 cases, ~1 s each: the right
  sequence PASSes, wrong ratio/sequence/unlocked or /9 ILFD FAIL).  The
  transistor-level prescaler + counters count at N = 512 and 519 is in CI
  through test_lab5 (Verilog vs ngspice sequence).

Measured on 2 cores (`taskset -c 0,1`, `IVDL_JOBS=2`, a clean clone, other
jobs on the other cores), stage by stage (sum of test times):

| stage | 2 cores |
|---|---|
| test_bad_input.tcl | 501 s with 26 cases (Labs 1, 3); 59 cases (Labs 1-5) now: 713 s against 1263 s for the old 26, both on the shared machine at load ~9 with one job, so about 280 s on 2 cores (Lab 1's grader is 600 s of it: it runs the leaf's layout flow and benches even on a broken netlist) |
| test_lab1.tcl | 370 s |
| test_lab2.tcl | 827 s with the known-bad case at three fins (now one) |
| test_lab2_layout.tcl | 124 s |
| test_lab4.tcl (RTL, gate, P&R, one RC-extracted counters transient; chain in make) | 113 s before the rcx step; 216 s with it (IVDL_JOBS=1, machine load ~10 of 8 cores); 245 s with the known-bad extraction (34.5 s of it: one rcx transient on the broken netlist, which stops early; `taskset -c 0,1`, IVDL_JOBS=2, load ~12) |
| test_lab5_divider.tcl (the whole divider: reference sign-off, one planted fault) | 48 s, 49.5 s and 55.0 s in three runs (`taskset -c 2,3`, IVDL_JOBS=2, machine load ~6-15, 2026-12-16): 0-1.1 s for the reference (the hand-over's run that test_lab5 made, reused by its key) + 47-55 s for the p0-opened layout (a separate run of the flow: Magic 35.5 s, KLayout 8.9 s, LVS 0.9 s); in runner B after test_lab5; run alone, with the divider drawn fresh (ILFD, prescaler and the counters' GDS reused), 94 s (50 s + 44 s); with the unshielded bus and the top-C check, run alone (`IVDL_FORM=short IVDL_JOBS=3 taskset -c 0-3`, three ngspice jobs on the same cores), 204 s: 120 s for the reference (its sign-off flow drawn fresh, 118 s) + 84 s for the p0-opened layout |
| test_lab5.tcl | 278 s for the reference; 562 s for the file on the shared machine (2 jobs), of which the ILFD, prescaler and leaf sign-off flows the hand-over runs are ~170 s on a fresh build (cached while their sources do not change); with the whole divider (issue 7) 491 s, 536 s, 364 s and 336 s for the file in four runs (`taskset -c 2,3`, IVDL_JOBS=2, load ~15, ~10, ~6 and ~6; ILFD/prescaler/leaf reused, fresh ngspice sequence), of which the divider's flow, drawn fresh, 58.9 s, 49.0 s, 46.3 s and 47.9 s (the counters' GDS reused from the Lab 4 run) |
| test_lab3.tcl, reference at 2.0 GHz x tt/ss/ff | 348 s (3 jobs on other cores), before the per-phase converters |
| test_lab3.tcl after the per-phase converters (reference 1001 s, known-bad 283 s, layout + extracted bench 169 s, faults 91 s) | 1535 s with IVDL_JOBS=2 on a machine at load 9-12; with one job per runner the reference's three transients run in series (tt 456 s, ss 416 s, ff ~700 s, measured one at a time) |
| the whole `make test` | 3481 s (58 min) on a clean clone, `taskset -c 0,1 .ci/run`, 2026-12-16, with other sessions' jobs (4-6) on the same machine: runner A (bad inputs, Lab 3, lib) 2586 s, runner B (Lab 1, 2, 2 layout, 4, faults, 5) 3481 s; 124 passed, 12 failed (8 bad-input rows list and the Lab 5 count tolerance, both fixed after the run).  Test times summed per stage: bad inputs 504, Lab 3 1892, Lab 1 465, Lab 2 1050, Lab 2 layout 101, Lab 4 294, faults 146, Lab 5 ~1100 (two 460-520 s transistor-level sequences).  Lab 1 then moved to runner A to balance the runners (~3050 / ~3020 s at that load); the quiet 2-core time of this tree is not yet measured |

Earlier figures (before Labs 2, 5, the Lab 3 layout and issue 8): 17 min 3 s
on 2 cores, 11 min 29 s on 8 (45 passed).  See `tests/README.md` for the
fault and bad-input harnesses (`faults caught 8/8`, `bad inputs handled
59/59`: Lab 1 15, Lab 2 13, Lab 3 11, Lab 4 9, Lab 5 11; Lab 2 and Lab 3 layouts carry their own planted
faults, 6/6 and 4/4; Lab 4's RC extraction has a known-bad extraction in
`tests/test_lab4.tcl`; Lab 3's `-fins`/`-mc` bad values are tested in
`tests/test_bad_input.tcl`, outside the count).

## Packages

Everything the brief names is served here; `tcllib` (Debian) is the Tcl
standard library used for option parsing and statistics.

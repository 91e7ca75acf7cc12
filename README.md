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
| `labs/lab5-handover/` | hand-over set: behavioural Verilog of the prescaler and the divider, xschem symbols, LEF views, the generated `datasheet.md`, `grade.tcl` |
| `tests/run.tcl`, `tests/test_*.tcl` | the test suite; ends with `N passed, N failed` |
| `tests/cases/` | inputs we write: known-bad submissions (generated from the references at test time by fault planters), bad inputs |
| `tests/fixtures/` | tool output taken as it came, for the verdict logic |
| `tools/` | set-up and measurement scripts |

## Where the labs stand

| lab | state |
|---|---|
| 1 delay cell | reference (leaf re-sized for the Lab 3 converter load: L = 0.15 pairs, a latch as wide as pair 1 that holds on RF-, triode loads 5/0.15 and DC tails on the array's bias; `hand_sizing.tcl` derives the load from the measured node C), template, grader, known-bad cases, hand analysis and the spec decision; the delay at tt is in its window, schematic 450.4 ps and RC-extracted 569.4 ps (with the Lab 2 bias diode at L = 0.18); known open, pinned in `tests/test_lab1.tcl`: the schematic delay at ss/ff (no junction/internal C: 336.9 / 402.2 ps against 417-625) and the offset (46.0 mV against 22) |
| 2 ILFD array | reference array + constant-gm bias (kit devices), layout signed off (DRC, LVS, dummies/guard ring, area 0.0041 mm²), benches (free-running, lock with ratio and phase-drift test, phase spacing, MC; the load is Lab 3's converters, `benches/phaseload.spice`), grader, template, known-bad cases; with the re-sized leaf and the bias diode at L = 0.18 (issue 4: the loads' large-signal conductance no longer rises at the hot slow corner) the RC-extracted array locks /8 at tt over 1.4-2.4 GHz (not 1.35, not 2.42: the row passes with a thin upper margin) and at all 12 bounding PVT points at 1.8/2.0/2.2 GHz (the short form's common band holds; the full 16-point grade is not yet run with this bias, and fs/1.62 V/−40 °C, the weakest loads, locks 1.8 but not 2.0/2.2 GHz: open); the reference's typical-only grade in `tests/test_lab2.tcl` pins the PVT rows as not measured (`labs/lab2-ilfd/handout.md`, State) |
| 3 prescaler | transistor-level reference (one CML-to-CMOS converter per ILFD phase, logic mux, per-phase copy register) with an ideal 8-phase source, meets its rows schematic and RC-extracted at tt/ss/ff; grader, known-bad cases; layout (Magic Tcl analog front end + OpenROAD-routed kit cells by reference), DRC-clean on the KLayout full deck and Magic `drc(full)`, LVS match with sizes, RC extraction and the bench on the extracted netlist (`labs/lab3-prescaler/layout_flow.tcl`); planted layout faults in the tests |
| 4 divider | counters RTL to routed, DRC- and LVS-clean layout, RC-extracted (flat, signal nets R+C) and simulated; grader, template, known-bad cases; transistor-level chain (ideal 8-phase source, Lab 3 prescaler, RC-extracted counters) counts 512..519 at tt and ss/1.62/125 (MC slack 6.75 / 6.21 ns); the RF-driven extracted N = 519 chain (ILFD + prescaler + counters, all RC-extracted; `labs/lab4-divider/chain519.tcl`) counts 7x33 9x32 in both output periods at 1.8 GHz but FAILs at 2.0 GHz: the extracted ILFD locks /9 under the extracted prescaler (N = 584: 7x37 9x36 in both periods, i.e. 7x33 9x32 in ILFD phase steps); 25 ps max step, 1300-1534 s per run on 2-3 threads |
| 5 hand-over | Verilog model = ngspice count sequence at N = 512 and 519 (tt); symbols checked against `.subckt`, xschem, layout ports and the extracted LVS netlist; LEF (Magic `lef write`, read back) of the leaf, the ILFD array, the prescaler (each taken through its lab's sign-off flow by the hand-over, re-run when its sources change) and the counters; the generated datasheet; the whole-divider layout is not assembled (its rows FAIL "not yet available") |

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
| test_lab5.tcl | 278 s for the reference; 562 s for the file on the shared machine (2 jobs), of which the ILFD, prescaler and leaf sign-off flows the hand-over runs are ~170 s on a fresh build (cached while their sources do not change) |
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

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
| 1 delay cell | reference, template, grader, known-bad cases, hand analysis and the spec decision; two rows of the reference are known open (ff delay with fixed bias, RC-extracted delay), pinned in `tests/test_lab1.tcl` |
| 2 ILFD array | reference array + constant-gm bias (kit devices), layout signed off (DRC, LVS, dummies/guard ring, area), benches (free-running, lock with ratio and phase-drift test, phase spacing, MC), grader, template, known-bad cases; lock range and common band known open: the Lab 1 leaf is too slow once wiring and mux load are on it (RC-extracted ring locks /16 at tt, `labs/lab2-ilfd/handout.md`) |
| 3 prescaler | transistor-level reference with an ideal 8-phase source, grader, known-bad cases; layout (Magic Tcl analog front end + OpenROAD-routed kit cells by reference), DRC-clean on the KLayout full deck and Magic `drc(full)`, LVS match with sizes, RC extraction and the bench on the extracted netlist (`labs/lab3-prescaler/layout_flow.tcl`); planted layout faults in the tests |
| 4 divider | counters RTL to routed, DRC- and LVS-clean layout; grader, template, known-bad cases; transistor-level chain (ideal 8-phase source, Lab 3 prescaler, counters extracted from the layout) counts 512..519; the extracted N = 519 chain is open (no ILFD or prescaler layout yet, counters without wiring parasitics; the Lab 1 latch ring driving the prescaler mux miscounts) |
| 5 hand-over | Verilog model = ngspice count sequence at N = 512 and 519 (tt); symbols, LEF (leaf, counters) and the generated datasheet; rows for the ILFD, prescaler and divider layouts FAIL "not yet available" until those layouts land |

## Test time

`make test` runs two test runners side by side (`tests/run_split.sh`, half
the cores each: most stages keep one core busy), prints both logs with the
time of each stage, and ends with the summed `N passed, N failed`.  CI runs
it on 2 cores within 60 minutes, so the short forms below sample fewer points
than `make` (which grades every reference in its full form):

- Lab 2: the RC-extracted array costs ~3.5 CPU-min per transient.  The
  short form checks the tt row at 1.6/2.0/2.4 GHz; in CI the known-bad case
  is graded at tt and 2.0 GHz, and the reference's own grade runs only with
  `IVDL_FORM=full tclsh tests/run.tcl tests/test_lab2.tcl` (it took 613 s on
  6 cores and pins the known-open rows).
- Lab 3: the short form grades 2.0 GHz (the MC-toggled point) at tt/ss/ff;
  the full form 1.6/2.0/2.4 GHz at five corners; known-bad cases at tt, each
  with only the MC points that show its fault.  The reference layout run
  also grades its RC extraction (supply mesh merged) at tt, 2.0 GHz, MC=1:
  one transient, 99 s.  `make` grades the extraction at tt/ss/ff in the
  full form.
- Lab 4: CI grades the RTL, gate-level and P&R steps; the transistor-level
  chain (eight S values, 37 min on 2 cores) runs in `make`.  The
  transistor-level prescaler + counters count at N = 512 and 519 is in CI
  through test_lab5 (Verilog vs ngspice sequence).

Measured on 2 cores (`taskset -c 0,1`, `IVDL_JOBS=2`, a clean clone, other
jobs on the other cores), stage by stage (sum of test times):

| stage | 2 cores |
|---|---|
| test_bad_input.tcl | 501 s |
| test_lab1.tcl | 370 s |
| test_lab2.tcl | 827 s with the known-bad case at three fins (now one) |
| test_lab2_layout.tcl | 124 s |
| test_lab4.tcl (RTL, gate, P&R; chain in make) | 113 s |
| test_lab5.tcl, reference | 278 s |
| test_lab3.tcl, reference at 2.0 GHz x tt/ss/ff | 348 s (3 jobs on other cores), before the per-phase converters |
| test_lab3.tcl after the per-phase converters (reference 1001 s, known-bad 283 s, layout + extracted bench 169 s, faults 91 s) | 1535 s with IVDL_JOBS=2 on a machine at load 9-12; with one job per runner the reference's three transients run in series (tt 456 s, ss 416 s, ff ~700 s, measured one at a time) |
| the whole `make test` after the cuts and with two runners | not measured end to end before the session stopped |

Earlier figures (before Labs 2, 5, the Lab 3 layout and issue 8): 17 min 3 s
on 2 cores, 11 min 29 s on 8 (45 passed).  See `tests/README.md` for the
fault and bad-input harnesses (`faults caught 8/8`, `bad inputs handled
26/26` on Lab 1 and Lab 3; Lab 2 and Lab 3 layouts carry their own planted
faults, 6/6 and 4/4).

## Packages

Everything the brief names is served here; `tcllib` (Debian) is the Tcl
standard library used for option parsing and statistics.

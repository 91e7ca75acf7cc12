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

`make test` prints the time of each stage before its closing line.
Measured on this machine:

| stage | 2 cores (`taskset -c 0,1`, `IVDL_JOBS=2`) | all 8 cores |
|---|---|---|
| test_bad_input.tcl | 133 s | 110 s |
| test_lab1.tcl | 255 s | 169 s |
| test_lab3.tcl | 511 s | 316 s |
| test_lab4.tcl | 2241 s (with the transistor-level chain; load ~11 on 8 cores) | not measured |
| test_lib.tcl | 3 s | 3 s |
| test_lab5.tcl | 323-385 s (`IVDL_JOBS=2`, machine shared with other runs; load ~15 on 8 cores) | not measured |
| total (`make test`, wall) | 17 min 3 s (45 passed, 0 failed) | 11 min 29 s (45 passed, 0 failed) |

Issue 8 (CI as the sign-off gate) added `test_faults.tcl` (planted layout
faults: `faults caught 8/8`) and widened `test_bad_input.tcl` to every
grader (`bad inputs handled 26/26`).  Measured on 2 cores (`taskset -c 0,1`,
`IVDL_JOBS=2`) while other jobs loaded the machine (load average 12-22 on 8
cores), so these figures are high: test_bad_input.tcl 657 s,
test_faults.tcl 117 s (reusing test_lab4's routed layout), test_lib.tcl 5 s;
in the same conditions the whole `make test` took 42 min 29 s (lab stages
1.5-2.5x their figures above).  See `tests/README.md`.

After the Lab 3 layout (issue 5: MC-toggled bench point, one more known-bad
case, the layout sign-off and four planted layout faults) `test_lab3.tcl`
took 1891 s with `IVDL_JOBS=2` (11 passed, 0 failed) on a shared machine
(load average 12-16 on 8 cores): reference 903 s, known-bad cases 167-272 s
each, layout 73 s plus 31-36 s per fault (then run one after the other; the
test now runs them `IVDL_JOBS` at a time: the layout part alone then took 84 s
at load average ~8).  The whole stage is not yet re-measured on an idle machine.

Lab 3's reference grading (nine transistor-level transients at three
corners) is the largest stage; the known-bad and bad-input cases are graded
at typical only (`IVDL_CORNERS=typical`), the references at all their corners.

## Packages

Everything the brief names is served here; `tcllib` (Debian) is the Tcl
standard library used for option parsing and statistics.

# ivdividerlabs

A graded lab course, and the signed-off blocks behind it, for a PLL feedback
divider on SKY130 (1.8 V devices `sky130_fd_pr__nfet_01v8` / `pfet_01v8`):
a ring-array injection-locked divide-by-8 (ILFD), a phase-switching 32/33
prescaler, and swallow/program counters giving N = 32P + S = 512..519.

## Two commands

    make         # build, simulate and grade every lab's reference (full form),
                 # then print the spec table and the open list (spec/open.tcl)
    make test    # the test suite (short forms, known-bad cases, bad inputs),
                 # the open list, then "N passed, N failed"

`make release` tags the next version (`v0.N`) only when `spec/open.tcl` is
empty and `make test` passes; with a row on the list it prints the list and
exits non-zero.

Both first run `tools/setup.sh`: it installs `tcllib` and `gnuplot` from Debian
when missing, and checks that `magic`, `netgen`, `klayout`, `ngspice`,
`iverilog`, `yosys`, `xschem` and `$PDK_ROOT/sky130A` (default `/opt/pdk`)
are there, naming whatever is not.  Every generated file (GDS, extraction,
raw files, logs, DRC reports) goes to `build/`, which git ignores.

The hand-over datasheet, `labs/lab5-handover/reference/datasheet.md`, states
the figures of the benches in the form `make test` runs them: every reference
test saves its rows under `build/results/` (each file's first line names the
form and the commit that measured it), and the last test of `make test` holds
the committed datasheet against those rows, figure by figure and condition by
condition (2 % for another machine's last digits), with the Lab 5 sequences
and LEF views.  A change that moves a figure fails there until the datasheet
is generated again from a run's rows: `make test`, then `make datasheet`.
`make` saves the full form's rows and writes their datasheet to
`build/datasheet/datasheet.md`; CI does not measure those again.

Every figure a grader reports is also measured a second way (`tests/test_figures.tcl`,
after both runners): the lab's own bench on a made-up circuit whose figures are known by
construction (unequal values in both orders, rise and fall apart), and an own deck of the
reference at one point, measured by its own code and held against the row the lab's
reference test saved.  A bench or grader that reports a figure doubled or halved, the
widest for the narrowest or a swapped edge fails there; `tests/test_mutants.tcl` plants
such bugs in scratch copies of the tree (the issue-35 case's scripts and
`tests/cases/mutants/figures/`) and fails if a bugged copy passes.

The KLayout rows (`*_drc_klayout`, zero items) run the kit's `sky130A_mr.drc` with its
feol, beol, offgrid and floating_met rule groups on (`ivdl::eda::klayout_cmd`, one command
for every layout).  The deck runs a group only when told to, and a group left off reports
nothing, so `tests/test_faults.tcl` plants one shape per group beside the Lab 1 leaf that
only that group reports (a poly sliver, `poly.1a`; a li sliver, `li.1`; a li square 3 nm
off the grid, `li_OFFGRID`; a met1 square on no via, `m1.x`).  The deck as the graders run
it must add exactly those items, its report read alike by our parser and KLayout's own;
with each group off in turn, that group's items alone must go.  `tests/test_mutants.tcl`
turns a group off, or drops it, or misreads the report, in scratch copies (the issue-37
case's script and `tests/cases/mutants/klayout/`): each copy must fail that test.

LVS (`ivdl::eda::lvs`, in every grader and layout flow) holds the schematic's `.subckt`
pin order to the layout's port order: netgen pairs a top cell's pins by name, so two
ports swapped on the `.subckt` line alone would match, while a parent connects the cell
by position.  Each layout numbers its ports in its block's interface order; none takes
it from the schematic it is checked against.  The Lab 1 and Lab 2 graders run LVS on a
netlist whose pins their own check refused for the benches, so `leaf_lvs` and `ilfd_lvs`
name LVS's finding.  Sizes are held to the kit's netgen tolerance (1 % of W and L, read
from `sky130A_setup.tcl`).  `tests/test_faults.tcl` plants both at their edges, LVS alone
judging with DRC unchanged: the issue-36 case's files on the Lab 1 leaf (a port swap, W
and L 1.2 % off FAIL, W 0.8 % off matches; also graded whole in `test_lab1.tcl`) and the
same damages on the Lab 4 counters.  A GDS holds no port order, so the counters'
extraction numbers its ports in the interface's order (`lab4::counters_pins`, the order
`divider.spice` instantiates them in) and the schematic side is written in it.

`make spec` prints the spec table alone: every row of the brief with the
brief's figure beside the limit, and `not yet measured` for rows no lab
has measured yet.

## Grading a submission

    tclsh labs/lab1-delaycell/grade.tcl path/to/your/folder

prints one row per check,
`PASS|FAIL  row-id  measured  limit  (brief: figure)  conditions`,
and exits non-zero on any FAIL.  The grader works on a copy under
`build/grade/` and never writes into your folder.  A SPICE netlist handed in
(Labs 1-3) may hold only `X` instances of kit devices, `sky130_fd_sc_hd` cells
and its own subcircuits: an ideal element (R, C, L, a source, a behavioural
or switch element), a `.model` or `.include` fails every row, named, before
anything is simulated.  Start from the lab's
`template/`: the grader run on it FAILs with the TODOs it finds.

## Tree

| path | what |
|---|---|
| `spec/spec.tcl` | the one table of limits, each with the brief's figure; `spec/print_table.tcl` prints it |
| `spec/open.tcl` | the one list of figures not yet met; `spec/print_open.tcl` prints it, `spec/release.tcl` is `make release` |
| `lib/` | the `ivdl` Tcl package (see `lib/README.md`) |
| `labs/lab1-delaycell/` | delay cell: `reference/`, `template/`, `benches/`, `grade.tcl` |
| `labs/lab2-ilfd/` | ring-array ILFD: `reference/`, `template/`, `benches/`, `layout/`, `grade.tcl`, `handout.md` |
| `labs/lab3-prescaler/` | 32/33 phase-switching prescaler: `reference/`, `template/`, `benches/`, `grade.tcl`, `handout.md`; `layout/` and `layout_flow.tcl` (layout, DRC, LVS, RC extraction, bench on the extracted netlist) |
| `labs/lab4-divider/` | programmable divider: counters (Verilog, yosys, OpenROAD P&R, DRC/LVS, ngspice: `counters_flow.tcl`), the chain bench (`benches/chain.spice`, `chain.tcl`), `template/`, `grade.tcl`, `handout.md` |
| `labs/lab5-handover/` | hand-over set: behavioural Verilog of the prescaler and the divider, xschem symbols, LEF views, the generated datasheet (`reference/datasheet.md`, with its inputs `datasheet.rows` and plots), `grade.tcl`; the whole divider's layout and sign-off (`divider_flow.tcl`, `divider_layout.tcl`) |
| `tests/run.tcl`, `tests/test_*.tcl` | the test suite; ends with `N passed, N failed` |
| `tests/cases/` | inputs we write: known-bad submissions (generated from the references at test time by fault planters), bad inputs, the figure checks (`figures/`) and deliberate bugs (`mutants/`) |
| `tests/fixtures/` | tool output taken as it came, for the verdict logic |
| `tools/` | set-up and measurement scripts |

## Where the labs stand

What is not met is in one place: **`spec/open.tcl`**, one entry per row and
condition with the measured figure, the reason and the command that measured it.
`make test` prints it before its closing line, `make` after the spec table,
`tclsh spec/print_open.tcl` alone; `make release` refuses while it holds a row.
The tests hold every reference run against it (a FAIL not listed, or a listed row
that PASSes, fails CI), so no other file restates a figure that is not met.

**Not mended: the ILFD's common band** (`ilfd_common_band`, a binding row of the
brief).  Since issue 49 the reference's bias is a replica-servoed load bias (the third
of three attempts; the constant-gm bias before it left the tt band at 1.978-3.236 GHz).
The RC-extracted array locks at tt over 1.420-2.724 GHz (the lock-range row, met), but
its 16 PVT bands overlap only at 1.871-2.268 GHz: the fast-NMOS, high-VDD, cold point
runs fastest, and no attempt fitted that spread.  Under the assembled divider's top
wiring the tt band loses its top (`spec/open.tcl`).  The analysis, the attempts, every
band they reached, and why Lab 1's hand sizing gives back the drawn leaf at this bias
and not at attempt 2's: `labs/lab2-ilfd/layout/NOTES-recentre.md` (a test holds these
figures to it).

**Lab 1's delay row against the array** (issue 50).  `cell_delay` is T/8 of the ring
four of the cells make as the array connects them, running free on the array's bias with
the divider's load on every phase (`labs/lab1-delaycell/benches/delay_ring.tcl`); the
figure checks hold each of its short-form rows (tt, ss, ff; tt RC-extracted) within 4 % of
the RC-extracted array running free at the same corner.  The reference FAILs it at tt and
ss (its ring runs slower than fin/8 at 1.6 GHz) while its array meets the lock-range row:
the injection pulls this latch ring well above eight times its free-running frequency, so
the row's window (a lock band centred on 8 f0) asks more than the lock row does.  At
fs/1.98 V/-40 C the cell is monostable and its ring runs fast at a small swing.  The
figures: `spec/open.tcl`.

| lab | what is there |
|---|---|
| 1 delay cell | reference (`hand_sizing.tcl` derives the load from the measured node C), template, grader, known-bad cases, hand analysis and the spec decision |
| 2 ILFD array | reference array + replica-servoed load bias (kit devices), layout signed off (DRC, LVS, dummies/guard ring, area; the R+C netlist and the flat C-only netlist the per-net C figures come from checked net by net against the RC extraction's C-only twin, o1p's and o4n's wiring C against a hand count from the layout), benches (free-running, lock with ratio and phase-drift test, phase spacing, MC; the load is Lab 3's converters, `benches/phaseload.spice`), grader, template, known-bad cases |
| 3 prescaler | transistor-level reference (one CML-to-CMOS converter per ILFD phase, logic mux, per-phase copy register) with an ideal 8-phase source; grader, known-bad cases; layout (Magic Tcl analog front end + OpenROAD-routed kit cells by reference), DRC (KLayout full deck, Magic `drc(full)`), LVS with sizes, RC extraction and the bench on the extracted netlist (`layout_flow.tcl`); planted layout faults in the tests |
| 4 divider | counters RTL to routed, DRC- and LVS-clean layout, RC-extracted (flat, signal nets R+C) and simulated; grader, template, known-bad cases; the transistor-level chain (ideal 8-phase source, Lab 3 prescaler, RC-extracted counters); the RF-driven extracted N = 519 chain (ILFD + prescaler + counters, all RC-extracted; `chain519.tcl`) |
| 5 hand-over | Verilog model vs ngspice count sequence at N = 512 and 519; symbols checked against `.subckt`, xschem, layout ports and the extracted LVS netlist; LEF of every signed-off layout, read back; the generated datasheet; the whole divider laid out and signed off (`divider_flow.tcl`: DRC, hierarchical LVS with the own cells as cells, R+C extraction checked against C-only) |

## Test time

`make test` runs two test runners side by side (`tests/run_split.sh`, half
the cores each: most stages keep one core busy), prints both logs with the
time of each stage, and ends with the summed `N passed, N failed`.  CI runs
it on 2 cores, where it should end within 60 minutes.  It does not yet: 5189 s
(86 min) in the last clean clone on 2 cores here (the table below), and the CI
runner took 2057-4458 s for the last trees that landed.  The short forms below
sample fewer points than `make` (which grades every reference in its full form):

- Lab 2: one swept-injection run per PVT point gives both lock edges and the phase spacing
  at 2.0 GHz (`labs/lab2-ilfd/benches/README.md`: the bench and its cost against the fixed-
  frequency bisection it replaced).  CI grades the reference at tt and the two extremes of
  speed, RC-extracted (the schematic only in `make`), and the known-bad case at tt, both
  read at 2.2 GHz (`-fins 2.2`, where the reference locks), and holds the sweep against
  fixed-frequency runs at tt's lower edge ± 20 MHz (the fast bench: KLU, which the bench study
  found equal to the fine bench's Sparse run for run, in 1/2.4 of the time).  `make` sweeps all 16 points and checks both edges and 1.8/2.0/2.2 GHz
  at the four bounding points against the fine bench.
- Lab 3: the short form grades 2.0 GHz (the MC-toggled point) at tt/ss/ff;
  the full form 1.6/2.0/2.4 GHz at five corners; known-bad cases at tt, each
  with only the MC points that show its fault.  The reference layout run
  also grades its RC extraction (supply mesh merged) at tt, 2.0 GHz, MC=1:
  one transient, 121 s (84 s before the R sat between the devices, issue 14).  `make` grades the extraction at tt/ss/ff in the
  full form.
- Lab 4: CI grades the RTL, gate-level and P&R steps, one transient of the
  RC-extracted counters (tt, S = 7) and the chain step in its CI form: S = 7
  (N = 519) in one tt transient of the RC-extracted counters behind the Lab 3
  prescaler and the ideal 8-phase source, one output period (KLU: 203 s against
  Sparse's 332 s, every edge the same).  Beside it runs the RF-driven N = 519
  chain (`chain519.tcl`: the Lab 2 ILFD, the Lab 3 prescaler and these counters,
  all three RC-extracted) in its short form: one output period, the first after
  the reset (its seven 33s step the prescaler's phase pointer through the wrap
  7 -> 0), 50 ps max step, reset released at 20 ns, one transient of 336 ns.
  `make` runs the full chain (S = 0..7 at tt/ss/ff, two periods per S) and the
  N = 519 chain in its full form (two consecutive output periods, 25 ps, 100 ns
  reset); the Lab 4 README holds the two forms against each other edge by edge.
  The judge is also held on generated waveforms (7 cases over two periods, 6
  over one: the right sequence PASSes, wrong ratio/sequence/unlocked or /9 ILFD
  FAIL).  The transistor-level prescaler + counters count at N = 512 and 519 is
  in CI through test_lab5 (Verilog vs ngspice sequence).

Stage times on 2 cores (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a
clean clone, `nproc` 2 under the mask, one ngspice job per runner).  First column: 379effe
(2026-12-22), 359 passed in 5189 s, runner A 4919 s, runner B 4546 s, then 268 s for the
datasheet and figure checks; a second clean clone ran on two other cores at the same time.
Second column: 044ac67 (2026-12-21, the runners split as before), 358 passed in 5845 s, A
5134 s, B 5489 s.  The Lab 2 reference grade, the same work in both, took 2637 s in the first
and 2318 s in the second: the first hour was the slower one.  The CI runner did not finish
7745919 (044ac67 and two test-only commits) within its 7200 s; a clean clone of the next tree
showed the likely cause, the RF-driven N = 519 chain crawling at the default KLU pivot
threshold (`labs/lab4-divider/README.md`).  This machine's speed varies by 2x and more from
hour to hour; `make test` prints each verdict as it comes (runner and seconds since the
start) and ends with both runners' stage times and the names of any failed tests, so every
run reports its own.

| stage | runner | 2 cores, 379effe (s) | 044ac67 (s) | what dominates |
|---|---|---|---|---|
| test_lab1.tcl | A | 920 | 1172 (B) | the reference grade (three corners, the ring of four per corner and view, 30-run MC, leaf layout, R+C extraction and its check), seven known-bad leaves (those that fail LVS run no RC-extracted transient), the two gain cases and the ring check of the gain row (issue 48) |
| test_lab2.tcl | A | 3649 | 4240 | the reference short form (three RC-extracted sweeps, three free-running runs, MC 2), the sweep held against two fixed-frequency runs (KLU) at tt's lower edge, the known-bad case at tt |
| test_bad_input.tcl | A | 327 | 372 | 59 cases and the `-fins`/`-mc` bad values; Lab 1's grader runs the leaf's layout flow even on a broken netlist |
| test_rcx, lib, gates, open | A | 23 | 29 | 1440 gate cases, the open list's rules, the ngspice runner (stderr notes between RESULT lines) |
| test_lab3.tcl | B | 1593 | 1715 | the reference at 2.0 GHz x tt/ss/ff in series (ff/1.98 V/-40 C the longest), known-bad cases, the layout with its extraction check and extracted bench (this leaves `build/lab3/prescaler_rc.spice` for the N = 519 chain), layout faults |
| test_lab4.tcl | B | 1325 | 1298 | RTL, gate, P&R, one RC-extracted counters transient, the known-bad extraction; the chain form: the ratio transient (S = 7, ideal phases, KLU) and beside it the RF-driven N = 519 chain in its short form (one output period, 336 ns, all three blocks RC-extracted) |
| test_faults.tcl | B | 205 | 217 | the planted layout faults, the rule-group tests |
| test_lab5.tcl | B | 901 | 953 | two transistor-level sequences (N = 512, 519) and the sign-off flows the hand-over runs |
| test_lab5_divider.tcl | B | 111 | 135 | the planted-fault layouts' flows |
| test_lab2_layout.tcl | B | 172 | 195 (A) | sign-off, extraction check, the hand counts of the phase nets' C |
| test_mutants | B (last) | 239 | 298 (A) | 16 deliberate bugs, each on a scratch copy: figure bugs, each running the known-answer checks of the lab it touched; KLayout bugs, each drawing the leaf and running the rule-group test |
| test_datasheet | after A and B | 8 | 12 | the datasheet check's rules; the committed datasheet against the rows both runners saved |
| test_figures | after A and B (both cores) | 260 | 344 | the known-answer checks and the own decks and readings of the references (Lab 3 at tt, three points; Lab 2's own 100 ns transient; Lab 1; Lab 4's kit-cell counters and the N = 519 chain's waveforms read with own edge code) |

Earlier figures (before Labs 2, 5, the Lab 3 layout and issue 8): 17 min 3 s
on 2 cores, 11 min 29 s on 8 (45 passed).  See `tests/README.md` for the
fault and bad-input harnesses (`faults caught 15/15`, `bad inputs handled
67/67`: Lab 1 16, Lab 2 15, Lab 3 16, Lab 4 9, Lab 5 11, with issue 32's prescaler and the other
ideal-element cases refused by name before any simulation; Lab 2 and Lab 3 layouts carry their own planted
faults, 6/6 and 4/4; Lab 4's RC extraction has a known-bad extraction in
`tests/test_lab4.tcl`; Lab 3's `-fins`/`-mc` bad values are tested in
`tests/test_bad_input.tcl`, outside the count).

## Packages

Everything the brief names is served here; `tcllib` (Debian) is the Tcl
standard library used for option parsing and statistics.

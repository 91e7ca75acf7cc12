# tests/ — the test suite (`make test`)

`tests/run.tcl` sources every `tests/test_*.tcl` (or the files named on its
command line), prints `ok`/`FAIL` per test with its time, the time per stage,
then the open list (`spec/open.tcl`), and ends with `N passed, N failed`
(`tests/run_split.sh`, `make test`: two runners, then the list, where an entry
listed as measured in CI that no test confirmed is a failure).  `test_faults.tcl` runs last: it reuses
the layouts the lab stages built.  `IVDL_TEST_MATCH=GLOB` runs only the tests
whose name matches (development).

| file | what |
|---|---|
| `test_lib.tcl` | the `ivdl` package on fixtures and small decks |
| `test_gates.tcl` | every row of `spec/spec.tcl` judged just inside and just past its limit on each side of its kind, and impossible values (NaN, Inf, empty, a unit typo, a negative current) FAIL; generated from the table, prints the count |
| `test_open.tcl` | the open list (`spec/open.tcl`): its rules, malformed lists refused, `make release` refused while it holds a row |
| `test_datasheet.tcl` | the hand-over datasheet's check (`dsheet::check`, `dsheet::grade`): generated from fixture rows it passes; a deleted row, an edited figure, an edited inputs file or a replaced plot FAIL; against rows saved now, a figure 2.1 % off, doubled, edges swapped, moved to another corner or with another verdict, a condition added or dropped, a rows file added or missing, another form's rows and a changed Lab 5 sequence FAIL, 1.9 % off passes; the committed `labs/lab5-handover/reference/datasheet.md` is what its committed `datasheet.rows` render to, and its figures are the ones this run's reference tests saved under `build/results/` (`present_rows` in `run.tcl`); `tests/run_split.sh` runs it after both runners |
| `test_rcx.tcl` | the extracted netlist's check (`lib/rcx.tcl`, rows `rcx_net_c`, `rcx_terminals`) on the Lab 1 leaf: the reference passes; one net's C doubled, every parasitic dropped, the extraction before issue 14, and the figures' C-only netlist 3.1 % off one net (2.9 % passes) fail.  `test_lab2_layout.tcl` adds the ILFD's: the printed per-node and phase C recomputed from the RC extraction's C-only netlist, the hierarchical C-only extraction of issue 38 failing, o4n's hand count |
| `test_lab*.tcl` | each lab: the reference's rows PASS or are on `spec/open.tcl` (`open_check`), template FAIL, known-bad cases FAIL on their rows where the reference PASSes them (`proven_where_reference_passes`).  `test_lab4.tcl`'s chain form runs the RF-driven N = 519 chain (`chain519.tcl`, all three blocks RC-extracted) in its short form beside the ratio transient, and holds its judge on generated waveforms over two periods and over one |
| `test_bad_input.tcl` | bad submissions for every grader; ends `bad inputs handled N/N` |
| `test_faults.tcl` | planted layout faults; ends `faults caught N/N` |
| `test_lab5_divider.tcl` | the whole-divider layout (`labs/lab5-handover/divider_flow.tcl`): the reference signs off (the hand-over's keyed run, reused after `test_lab5.tcl`; equal phase lengths, effective phase C within 10 %, the phase C the top wiring adds printed), and the p0 phase wire cut in the top (`cases/lab5/plant_divider.tcl`, through the flow's `-fault`) FAILs LVS only; runner B, after `test_lab5.tcl` |
| `test_figures.tcl` | every reported figure against a measurement that shares none of its bench's measuring code (`cases/figures/`, one file per lab): **known answer**, the lab's own deck or judge on a made-up DUT or made-up waveforms whose figures are known by construction (unequal values in both orders, rise and fall apart, non-round currents), and **independent**, an own deck of the reference at one point measured by own Tcl code, held against the row the lab's reference test saved in this run; tolerances tighter than a factor of 2, a swapped edge or sense, and the gap between a point's least and greatest value. Runs after both runners (it reads the rows both saved) |
| `test_mutants.tcl` | deliberate bugs on scratch copies of the tree (`build/mutants/`), in two sets: **figures**, the issue-35 case's scripts (`../shared/cases/c-figure-crosscheck`, or their copies in `fixtures/figure-crosscheck/`) and `cases/mutants/figures/`, whose copies' known-answer figure checks must FAIL; **klayout**, the issue-37 case's script (`c-klayout-groups`, copy in `fixtures/klayout-groups/`) and `cases/mutants/klayout/` (a rule group off or dropped, the report's count or categories misread), whose copies' rule-group test of `test_faults.tcl` must FAIL; a bugged copy that passes, or a script that no longer applies, FAILs; runner A, last |
| `cases/` | inputs the project writes (made at test time from the references) |
| `fixtures/` | tool output taken as it came |

## Planted faults (`test_faults.tcl`, `lib/plant.tcl`)

Each layout in `cases/faults/layouts.tcl` is checked good (Magic drc(full)
0, KLayout full deck 0, LVS match), then each fault is planted into a fresh
copy and must be caught by the right check for the right reason:

| fault | must show |
|---|---|
| spacing cut | the layer's spacing rule in Magic drc(full) **and** the KLayout deck; LVS still matches |
| short, open | LVS connectivity mismatch, no property error; DRC counts unchanged (or the deck category named, e.g. floating metal for a pin stub cut off) |
| mis-size | LVS property error only; DRC unchanged |
| W or L 1.2x the kit's netgen tolerance off (`ivdl::eda::netgen_tolerance`) | LVS property error only; DRC unchanged |
| W 0.8x the tolerance off | LVS matches; DRC unchanged |
| two ports swapped on the schematic's `.subckt` line only | LVS fails on the pin order only; DRC unchanged |

The Lab 1 leaf takes the issue-36 case's files (`../shared/cases/c-lvs-ports-tol`, or their
copies in `fixtures/lvs-ports-tol/`) as its schematic, one per fault; what LVS must say of
each is worked out from the file against the reference without netgen
(`cases/lvs_edges.tcl`: pins, property or match; a change within 10 % of the tolerance
is refused as too close to call).  The Lab 4 counters take the same damages
(`mc`/`out` swapped, the flip-flop's Q pull-down 1.2x and 0.8x the tolerance wider).
`test_lab1.tcl` grades the reference with each of the case's files too.

## The Lab 1 gain row (`test_lab1.tcl`, issue 48)

`cell_dc_gain` is held against what it stands for.  Two cells made from the
reference by resizing its pairs (`cases/lab1/cases.tcl`, `lab1_gain_cases`) are
graded at the grader's corners: issue 48's hand-in (input pair 2.2 um at
L = 1.5 um, latch 0.42 um; made here equal to
`../shared/cases/c-lab1-gain-monostable/sub` in its devices, sizes and layout script,
checked when that folder is there), monostable at tt, tt RC-extracted and ss (PASSing at
tt on the servo bias of issue 49, where its ring runs; FAILing at ss, where it dies),
bistable and PASSing at ff;
and a latch that holds (pair 1 0.42 um at L = 1 um, latch 4 um), FAILing at every
corner with its trips past its level.  Each row's verdict and the kind its note
names are checked.  Then `cases/lab1/ring4_start.spice` runs a ring of four of each
cell (and of the reference) at each schematic corner: every PASS must come with a
ring that oscillates, every figure under the bare start condition (1.41 for a
monostable cell, 1 for a bistable one) with a ring that stands still.

The KLayout deck runs a rule group only when told to (`ivdl::eda::klayout_cmd` turns on
feol, beol, offgrid and floating_met), and a group left off reports nothing, so each group
has a shape that it alone reports (`ivdl::plant::rule_groups`), planted by
`lib/plant_klayout.py` in a column beside the good Lab 1 leaf: a poly sliver 0.10 um wide
(feol, `poly.1a`), a li sliver 0.10 um wide (beol, `li.1`), a li square with one edge 3 nm
off the grid (offgrid, `li_OFFGRID`, two vertices), a met1 square on no contact or via
(floating_met, `m1.x`).  The deck as every grader runs it must add exactly those items,
with its report read the same by `ivdl::eda` and by KLayout's own report reader; run with
each group off in turn (`klayout_drc`'s `off`), it must drop that group's items only (and
floating_met's with beol: the deck runs those checks inside the back-end group).

Register a layout with one call (Lab 2's ILFD array, Lab 3's prescaler):

    proc faults_lab2_prepare {dir} {
        # draw or find the good layout; return where it is
        return [dict create cell ilfd mag DIR_WITH_MAG_FILES schematic REF.spice]
        # or: cell TOP gds FILE.gds schematic REF.spice  (own_cells, schcell optional)
    }
    ivdl::plant::register lab2_ilfd faults_lab2_prepare [faults_generic \
        {net T1 layer metal1} {nets {T1 T2} layer metal1} {net T3 layer metal1}]

`faults_generic` gives the spacing cut, short and open of
`lib/plant_magic.tcl`, which finds its targets from port labels by probing
paint, so it needs only labelled nets.  A mis-size is one more fault dict:
either a Magic planter that edits a device (`planter FILE kind K env {...}`,
as `cases/lab1/plant_fault.tcl` does for the leaf) or a `schematic` edit of
the reference side (as the counters' flip-flop).  `.mag` layouts are checked
with `lib/magic_checks.tcl` (the graders' script), GDS layouts with
`lib/plant_gds_checks.tcl`.

## Bad inputs (`test_bad_input.tcl`, `cases/bad-input/`)

`cases/bad-input/generic.tcl` holds the table `{grader case reason}`.  Every
case must give every row of the grader, at least one FAIL, the reason
pattern, exit 1, no Tcl traceback, no run past the per-job timeout (ngspice
jobs capped by `IVDL_JOB_TIMEOUT`, the whole grader by `timeout`), and leave
the submission tree exactly as it was (names, sizes, mtimes, modes).  A
read-only copy under a non-ASCII folder name must grade exactly like a
writable copy.  Add a grader with one entry in `badinput_graders` (grader,
reference folder, netlist, cell, rows) and one line per case in
`badinput_table`; the generic cases (empty folder, no such folder, netlist
under the wrong name, a line cut short, a width ngspice cannot parse, pin
order, pin names, non-ASCII netlist, an ideal source shorting the supply, an
ideal clock source, a test-bench `.tran` card left in) work on any grader
whose submission is a SPICE subcircuit.  Every SPICE grader refuses an ideal
element, a card or a call of a name neither the kit nor the submission
defines by name before anything runs (`ivdl::grade::check_devices`, issue 32;
its rules are tested element by element in `test_lib.tcl`).  Lab-specific
cases go in `cases/bad-input/<lab>.tcl` as `badinput_<lab>_make`.
A grader whose submission is Verilog (`kind verilog` in `badinput_graders`:
Labs 4 and 5) takes only the empty/no-such folder and wrong file name cases
from the generic set and the rest from its maker.

Bad grader options are tests of their own, not in the count: Lab 3's
`-fins`/`-mc` with a value outside their set (or not a list) must exit 2
with one line `lab3 grade: -fins takes 1.6, 2.0 and/or 2.4, not '…'` before
anything is copied or run; good values (`2` is `2.0`) must pass the check
(graded on a missing folder: rows FAIL, exit 1; no simulation).

| grader | cases | what fails fast, before any flow |
|---|---|---|
| Lab 1 | 15 + read-only | pins, non-ASCII, bench cards, subcircuit calls, kit devices only (`check_devices`); the leaf's layout flow runs even when the netlist is broken |
| Lab 2 | 14 + read-only | pins, non-ASCII, bench cards, kit devices only in the array, its bias and a leaf handed in, subcircuit calls and node counts (`ivdl::grade::check_devices`, `check_instances`), the Magic script run once and its `ilfd.mag` loaded (`check_magic_script`, ~3 s) |
| Lab 3 | 15 + read-only | pins, non-ASCII, bench cards, subcircuit calls, kit devices only: issue 32's prescaler with an ideal `CX` (`tests/fixtures/c-lab3-ideal-element`), a resistor in a subcircuit of its own, an `.include`, a kit-looking name the kit does not have (`cases/bad-input/lab3.tcl`) |
| Lab 4 | 8 + read-only | `counters.v`: TODO, module name, ASCII code, iverilog compile, ports by name, a 300 ns simulation that must finish (`check_verilog`): no synthesis or P&R on a broken file |
| Lab 5 | 10 + read-only | every file in one pass: Verilog as Lab 4, symbols parse as xschem subcircuit symbols, `lef/CELL.lef` names a hand-over block and holds its MACRO; no ngspice run, no layout flow |

The read-only case grades one submission once: Lab 1 a copy of its
`huge_timestep` case (the whole layout flow runs from the read-only folder),
compared with the row lines the writable case gave in the table; the other
labs their templates.  (It used to grade the Lab 1 reference twice, 270 s of
the stage.)

# Lab 5 — the hand-over set

Course staff hand the divider to a PLL team: behavioural Verilog, xschem
symbols, LEF views and a datasheet, each checked by the grader.

    tclsh labs/lab5-handover/grade.tcl [-save FILE] [-work DIR] SUBMISSION_DIR
    tclsh labs/lab5-handover/datasheet.tcl -form short   # make datasheet: after make test
    tclsh labs/lab5-handover/make_symbols.tcl     # rewrites reference/*.sym
    tclsh labs/lab5-handover/maxstep_study.tcl    # max-step study of the sequence bench

| file | what |
|---|---|
| `reference/prescaler_3233.v` | behavioural 32/33 prescaler, cycle-accurate in input edges; MC sampled on the falling edge of out, the step lengthens the first mux period of the next out period (as `labs/lab3-prescaler/reference/prescaler.spice`) |
| `reference/divider.v` | the whole divider (`divider`: fin, rst, s[2:0] → fck, mc, out) = the prescaler model + the Lab 4 counters RTL (`labs/lab4-divider/reference/counters.v`) |
| `reference/*.sym` | xschem symbols of the prescaler, the ILFD and the divider (written by `make_symbols.tcl`) |
| `template/` | the student's start: `prescaler_3233.v` with TODOs, the rest as in the reference |
| `benches/tb_sequence.v` | iverilog bench: fin-edge index of every fck and out rising edge after reset |
| `benches/divider_seq.spice` | ngspice bench: transistor prescaler (Lab 3) + counters in kit cells (Lab 4 yosys netlist through `vlog2spice`), ideal 8-phase stand-in for the ILFD |
| `leaf_signoff.tcl` | the Lab 1 leaf's layout half of the Lab 1 grader (draw, Magic DRC, KLayout, LVS), so the hand-over needs no Lab 1 grade before it |
| `handover.tcl` | shared procs: the block list and where each layout is built, sequences, symbol pins, LEF write/read-back |
| `divider_flow.tcl` | the whole divider's layout and sign-off (rows `divider_drc_magic`, `divider_drc_klayout`, `divider_lvs`): the three block layouts, `divider_layout.tcl`, Magic drc(full), KLayout full deck, hierarchical LVS against `labs/lab4-divider/reference/divider.spice` |
| `divider_layout.tcl` | Magic Tcl: cell `divider` = the signed-off ILFD (mirrored), prescaler and routed counters + the top wiring (phase bus, MC/fck channel, reset inverter, supply rails, pins) |
| `lef_magic.tcl` | Magic batch: `lef write` of a layout (.mag or GDS) and `lef read` back, printing ports and size |
| `datasheet.tcl` → `reference/datasheet.md`, `datasheet.rows`, `*.png` | the hand-over datasheet, generated from the rows `make test` saved under `build/results/` (never typed); `make` writes the full form's to `build/datasheet/` |
| `maxstep_study.tcl` → `maxstep-study.md` | run time and edge accuracy of the sequence bench against the max step |

## Rows

* `handover_sequence` — per N (512, 519): input cycles of every prescaler
  period from the first fck edge after reset, and of every output period,
  over two output periods: iverilog on the submission's model against ngspice
  on the transistor circuit, printed side by side.  Short form tt, max step
  Tin/3; full form tt/ss/ff, Tin/6 (see `maxstep-study.md`: Tin/3 moves the fck edges by at most 16 ps against Tin/6, Tin/2 by 0.4 ns).  The ngspice
  result is cached under `build/lab5/seq/` keyed by the md5 of the deck and
  both netlists, so grading a second model does not re-run it.
* `handover_symbol` — per symbol: pins = `.subckt` (names and order); xschem
  netlists a one-instance schematic with a net label named after each pin,
  and the instance line's nets must come in the `.subckt`'s order; pins = the
  ports of the layout (Magic); pins = the `.subckt` line of the extracted
  netlist that LVS matched (`magic/check/CELL_lvs.spice` beside the layout),
  names and order.  The Lab 1 leaf's own symbol is checked the same way.
* `handover_lef` — per block with a layout: Magic `lef write` into
  `build/lab5/lef/`, each PIN's DIRECTION and USE set from the hand-over's
  symbol (in → INPUT, out → OUTPUT, VDD/VSS INOUT with USE POWER / GROUND;
  on a copy of the layout, the lab's own files are not touched); read back
  with Magic `lef read` and parsed as text: the pins and the size (the P&R
  die area where the layout has one) equal the layout's, every PIN has
  shapes, DIRECTION and USE as the symbol says, the macro has an OBS section.
* `handover_datasheet` — the datasheet handed in (the reference hands in
  the project's, `reference/datasheet.md`; a submission without one is judged
  on the one generated from the saved rows): every spec row listed, its text
  what `datasheet.tcl` renders from its inputs file, and its figures the ones
  the graders saved under `build/results/` now, entry by entry (same
  condition, same verdict, the figure within 2 % or the row's resolution in
  `spec/spec.tcl`, where it has one).  A lab whose rows are not
  saved yet is named in the note, not judged; with no rows saved at all the
  row is not measured.  `make test` holds the committed datasheet against
  every lab's rows of its own run once both runners are done
  (`tests/test_datasheet.tcl`).

### Where the layouts come from

| block | layout | how |
|---|---|---|
| delaycell (Lab 1) | `build/lab5/layouts/delaycell-KEY/work/magic/layout/delaycell.mag` | `leaf_signoff.tcl` run by the hand-over: the Lab 1 reference script and the Lab 1 grader's layout checks (Magic drc(full), KLayout full deck, LVS with sizes), 19 s |
| divider_counters (Lab 4) | the OpenROAD `6_final.gds` | left by the Lab 4 grader / `counters_flow.tcl` |
| ilfd (Lab 2) | `build/lab5/layouts/ilfd-KEY/work/magic/layout/ilfd.mag` | `labs/lab2-ilfd/layout/flow.tcl signoff -rc 0` run by the hand-over |
| prescaler (Lab 3) | `build/lab5/layouts/prescaler-KEY/work/magic/layout/prescaler.mag` | `labs/lab3-prescaler/layout_flow.tcl` run by the hand-over |
| divider (whole) | `build/lab5/layouts/divider-KEY/work/magic/layout/divider.mag` | `divider_flow.tcl` run by the hand-over: the ILFD and prescaler layouts above (`lab5::layout_of`, reused), the counters' routed GDS (below), `divider_layout.tcl`; both DRC decks and LVS |

The leaf, the ILFD, the prescaler and the whole divider are taken through
their sign-off flows (`lab5::signoff_layout`): KEY is the md5 of every file
those flows read (the lab's layout scripts and reference netlists, the Lab 1
leaf for the ILFD, `lib/eda.tcl`, `lib/magic_checks.tcl`, `spec/spec.tcl`,
...; for the divider the union of the ILFD's and the prescaler's sources, the
Lab 4 reference folder and counters flow, its own two scripts and
`handover.tcl`), so a resized leaf or a buffer added to the prescaler re-runs
the flows on the next grade, and a run is reused while nothing changed.
The divider flow takes the counters' `6_final.gds` from a Lab 4 run that
the tests or the grader left (the candidate paths of `divider_counters`) when
the `counters.v`, `config.mk` and `counters.sdc` that run copied equal the
reference's, and otherwise routes them itself (`counters_flow.tcl -steps pnr`
into its own folder).  The layout is handed over only
when every sign-off row of that flow PASSes (ILFD: Magic and KLayout DRC 0,
LVS match, dummies/guard ring, area; prescaler: both DRC decks 0, LVS match
with sizes; divider: both DRC decks 0, hierarchical LVS match, its R+C
netlist vs the C-only one: `rcx_net_c`, `rcx_terminals`); otherwise the symbol and LEF rows FAIL with the flow's failing
rows.  Two graders asking at once share one run (a lock file with the
owner's pid).  Measured on the shared machine: ILFD flow 32 s, prescaler
flow 118 s (OpenROAD 33 s, Magic 90 s with RC extraction); on 2026-12-16 at
load ~10-15: ILFD 12-13 s, prescaler 69-85 s, whole divider 46-59 s with the
others reused.

Measured LEF / symbol check on this branch (Magic 8.3 `lef write`, read
back with `lef read`; the reference graded with `-work build/grade/lab5ref`,
2026-12-16, all 12 rows PASS):

| block | pins | LEF SIZE (um) | read-back | symbol = .subckt = xschem = layout = LVS netlist |
|---|---|---|---|---|
| delaycell | 12 | 10.650 x 17.840 | pins and size equal; 12 PINs with DIRECTION/USE | match |
| divider_counters | 9 | 50.000 x 50.000 | pins and size equal (P&R die area) | (no symbol) |
| ilfd | 14 | 116.330 x 35.050 | pins and size equal; 14 PINs with DIRECTION/USE | match |
| prescaler | 21 | 73.900 x 232.985 | pins and size equal; 21 PINs with DIRECTION/USE | match |
| divider | 9 | 207.630 x 298.585 | pins and size equal; 9 PINs with DIRECTION/USE | match |

### The whole divider (issue 7)

Schematic: `labs/lab4-divider/reference/divider.spice`, `.subckt divider
VDD VSS RFP RFN S0 S1 S2 RST OUT` (the symbol's pins and order): the ILFD
array `ilfd`, the prescaler `prescaler`, the counters `divider_counters` and
one kit `sky130_fd_sc_hd__inv_2` (RST is the prescaler's active-high reset;
the counters take rst_n), wired as the chain benches wire them: ILFD taps
o1p o2p o3p o4p o1n o2n o3n o4n = p0..p7 on P0..P7, Nk = p(k+4), prescaler
OUT (fck) -> counters clk, counters mc -> prescaler MC; VBN/VBP of the ILFD
are left open (monitors).  The counters' subcircuit is a build product (the
routed netlist, `openroad write_verilog -include_pwr_gnd` through
`lab4::vlog2spice`), so the file does not include it: `divider_flow.tcl`
writes the LVS source (kit cells, leaf, bias, array, prescaler, counters,
divider).

Layout (`divider_layout.tcl`, floorplan in its header; the ILFD's tap, RF and
supply positions are read from its labels in `ilfd.mag`, the counters' die,
pins and straps from the routed DEF, so a re-drawn block moves the wiring with
it or stops the script with the reason): the prescaler as
Lab 3 draws it; left of it a bus of eight vertical met2 phase lines in phase
order, unshielded, 1.35 um apart (neighbours one phase step, 45 deg, apart),
met3 stubs to the P/N pins (a row's P and N stubs carry antiphase taps: they
jog 1.5 um apart left of the prescaler edge); the
ILFD mirrored so that its met4 tap tracks face the bus, docked at the middle
of the prescaler's converter rows (its taps between rows 3 and 4), so each
phase line spans only the two rows it feeds (4 rows apart); the counters
under the prescaler with a met3 channel for MC and fck; the reset inverter
(kit inv_2 + tap cell) right of the counters; VDD (met3) and VSS (met4) rails
along the bottom edge, to which the ILFD's rails, the prescaler's logic
straps, the counters' met4 straps and the inverter row are brought down; the
signal pins on met2 at the bottom edge.  The kit cells of the prescaler, the
counters and the inverter are the kit's own (by reference, `libs.ref`); the
counters' routed cell and its via cells are read from the GDS into
`build/`.

Measured by `divider_flow.tcl` (the reference, 2026-12-16, shared machine
at load ~15; the phase nets and their C re-measured on the unshielded bus,
`taskset -c 0-3`, load ~8-10):

| figure | value |
|---|---|
| size | 207.63 x 298.58 um = 61995 um2 (0.0620 mm2; the prescaler's height and the ILFD's width set it: the area above and below the ILFD is empty) |
| Magic drc(full) | 0 |
| KLayout sky130A_mr.drc, feol/beol/offgrid/floating_met | 0 items |
| netgen LVS | `Circuits match uniquely`, no property errors; the top has 4 instances and 22 nets; divider, ilfd, delaycell, ilfd_bias, prescaler and divider_counters compared as cells (netgen flattens only cells of one side: prescaler_fe, prescaler_logic and 27 kit device wrappers of the gencells) |
| RF inputs | RFP and RFN 154.360 um of met2 each, from the ILFD's pins straight down to the bottom edge |
| extracted devices | 1553, flattened, parallel fingers counted apart (711 nfet_01v8, 104 special_nfet_01v8, 63 pfet_01v8, 674 pfet_01v8_hvt, 1 res_high_po_0p35) |
| phase nets | 120.955 um of drawn centre line each, from the ILFD's tap pin to the prescaler's two pins (met2 84.6-94.1 including a tail of 0-6.65, met3 11.0-29.9 with the stub jogs, met4 6.5-15.9): equal in total, not per layer (the shielded bus before: 117.405 um) |
| phase wiring C (C-only extraction of the whole divider flattened, every C on the net: ILFD tap tracks, bus, prescaler P/N tracks; total / effective with couplings weighted by 1 - cos of the phase step; 2026-12-20) | p0 46.5/42.2, p1 51.0/40.4, p2 51.3/40.8, p3 51.2/42.4, p4 51.2/42.2, p5 51.9/41.7, p6 52.3/42.4, p7 48.4/44.5 fF; effective spread max/min 1.101 (the array's own taps spread 11 %, o4n = p7 the most) |
| phase C the top wiring adds (effective; whole divider - ILFD alone - prescaler alone, each cell flattened and extracted alone, P_k = p_k, N_k = p_(k+4); 2026-12-20) | p0 10.5, p1 8.7, p2 8.7, p3 9.8, p4 9.8, p5 8.8, p6 9.2, p7 10.5 fF (max 10.5); the blocks alone: ILFD taps 19.8-22.0 fF, prescaler P_k + N_(k+4) 11.9 fF.  Before issue 38 these came from the hierarchical extraction, which lost substrate C (p7 9.2, the others 6.6-7.4 fF; with two VSS shields per line, the first layout: 18.9-20.3 fF) |
| RC extraction (magic_flow's step "rc": flattened with the top's labels only, extresist on every net, the supplies included, each C counted once; 2026-12-17) | 14929 R (VDD 4779, VSS 4996, p0-p7 24 each), 17823 C (C-only of the same extraction: 9037 C), 1553 devices, 668 nets; extraction 5.3-6.1 s, the per-net comparison 1.1-1.9 s.  `rcx_net_c` 0.60 % (2302.5 vs 2302.6 fF in all; worst net a_3659_n8833 0.371 vs 0.373 fF, a kit-cell node), `rcx_terminals` 0 (6211 of 6211 terminals behind wiring R).  The R+C netlist is checked, not simulated: no bench takes the whole divider |
| flow time | 36-57 s Magic (assembly, GDS, drc(full), extraction), 9.5-13 s KLayout, 1.1-1.5 s LVS; 46-59 s in all (the hand-over's runs) with the ILFD and prescaler layouts reused; the unshielded bus: Magic 43-83 s (now with the three C netlists), KLayout 8.9-21 s, LVS 0.9-1.8 s (three runs, `taskset -c 0-3`, 3 ngspice jobs beside them); the RC extraction adds 6.5-14 s (CPU 6.5 s: 35.3 vs 29.1 s user for the whole flow with `-rc 1` / `-rc 0`, the others reused, load ~9) |

Known limits: the phase nets are matched in drawn length (equal in total, not
per layer) and come out within 2.4 % in effective wiring C; RFP and RFN run
154.36 um of met2 each (equal) from the ILFD down to the bottom edge; the
whole divider has no RC-extracted bench of its own (the N = 519 chain of
Lab 4 simulates the three blocks' extractions without the top wiring).

**The top wiring loads the ILFD beyond what Lab 2 signed off, and the ILFD
loses its upper band with it.**  The Lab 2 lock bench models the
RC-extracted array and `phaseload` (the prescaler's converters with their
extracted input wiring), i.e. the ILFD and the prescaler's inputs extracted
alone; the bus between them is in neither.  `divider_flow.tcl` measures what
the top adds (row "phase C the top wiring adds" above): 8.7-10.5 fF effective
per phase on this layout (the first layout's two VSS shields per line added
18.9-20.3 fF, as the hierarchical extraction counted it).  Proxy: the Lab 2 lock bench (`ilfd_lock.spice`
through `tools/ilfd_sizing_study.tcl NAME -tapc C -fins ...`) on the
RC-extracted reference ILFD at tt/1.8 V/27 C, with C fF added as a grounded
bench capacitor at each of the eight ILFD pins (the deck's CW element): a
lumped stand-in at the ILFD's pins for the distributed top wiring, whose
couplings are folded in through the effective C; not an extraction of the
whole divider.  One ngspice job per run, 3 at a time, `taskset -c 0-3`
(2026-12-16):

| extra C per tap | 1.4 GHz | 1.6 GHz | 2.0 GHz | 2.1 GHz | 2.2 GHz | 2.4 GHz | wall per batch |
|---|---|---|---|---|---|---|---|
| 0 (the reference, as Lab 2 signs it off) | lock (handout) | lock (handout) | lock (handout) | | | **lock** (300.0 MHz, phase error 1.02 %) | 504 s |
| 3.0 | | | | | | no (254.2 MHz) | 493 s |
| 9.2 (this layout's worst phase, as the hierarchical extraction gave it) | | lock (0.20 %) | lock (0.49 %) | lock (0.75 %) | no (243.1 MHz) | **no** (223.1 MHz) | 520 s; 493 s (2.2); 338 s (2.1) |
| 10.0 (the former test budget) | lock (0.19 %) | lock (0.19 %) | lock (0.51 %) | lock (0.84 %) | no (232.7 MHz) | | 392 s (1.6, 2.0); 369 s (1.4, 2.1, 2.2) |
| 20.3 (the shielded bus's worst phase) | | lock (0.26 %) | **no** (locks /10: 200.0 MHz) | | | **no** (189.8 MHz) | 509 s |

So the assembled divider's ILFD would lock at tt up to 2.1 GHz, not at
2.2 or 2.4 GHz: the `ilfd_lock_range` row (1.6-2.4 GHz) passes on the Lab 2
bench but not with the top wiring.  At the bounding points (+10 fF, a few
runs): ss/1.62 V/125 C locks 1.8 GHz (the bench reference does not) but not
2.2, sf/1.62 V/125 C and ff/1.98 V/-40 C lock 2.2, fs/1.98 V/-40 C locks
neither 2.0 (/9) nor 2.2 (labs/lab2-ilfd/layout/NOTES-history.md).  The edges roughly follow f ~ 1/C on the
Lab 1 node budget (49.5 fF, an estimate): the reference's upper edge (between
2.40 and 2.45 GHz) x 49.5 / 58.7 = 2.02-2.07 GHz with 9.2 fF (measured:
between 2.1 and 2.2), x 49.5 / 69.8 = 1.70-1.74 GHz with 20.3 fF (below 2.0),
and 3 fF (6 %) is more than the < 0.05 GHz (2 %) margin at 2.4 GHz.  No layout of
this floorplan brings the top to 0: every phase spans 86 um (P_k and N_(k+4)
are four converter rows apart) and 3 fF already loses 2.4 GHz.  Tried and
dropped: the lines on met4 (thicker metal, more coupling to the neighbour
lines: 7.8-9.6 fF), a 1.2 um pitch (6.3-9.2 fF, the same worst phase).  The
ILFD must be re-sized for the assembled load.  The table above was measured
before issue 14 (each capacitance counted once); the lock range with this load,
measured now, is on `spec/open.tcl` (its tool row: + 10.5 fF per tap, the
flat extraction's worst phase, locks at 1.8-2.6 GHz in 0.2 GHz steps, not at
1.6; `tests/test_lab5_divider.tcl` holds that row's load to the figure this
flow prints, within the open list's 2 %).  No test holds the top to a C
budget: the figure that counts is the ILFD's lock under the load.  The p7
outlier of the earlier figures (9.2 fF against 6.6-7.4 fF) was the
hierarchical extraction's: it lost 4.5 fF of the ILFD's o4n (p7's tap) to
VSS in "ILFD alone" (issue 38).  Extracted flat, the two end lines of the
bus, p0 and p7, add the most (10.5 fF each).

Datasheet: the whole divider's sign-off rows reach it from `divider_flow.tcl`'s
`-save` (`make`) and from the hand-over's keyed run of the same flow (`make
test`, `rows.rows` beside its log), and its area and pin tables take the
divider from `build/lab5/lef/divider.lef`.

Symbols: `make_symbols.tcl` reads the ILFD's pins from
`labs/lab2-ilfd/reference/ilfd.spice` and the divider's from
`labs/lab4-divider/reference/divider.spice` (the same 9 pins the hand-over
first proposed; the symbol file is unchanged).

`tests/test_lab5_divider.tcl`: the reference signs off (rows PASS, `rcx_net_c`
and `rcx_terminals` included, the RC netlist with the LVS extraction's device count, every
own cell compared as a cell, eight equal phase lengths, effective phase C
within 10 %, the phase C the top wiring adds printed, every row PASS or on
`spec/open.tcl`, the LVS netlist's pins = the symbol), and a planted fault (`tests/cases/lab5/plant_divider.tcl`,
the p0 line cut 1 um at its net label between P0's stub and the ILFD tap)
FAILs `divider_lvs` with a connectivity mismatch (netgen: net p0 loses
prescaler/P0) while both DRC rows still PASS; a second (a met2 tab on the p3
line to 0.10 um of its neighbour) FAILs `divider_drc_magic` (met2.2, 4) and
`divider_drc_klayout` (m2.2, 1) while LVS keeps its match (44 s).  The two
planted runs skip the RC extraction (`-rc 0`): their rows are DRC and LVS.

### Inputs checked first

Before anything runs, the grader checks every file of the submission in one
pass (seconds): the five files are there, the Verilog models have no TODO,
are ASCII outside comments, compile with iverilog, have their ports
(`prescaler_3233`: fin mc rst out; `divider`: fin rst s fck mc out; a
wrapper connects them by name) and simulate 300 ns without hanging (a
zero-delay loop is killed after 10 s, or `IVDL_JOB_TIMEOUT`); the symbols
are ASCII xschem subcircuit symbols with named pins; any `lef/*.lef` is
`lef/CELL.lef` of a hand-over block with its MACRO.  Any problem fails every
row at once (the row of the broken file names its problem, the others say
what to fix first), so a careless submission costs no transistor-level run
and no layout flow (`tests/cases/bad-input/lab5.tcl`, 11 cases).

A submission may hand in its own LEF views as `lef/CELL.lef`: the grader
then checks those against the layout instead of the ones it writes.

Known-bad cases (`tests/cases/lab5/cases.tcl`, made at test time): a model
that applies MC one prescaler period late (ratios still 32/33 and 519 per
output period, the sequence differs), a LEF with a pin deleted (checked by
`lab5::lef_check` and, handed in as `lef/delaycell.lef`, by the grader), a
prescaler symbol with MC and RST swapped.

The full form (`make`) matched at tt, ss/1.62 V/125 C and ff/1.98 V/-40 C
for both N; its ngspice runs took 479 s (tt), 327 s (ss) and 1384 s (ff) per
pair on the shared machine, 37 min for the grader in all.

`tests/test_lab5.tcl` (6 tests) took 323 s and 385 s in two runs with
`IVDL_JOBS=2` on the shared machine (load ~15 on 8 cores): 314-364 s of it is the reference's fresh transistor-level
run (two ngspice jobs, N = 512 and 519, ~1100 input cycles each at max step
Tin/3); the known-bad cases reuse that run (cached by the md5 of deck and
netlists) and take seconds.

# Lab 4 — programmable divider N = 32P + S: counters and the chain

`reference/counters.v` (`divider_counters`): swallow counter (S = 0..7 from
`s[2:0]`) and program counter (P = 16) around the 32/33 prescaler,
N = 33·S + 32·(16−S) = 512 + S.  The header comment is the MC timing contract:
MC is a flip-flop output registered on fck edge k−1 and used by the prescaler
for the period that starts at edge k (the phase-change enable is clocked by
the same fck edge); the prescaler may sample it anywhere from
tcq + tsetup after edge k−1 up to edge k (+hold).  The swallow counter is
loaded with S on the edge before the program counter's reload, so MC = 1 for
exactly periods 0..S−1 of every output period; `out` (program counter MSB)
rises at each output period start.

    tclsh labs/lab4-divider/counters_flow.tcl [-rtl FILE] [-work DIR] [-steps "rtl gate pnr spice rcx"]

runs everything into `build/lab4/` and prints PASS/FAIL rows:
`counters_ratio_rtl`, `counters_ratio_gate` (N for S = 0..7, in order),
`counters_sequence` (S×33 then (16−S)×32 in every output period),
`counters_drc_klayout`, `counters_lvs`, `counters_spice`,
`counters_spice_rcx` (the same transistor-level bench on the RC-extracted
layout: short form tt, S = 7, one transient; full form S = 0 and 7 at
tt/ss/ff).  The pnr step also writes the RC extraction
`pnr/rcx/divider_counters_rc.spice` that the chain uses.

| file | what |
|---|---|
| `reference/counters.v` | the counters (RTL) |
| `reference/divider.spice` | the whole divider's hierarchical schematic (`.subckt divider`: ILFD + prescaler + `divider_counters` + reset inverter, pins of the hand-over's `divider.sym`); its layout and LVS: `labs/lab5-handover/divider_flow.tcl` |
| `reference/config.mk`, `counters.sdc` | OpenROAD flow (sky130hd), 50×50 µm die, clk 10 ns constraint |
| `benches/tb_counters.v` | iverilog bench with a behavioural 32/33 prescaler, MC sampled at the fck edge or 16 fin cycles before |
| `benches/counters_tran.spice` | ngspice bench of the counters (kit-cell netlist or the RC extraction; instance by pin name, max step a parameter; clk 62.5 MHz) |
| `vlog2spice.tcl` | gate Verilog → SPICE subcircuit on the kit's `sky130_fd_sc_hd.spice` |
| `counters_flow.tcl` | the driver |
| `extract_rc.tcl` | `lab4::extract_rc`: the RC extraction of the routed GDS (Magic settings a parameter, for the tests' known-bad extraction) |

Known-bad counters for the tests are generated from `counters.v` at test
time (`tests/cases/lab4/cases.tcl`).  A swallow counter reloaded one period
late keeps every ratio (the 33-block only moves to periods 1..S): only the
sequence row catches it.

The rcx row has a known-bad case of its own (`lab4_rcx_case_make`,
`tests/test_lab4.tcl`): the routed reference GDS extracted with cause 1
below (`extract no all` + `extract do local/capacitance/coupling/resistance`,
flat R+C as the flow does otherwise: 102 pF in all against 0.36 pF).  Its
R+C and C-only netlists agree with each other (`rcx_net_c`, `rcx_terminals`
PASS), so only the simulation sees it.  The
rcx step alone on it (tt, S = 7, ~35 s) gives `out` never rising in 50
clocks, and `counters_spice_rcx` must FAIL with "the counters do not
count".  DRC and LVS (their own extraction) cannot see this fault.

## RC extraction of the counters (`lab4::extract_rc` in `extract_rc.tcl`)

Magic reads the routed GDS, flattens it, extracts with the extractor's
defaults, and runs `extresist` on every net but VDD and VSS
(`extresist tolerance 10`, `ext2spice extresist on`, `cthresh 0`,
`rthresh 0`).  Signal nets come out as R networks with coupling C and C to
ground; the two supplies keep their C only.  Each capacitance is counted
once (issue 14): the flatten keeps only the top labels (`-dotoplabels`),
`ivdl::rcx::count_once` rewrites the `.res.ext`, and the C-only netlist of
the same extraction (`divider_counters_rc_conly.spice`) is checked against
it (`rcx_net_c`, `rcx_terminals`, printed by the pnr step; the rcx step,
the grader's chain and `chain519.tcl` refuse a netlist that fails them).
Figures: the table below.

### Measured: the counters' RC netlist before / after issue 14

Same routed layout (identical DEF), short form
`tclsh labs/lab4-divider/counters_flow.tcl -steps "pnr rcx"`, full form
`IVDL_FORM=full tclsh labs/lab4-divider/counters_flow.tcl -steps rcx`
(`IVDL_JOBS=2`); before = commit 811bdb2.  Edge delays: the bench's circuit
(S = 7, 5 fF loads) with `tran 0.1n 560n` and `meas ... when v(X)=VDD/2`,
from the clk edge at VDD/2; every such edge in the run, rounded to 10 ps.

| | before | after |
|---|---|---|
| resistors / capacitors / C in all | 1764 / 2133 / 491 fF | 1578 / 4018 / 360 fF |
| C to VSS / coupling C | 429 / 61 fF | 194 / 166 fF |
| C of clk / mc / out | 6.29 / 2.19 / 1.83 fF | 4.46 / 1.71 / 1.29 fF (= C-only) |
| `rcx_net_c` / `rcx_terminals` | — | 0.60 % / 0 (1047 of 1047 behind R) |
| Magic RC extraction | 1.3 s | 1.3 s |
| `counters_spice_rcx` short (tt, S = 7) | PASS | PASS |
| `counters_spice_rcx` full (S = 0, 7 × tt/ss/ff) | PASS | PASS |
| clk → MC fall / rise, tt | 1.16 / 1.22 ns | 1.24 / 1.28 ns |
| clk → out fall / rise, tt | 1.28 / 1.41 ns | 1.34 / 1.43 ns |
| clk → MC fall / rise, ss/1.62/125 | 1.79 / 1.84 ns | 1.91 / 1.93 ns |
| clk → out fall / rise, ss/1.62/125 | 1.97 / 2.11 ns | 2.04 / 2.15 ns |

Before, the unlabelled nets lost their coupling C and the labelled ones
counted it again to VSS.  The C-only netlist of the same extraction gives
clk → MC 1.20 / 1.25 ns at tt (the wiring R adds 0.03-0.04 ns).  The chain
figures below were measured on the before netlist.

Why the earlier RC netlist never toggled (each cause measured on this layout):

1. **`extract no all` then `extract do capacitance/coupling/resistance`.**
   After `extract no all`, re-enabling every option that `extract do`
   lists still leaves a hidden one off in Magic 8.3.629.  The node
   area/perimeter is then 0 and the coupling capacitances come out about
   90x too large.  The kit's `sky130_fd_sc_hd__inv_1`, extracted alone,
   gets A-Y 4.26 fF instead of 0.048 fF, and the routed block gets 24 pF
   in all.  `extract do all` restores the right values.  The counters
   bench (`counters_tran.spice`, tt, S = 7) on that C netlist gives an out
   period of 9 clocks and MC high 2/0 periods, so `counters_spice_rcx` FAILs
   it.  The flow now keeps the defaults.  (The same settings on today's
   flat R+C extraction: 102 pF in all, and `out` does not rise at all.)
2. **`**FLOATING` after capacitor values.**  ngspice rejects Magic's
   remark ("unknown parameter (*)"), so the netlist does not load.  The
   flow strips it.
3. **Hierarchical extraction.**  The flow writes its vias as GDS cells,
   and `extresist` on abutted cells of a hierarchy is not reliable.  The
   extraction is flat: no cell subckts, so nothing clashes with the kit's
   names.
4. **Resistance of the supply nets.**  With VDD and VSS R-extracted there
   are 7123 resistors, 5359 of them on the supplies, with values down to
   4 mΩ.  The counters bench then did not finish in 1200 s, against 240 s
   without them at 0.5 ns max step.  The rails of a 50 µm block are ideal
   enough: VDD and VSS keep their C only.

The RC netlist's ports come in Magic's order of the GDS labels (VDD VSS
clk out rst_n s[0] s[1] s[2] mc; the benches connect them by name); the
LVS extraction numbers them in the interface's order
(`lab4::counters_pins`), the order its schematic side is written in.  The
device terminals are the ones in the LVS netlist.  The substrate and wells are
VSS/VDD through the cells' taps, with no floating well node (`VPB`/`VNB`
merge into VDD/VSS in the flat netlist).

The counters bench on this netlist at tt, S = 7: 2 ns max step (the
samples are identical to a 0.5 ns run), `.option klu`.  Analysis took 96 s
against 172 s with Sparse 1.3, and the whole job 111 s on one core at a
machine load of ~6-11.  The gate-level kit-cell netlist at 2 ns takes 42 s
of analysis.

## Grader and the chain bench

    tclsh labs/lab4-divider/grade.tcl ?-prescaler FILE? ?-ilfd build|FILE|ideal? ?-prescaler519 build|FILE?
          ?-steps "rtl gate pnr rcx chain"? ?-tstep S? ?-tstep519 S? ?-corners SET|{p/vdd/temp ...}?
          ?-periods N? ?-chain519 0|1? FOLDER

`FOLDER/counters.v` goes through `counters_flow.tcl` (rtl, gate, pnr, rcx) and
then into `benches/chain.spice`, one deck for every chain measurement with
the DUT netlists as parameters (`chain.tcl` builds it and judges the
waveforms in Tcl from `wrdata chain.dat`: fck, out, mc, s):

* ILFD: `phases_ideal.spice` (ideal 8-phase stand-in, bench sources), or an
  injection-locked ILFD driven by RF: a netlist with `.subckt delaycell`
  (Lab 1 cell in the 4-cell latch ring of `ring4_lockrange.spice`,
  `phases_ring4.spice`) or with `.subckt ilfd` (the Lab 2 array, schematic
  or RC-extracted; pins matched by name: VDD VSS RFP RFN o1p o1n o2p o2n
  o3p o3n o4p o4n VBN VBP — `phases_ilfd.spice`).  The array's taps in lag
  order o1p o2p o3p o4p o1n o2n o3n o4n are phases 0..7: nets p0..p7 on the
  prescaler's P0..P7, and its Nk (the complement of Pk) on p(k+4)
  (`lab4chain::prescaler_nets`); VBN/VBP are monitors and stay open; the
  RF drive and the `.ic` start-up kick are those of Lab 2's
  `ilfd_lock.spice`.
* prescaler: any netlist with `.subckt prescaler` and the Lab 3 pins
  (default `labs/lab3-prescaler/reference/prescaler.spice`).
* counters: the RC extraction of the routed layout
  (`pnr/rcx/divider_counters_rc.spice`), `.subckt divider_counters`, pins
  by name.  A netlist that defines its own `sky130_fd_sc_hd__*` cells
  (a hierarchical extraction) gets them renamed
  (`lab4chain::prepare_dut`) so they cannot clash with the kit's cells.
* S is a bench PWL on `s[2:0]`, changed half an output period before a
  load edge; each output period is judged against the S read from the
  waveform at its load edge (and unchanged around it).

`chain.dat` also holds `ph` = v(p0) − v(p4), the ILFD's phase 0, from which
`lab4chain::ilfd_lock` judges the lock as Lab 2 does (period 8/fin within
0.1 %, phase drift against the RF grid under 20°, pull-in before the reset
release).

Rows: `chain_ratio` (one row per corner and S: every output period of the
window exactly 512 + S input cycles, with S × 33 then (16 − S) × 32 prescaler
periods), `counters_mc_slack` (every MC edge to the next fck falling edge,
where the prescaler samples MC), `chain_519_sequence` (the output periods at
S = 7 of the RF-driven chain, two in the full form, the first after the reset
in the short form; PASS needs all three DUTs RC-extracted, the row names those
that are not).  Short form: tt, S 0-2, 3-5 and 6-7 in three transients (one
output period per S) + the N = 519 chain in its short form; full form (`make`):
tt, ss/1.62/125, ff/1.98/−40, two periods per S + the N = 519 chain in its full form.
`-corners`, `-periods` and `-chain519 0` choose other corners, periods
per S, or leave out the RF-driven chain (the measurement below).
`-svals LIST` checks only those S values (up to three per transient); every
`chain_ratio` and `counters_mc_slack` cond says which S were checked
(`S checked: 0..7`, or e.g. `S checked: 0,7 of 0..7`).  `-steps chain`
without `pnr` reuses the counters that an earlier grade of the same
`counters.v` routed in the same `-work` folder, or routes them first when
there are none or they are older than the flow's scripts.
CI (`make test`, `tests/test_lab4.tcl`) grades the reference's chain as
`grade.tcl -steps chain -svals 7 -corners typical -periods 1`
after the reference grade: S = 7 (N = 519) in one tt transient, one output
period (N = 512 at transistor level is in CI through Lab 5's sequence), and
beside it the RF-driven N = 519 chain in its short form (below).
The output period that starts at the first out edge after reset is judged
too (the swallow counter is loaded one edge before it, as in every later one).

`chain_timing.tcl COUNTERS_NETLIST -steps {...}` runs the
N = 519 chain with several max steps and prints wall time and the edge
differences against the finest run.

## Measured: the chain with the RC-extracted counters

Ideal 8-phase stand-in at 2.0 GHz → Lab 3 reference prescaler (schematic,
the current `labs/lab3-prescaler/reference/prescaler.spice`) → counters
RC-extracted from the routed layout.  One output period per S, S = 0-2,
3-5 and 6-7 in three transients per corner, 100 ps max step, KLU (since
changed to Sparse, see below).  Run:
`grade.tcl -corners three -periods 1 -chain519 0 labs/lab4-divider/reference`
(`IVDL_JOBS=2`, 2 transients at a time, machine load 6-11 of 8 cores):

| S | N | prescaler moduli | tt/1.8/27 | ss/1.62/125 | ff/1.98/−40 |
|---|---|---|---|---|---|
| 0 | 512 | 16x32 | PASS | PASS | PASS |
| 1 | 513 | 1x33 15x32 | PASS | PASS | PASS |
| 2 | 514 | 2x33 14x32 | PASS | PASS | PASS |
| 3 | 515 | 3x33 13x32 | PASS | PASS | not measured |
| 4 | 516 | 4x33 12x32 | PASS | PASS | not measured |
| 5 | 517 | 5x33 11x32 | PASS | PASS | not measured |
| 6 | 518 | 6x33 10x32 | PASS | PASS | not measured |
| 7 | 519 | 7x33 9x32 | PASS | PASS | not measured |

MC slack: the prescaler's sampling edge (fck falling) minus the MC edge,
over every MC edge of the three transients.  Limit 2 ns, the ss setup
time of the prescaler's MC flip-flop.

| corner | MC slack | fck rise → MC, worst | MC edges | wall time per transient (S 0-2 / 3-5 / 6-7) |
|---|---|---|---|---|
| tt/1.8/27 | 6.75 ns | 1.23 ns | 18 | 798 / 818 / 506 s |
| ss/1.62/125 | 6.21 ns | 1.82 ns | 18 | 632 / 582 / 421 s |
| ff/1.98/−40 | 7.15 ns (S 0-2 only) | 0.84 ns | 6 | 2217 s / stopped at 3588 s / stopped at 3862 s |

Without wiring parasitics (the LVS netlist, earlier run) tt had 7.09 ns
and 0.90 ns.  The RC wiring adds 0.33 ns to fck → MC.  At the slow corner
MC settles 6.2 ns before the prescaler samples it, 3x the setup limit.  The
counters draw 0.031-0.033 mA on average at tt (`idd_counters_ma`).

### Earlier runs (counters without wiring parasitics: the LVS netlist)

N = 519 chain driven by RF at 2.0 GHz through the Lab 1 latch ring
(schematic, VBP = VBN = 0, 15 fF wiring estimate per node):
**N = 525: 3x34 1x33 3x34 9x32 | N = 522: 3x33 1x34 1x33 2x34 9x32** — a
mismatch.  The ring's phases are rail to rail (0.07-1.88 V), and the
prescaler's make-before-break step connects two adjacent ring nodes
through the mux for about 4 Tin.  That ties the two phases together,
which shifts the ring's phase by a further input period (34 instead of
33).  The same prescaler and counters count 7x33 9x32 exactly from the
ideal source (1 kΩ per phase).  So Lab 2 has to isolate the ring from
the mux, with a buffer per phase or a mux that does not short two taps.
Since 2026-12-16 the Lab 3 reference restores every phase with its own
converter and ORs the restored phases in logic (no tap ever sees another).
The same N = 519 ring chain job (tt, 100 ns pull-in, 100 ps max step, counters
extracted from the routed layout) then counts **N = 519: 7x33 9x32 | N = 519:
7x33 9x32**, wall time 1184 s (see `labs/lab3-prescaler/layout/NOTES-issue5.md`).

Max step of the chain transient (`tran TSTEP`: ngspice takes TSTEP as its
max step, and the accepted points were exactly TSTOP/TSTEP, so the
truncation-error control never shortened a step).  The run is the chain
at N = 519, 577 ns, ideal source, gate-level counters, Sparse solver.
Edges are compared with the 50 ps run.  "Period error" is the worst
distance of an fck period from a whole number of Tin: with ideal phases
every fck period is a whole number of Tin, so this shows the numerical
error without a reference run.

| max step | wall | points | fck edges vs 50 ps | out / MC edges vs 50 ps | period error |
|---|---|---|---|---|---|
| 50 ps | 655 s | 11554 | — | — | 0.2 ps |
| 100 ps | 514 s | 5791 | 47 ps | 91 / 96 ps | 23 ps |
| 200 ps | 387 s | 2909 | 215 ps | 27 / 113 ps | 100 ps |
| 200 ps, `trtol=1` | 345 s (300 ns) | 3041 | 71 ps | 42 / 29 ps | 81 ps |

Only 50 ps keeps edges within a few ps (its period error is 0.2 ps).  A
25 ps run, which would have checked 50 ps, did not give a valid
comparison, so it is still owed.  The grader uses 100 ps: counts are
rounded to whole Tin with 0.25 Tin = 125 ps of tolerance, and the 23 ps
period error is well inside it.  200 ps leaves too little margin.
`.options klu` took a 60 ns run from 63 s to 44 s (Sparse 1.3 vs KLU), on the
counters before their RC extraction.  With the RC-extracted counters clocked by the
prescaler, KLU needs 44 Newton iterations per timepoint (30 ns of the S = 0,7 CI
transient: 340 s, 998 points) where Sparse needs 7.4 (30 s, 316 points): the deck
uses Sparse (`tranopts`, default none).  Every chain transient runs on one ngspice thread (the
project's rule: parallel runs, not threads; the tables below that name 2-4
threads were measured before).

Wall times in the test run (100 ps, KLU, load ~11): N = 519 chain with the
ring, 0.66 µs simulated, about 10.5 min; each S half (4 output periods,
1.05 µs), about 18.5 min.  Lab 4's part of `make test` took **2241 s
(37 min)** with the halves.  The grader now splits S into 0-2, 3-5 and
6-7, longest first.  On the same load this should come to about 24 min
of chain plus about 6 min for the flow; that split has been
checked by building the decks only, not by a full run.

## The RC-extracted chain at N = 519 (`chain519.tcl`, row `chain_519_sequence`)

    tclsh labs/lab4-divider/chain519.tcl                 # short form: rebuilds the ILFD RC netlist, runs, judges
    IVDL_FORM=full tclsh labs/lab4-divider/chain519.tcl  # full form (as `make` grades it)
    tclsh labs/lab4-divider/chain519.tcl -fin 1.8 -tstep 25e-12 -tstop 745e-9 ...
    tclsh labs/lab4-divider/chain519.tcl -judge build/lab4/chain519/tt/sim/chain.dat -trst 20e-9 -periods 1

Three RC-extracted blocks, in one deck (`benches/chain.spice` with
`phases_ilfd.spice`):

* ILFD: the Lab 2 array, `build/lab2/ilfd_rc.spice`.  The default
  `-ilfd build` re-runs `tclsh labs/lab2-ilfd/layout/flow.tcl rc` on every
  call, so a changed leaf, bias or array is the one that
  runs.  It is driven at RFP/RFN as in `ilfd_lock.spice`: 0.8 V DC, 0.5 V
  per side, with the same `.ic` kick.
* prescaler: the Lab 3 layout's RC netlist, `build/lab3/prescaler_rc.spice`.
  Its supply mesh is merged into VDD/VSS (`rc_lump_supply`, 5824 R, as in
  Lab 3's extracted bench).  It is re-made by `layout_flow.tcl` when its
  sources are newer.
* counters: `build/lab4/pnr/rcx/divider_counters_rc.spice`, re-made by
  `counters_flow.tcl -steps pnr` when `reference/` is newer (the grader
  passes the counters it routed).

The prescaler and counters stay in reset (`-trst`) while the ILFD pulls in
(1.6-1.7 ns).  The judge (`lab4chain::judge519`) takes the last output
periods with S = 7 (`-periods`) and prints their moduli.  It also checks the
ILFD's lock from `ph` (period 8/fin, drift, pull-in before the reset
release).  When the ILFD runs at another ratio, the note also gives the
moduli counted in the ILFD's own phase steps.  ngspice streams its progress
(`Reference value : t`) into `WORK/sim/ngspice.log`; the wall time goes to
`WORK/wall.txt`.  The grader runs the same script for its row, beside the
ratio transients.

Two forms of the same deck, DUTs, RF drive and judge (`IVDL_FORM`):

| form | output periods judged | max step | reset release | tstop | run by |
|---|---|---|---|---|---|
| short | 1, the first after the reset | 50 ps | 20 ns | 335.5 ns | `make test` (test_lab4's chain form), every landing |
| full | 2, consecutive | 25 ps | 100 ns | 675 ns | `make` (the reference grade) |

The short form's one period holds the whole count: its seven 33s step the
prescaler's phase pointer from its reset phase 6 through the wrap 7 → 0, and
the program counter runs its full cycle to the load that starts the next
period.  What it does not see is a second period after a load that was not
made from reset (the full form does).  Test_lab4's known-bad
`swallow_reload_late` counters (the swallow counter reloaded one fck period
late: N = 519 still, the 33-block moved), routed, RC-extracted and graded with
`-steps "pnr chain" -svals 7 -corners typical -periods 1`: the short form's
row FAILs, `mismatch`, N=519: 1x32 7x33 8x32 (506 s, 2026-12-20).

The forms held against each other (2026-12-20, main at eb1eb40 + this change;
tt/1.8 V/27 °C, 2.0 GHz; one thread each, up to 9 runs side by side on 8
cores, so the walls are of a loaded machine; edges after the reset release,
the runs with a 20 ns reset shifted by 80 ns; the first row is the full form):

| solver | max step | reset | tstop | points | wall | fck edges vs 25 ps KLU | out edges | phase 0 | output periods (input cycles), moduli |
|---|---|---|---|---|---|---|---|---|---|
| KLU | 25 ps | 100 ns | 675 ns | 27014 | 1998 s | — | — | — | 518.970, 519.000; 7x33 9x32 each (33.04 32.87 33.05 33.07 33.05 32.89 33.00, then 32.00) |
| Sparse (the default before) | 25 ps | 100 ns | 675 ns | 27014 | 4996 s | 0.0 ps | 0.0 ps | 0.0 ps | as KLU's, every edge |
| KLU | 35 ps | 100 ns | 675 ns | 19300 | 1539 s | 11.3 ps | 15.2 ps | 1.4 ps | 518.977, 518.991; 7x33 9x32 each |
| KLU | 50 ps | 100 ns | 675 ns | 13514 | 1228 s | 30.0 ps | 29.5 ps | 4.8 ps | 518.962, 518.998; 7x33 9x32 each (33.06 32.85 33.06 33.06 33.06 32.89 32.99) |
| KLU | 50 ps | 20 ns | 595 ns | 11914 | 1113 s | 30.0 ps | 29.8 ps | 5.4 ps | 518.962, 518.998 (edges within 1.6 ps of the 100 ns run's) |
| KLU | 70 ps | 20 ns | 595 ns | 8521 | 753 s | 72.7 ps | 78.2 ps | 12.7 ps | 7x33 9x32 each |
| KLU | 100 ps | 20 ns | 595 ns | 6431 | 689 s | 131.3 ps | 164.5 ps | 20.4 ps | 7x33 9x32 each, but edges a quarter input period off |
| KLU | 50 ps | 20 ns | 335.5 ns (short form, one period) | 6724 | 668 s (556 and 588 s in two 2-core clean clones' test_lab4) | as the 595 ns run | | | 518.962; 7x33 9x32 |

KLU's pivot threshold (`pivrel`, ngspice's default 1e-3) is set to 0.1 for this chain
(2026-12-22).  Magic writes the ILFD's C cards in no fixed order, and one order (a clean
clone's) made KLU at the default threshold solve the chain so poorly that Newton took 34
iterations a point and 43 of the first 210 points were rejected: 14 ns of the 336 in 38 min.
At 0.1 that order and the usual one both take the same 208 points and ~1300 iterations over
the first 10 ns (35 s; Sparse 91 s).  The Lab 2 bench with the same ILFD netlist was not
affected (the same 5008 points and 20956 iterations over 100 ns with either order).

A modulus is counted whole within a quarter input period (125 ps): the
33s that come out 32.85-32.89 are the array's phase spacing (the same in
every run), so the step must stay far below what is left of the quarter.
50 ps moves an edge by 30 ps at most and a modulus by 0.03 input cycles;
100 ps moves an edge by more than the quarter.  The 20 ns reset changes no
edge after it by more than 1.6 ps.  KLU against Sparse: Sparse spends most
of its time factoring (40 ns of this chain at 50 ps: 247 s, 97 s of it
factoring, against KLU's 86 s and 13 s, the same 914 points and iterations).

CI cost (the short form inside test_lab4's chain form, beside the ratio
transient): see the stage table in the top README.

### Earlier measurements

With every block's R+C netlist counting each capacitance once (issue 14:
flattened before `extresist`, `ivdl::rcx::count_once`, each netlist checked
against its C-only twin; ILFD at 421 fF in all instead of 673 fF), tt, 2.0
GHz, 25 ps, KLU, one thread (main after the merge of wt-lab4):

| RF | threads | tstop | wall | points | ILFD | sequences (S = 7) | row |
|---|---|---|---|---|---|---|---|
| 2.0 GHz | 1 | 675 ns | 1820 s | 27014 | locked /8, pull-in 1.6 ns, period error 0.000 %, drift 0.0° | N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 (output periods from 123.49 and 382.97 ns) | **PASS** |

The tables below were measured on the netlists that counted coupling C twice.

Max step (`chain519_steps.tcl`: the first 150 ns, i.e. pull-in, reset
release and three prescaler periods; one thread each, run side by side on
the shared machine at load 7-12 of 8 cores; edges compared with the
12.5 ps run):

| max step | wall | points | fck edges vs 12.5 ps | ILFD phase 0 vs 12.5 ps |
|---|---|---|---|---|
| 12.5 ps | 635 s | 12014 | — | — |
| 25 ps | 374 s | 6014 | 6.3 ps | 1.7 ps |
| 50 ps | 234 s | 3016 | 25.4 ps | 2.9 ps |
| 100 ps | 223 s | 1956 | 1091 ps | 1283 ps |

25 ps was the largest step that kept the edges within a few ps, so it
became the default (now the full form's; `-tstep`, grader `-tstep519`).  At 100 ps the ILFD's phase
comes out wrong by more than 2 input periods.  The 2.0 GHz runs below
are at 25 ps with `.option klu`.

Measured (tt/1.8 V/27 °C, RF 0.5 V per side, reset release 100 ns,
25 ps, KLU; Lab 2 ILFD and Lab 3 prescaler as on main at 077fc19):

| RF | threads | tstop | wall | points | ILFD | sequences (last two output periods, S = 7) | row |
|---|---|---|---|---|---|---|---|
| 2.0 GHz | 2 | 675 ns | 1300 s | 27014 | locked **/9** (phase 0 period 4.500 ns = 9 Tin) | N = 584: 7x37 9x36 (only one period in the run); in ILFD phase steps (8/4.5 ns = 1.7778 GHz) N = 519: 7x33 9x32 | FAIL (mismatch, not locked /8) |
| 2.0 GHz | 3 | 745 ns (`-tstop 745e-9`: two /9 periods) | 1534 s | 29814 | locked **/9** | N = 584: 7x37 9x36 \| N = 584: 7x37 9x36; in ILFD phase steps N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 | FAIL (mismatch, not locked /8) |
| 1.8 GHz | 3 | 739 ns | 1336 s | 29570 | locked /8, pull-in 1.9 ns | N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 | PASS (but not at the row's 2.0 GHz) |

With the leaf re-sized for the converter load (Lab 2 ILFD at 3eb7a5b: latch as
wide as pair 1, loads 5/0.15; prescaler and counters unchanged), same deck and
step, on a machine loaded by two other sessions' simulations (load 12-14 of 8
cores; `taskset -c 2-4`):

| RF | threads | tstop | wall | points | ILFD | sequences (last two output periods, S = 7) | row |
|---|---|---|---|---|---|---|---|
| 2.0 GHz | 3 | 745 ns | 2685 s | 29814 | locked /8, pull-in 1.7 ns, period error 0.000 %, drift 0.0° | N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 (output periods from 123.54 and 383.03 ns) | **PASS** |

The /9 at 2.0 GHz was the old leaf at its upper lock edge (Lab 2: tt band
1.5-2.0 GHz under the converter load then, 1.4-2.4 GHz now).

With the Lab 2 bias diode at L = 0.18 (issue 4, merged at d8d92a9; leaf,
prescaler and counters unchanged), `taskset -c 0,1`, cores shared with one
other simulation:

| RF | threads | tstop | wall | points | ILFD | sequences (S = 7) | row |
|---|---|---|---|---|---|---|---|
| 2.0 GHz | 2 | 745 ns | 1233 s | 29814 | locked /8, pull-in 1.7 ns, period error 0.000 %, drift 0.0° | N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 | **PASS** |
| 1.6 GHz (the lock row's lower edge; at a7c9472) | 4 | 818.8 ns (default schedule) | 878 s | 32764 | locked /8, pull-in 2.1 ns, period error 0.000 %, drift 0.0° | N = 519: 7x33 9x32 \| N = 519: 7x33 9x32 (output periods from 128.65 and 453.02 ns) | **PASS** |
| 2.4 GHz (the lock row's upper edge) | 2 | 579.2 ns (default schedule) | 1792 s | 23181 | locked **/9** (period +12.5 % off 8/fin), pull-in 1.9 ns | N = 584: 7x37 9x36 (one period: the /9 periods are longer than the schedule's); in ILFD phase steps N = 519: 7x33 9x32 | **FAIL** |

At 2.4 GHz the RC-extracted array divides by 9 under the extracted
prescaler, where Lab 2's bench (RC-extracted array + `phaseload`) locks /8
up to 2.40-2.42 GHz: the bench's load model is lighter than the extracted
prescaler by enough to move the thin upper edge below 2.4 GHz.  The
`ilfd_lock_range` row holds in Lab 2's bench but not in the chain: the ILFD
needs margin above 2.4 GHz under the real load (open in Lab 2).

So the extracted prescaler and counters count 7 × 33 + 9 × 32 with the
extracted ILFD.  At 2.0 GHz the array does not divide by 8 under the
extracted prescaler's load: it locks /9 from the start, within the first
20 ns.  Running free under that load (`-arf 0`, 80 ns), phase 0 runs at
144.6 MHz.  Lab 2's bench (`ilfd_lock.spice`, `phaseload`, same RC
netlist, 2.0 GHz, 250 ns, 20 ps) reports lock /8, pull-in 0 ns.  Its
free-running run (150 ns, 25 ps) gave 21 rising crossings, one short of the
22 it needs to report a frequency.
The ILFD and its load model are open in Lab 2.  Short runs (100 ns) at
1.6 and 1.8 GHz locked /8 (phase 0 period 5.000 and 4.445 ns).

Threads (before one thread per run became the rule): with 2-3 threads on a machine loaded by other jobs (load 7-12 of 8
cores), a run advanced 20-37 ns of simulated time per minute, against
about 25 ns/min for the one-thread 25 ps study run.  The gain was not
measured on a quiet machine.

## Open

* The extracted N = 519 chain (`chain_519_sequence`): what it does not meet
  today, at which input frequency and with which figure, is on
  `spec/open.tcl` (`tclsh spec/print_open.tcl`).  The tables above were
  measured on the R+C netlists that counted each coupling C twice (before
  issue 14); with each C counted once the array ran faster, and the 2.4 GHz
  /9 and the 1.6 GHz PASS above no longer held.  With the servo bias of
  issue 49 the full form PASSes at 1.6 and at 2.4 GHz (N = 519 over both
  output periods, the ILFD locked /8).  Re-run after an ILFD change
  with `IVDL_FORM=full tclsh labs/lab4-divider/chain519.tcl -fin GHZ`.  Not
  run yet: ss/ff.  CI runs the short form at 2.0 GHz, tt (one output period).
* ff/1.98/−40 with the RC counters: S = 3-7 not measured.  The S 0-2
  transient took 2217 s against 798 s at tt: 10179 accepted points
  against 8303, so most of the extra time went to more Newton iterations
  per point.  The S 3-5 and S 6-7 transients were stopped after 60 and
  64 min to meet the deadline.  Why ff at −40 °C is this slow (prescaler
  or counters) is not known yet.  Rerun with
  `grade.tcl -corners ff/1.98/-40 -periods 1 -chain519 0`.
* The short form of the chain (tt, three transients) takes longer than the
  ~12 min asked for.  With the RC counters a tt transient of three output
  periods took 13-14 min at 2 jobs, against about 14 min with the LVS
  netlist, so the extraction costs little there.  CI runs the chain in
  its CI form instead (S = 0 and 7, one tt transient; command above):
  on one job, machine load 8-9 of 8 cores, the test took 503 and 599 s
  (two runs; the transient is all but 2 s of it), reusing the
  reference grade's routed counters.
* The full form (`make`: tt/ss/ff, two periods per S, and the ring
  chain) has not been run end to end.  Its runtime is the corner times
  above, doubled, plus the ring chain.
* The RC netlist has no R in VDD/VSS.  IR drop in the 50 µm block is not
  modelled.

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

    tclsh labs/lab4-divider/counters_flow.tcl [-rtl FILE] [-work DIR] [-steps "rtl gate pnr spice"]

runs everything into `build/lab4/` and prints PASS/FAIL rows:
`counters_ratio_rtl`, `counters_ratio_gate` (N for S = 0..7, in order),
`counters_sequence` (S×33 then (16−S)×32 in every output period),
`counters_drc_klayout`, `counters_lvs`, `counters_spice`.

| file | what |
|---|---|
| `reference/counters.v` | the counters (RTL) |
| `reference/config.mk`, `counters.sdc` | OpenROAD flow (sky130hd), 50×50 µm die, clk 10 ns constraint |
| `benches/tb_counters.v` | iverilog bench with a behavioural 32/33 prescaler, MC sampled at the fck edge or 16 fin cycles before |
| `benches/counters_tran.spice` | ngspice bench of the synthesized counters in kit cells (clk 62.5 MHz) |
| `vlog2spice.tcl` | gate Verilog → SPICE subcircuit on the kit's `sky130_fd_sc_hd.spice` |
| `counters_flow.tcl` | the driver |

Known-bad counters for the tests are generated from `counters.v` at test
time (`tests/cases/lab4/cases.tcl`).  A swallow counter reloaded one period
late keeps every ratio (the 33-block only moves to periods 1..S): only the
sequence row catches it.

## Grader and the chain bench

    tclsh labs/lab4-divider/grade.tcl ?-prescaler FILE? ?-ilfd FILE|ideal? ?-steps "rtl gate pnr chain"? ?-tstep S? FOLDER

`FOLDER/counters.v` goes through `counters_flow.tcl` (rtl, gate, pnr) and
then into `benches/chain.spice`, one deck for every chain measurement with
the DUT netlists as parameters (`chain.tcl` builds it and judges the
waveforms in Tcl from `wrdata chain.dat`: fck, out, mc, s):

* ILFD: `phases_ideal.spice` (ideal 8-phase stand-in, bench sources), or an
  injection-locked ILFD driven by RF: a netlist with `.subckt delaycell`
  (Lab 1 cell in the 4-cell latch ring of `ring4_lockrange.spice`,
  `phases_ring4.spice`) or with `.subckt ilfd` (Lab 2; pins matched by name:
  VDD VSS RFP RFN P0..P7 N0..N7, optional VBP VBN — `phases_ilfd.spice`).
* prescaler: any netlist with `.subckt prescaler` and the Lab 3 pins
  (default `labs/lab3-prescaler/reference/prescaler.spice`).
* counters: `.subckt divider_counters`, pins by name.  An extracted netlist
  that defines its own `sky130_fd_sc_hd__*` cells gets them renamed
  (`lab4chain::prepare_dut`) so they cannot clash with the kit's cells.
* S is a bench PWL on `s[2:0]`, changed half an output period before a
  load edge; each output period is judged against the S read from the
  waveform at its load edge (and unchanged around it).

Rows: `chain_ratio` (one row per corner and S: every output period of the
window exactly 512 + S input cycles, with S × 33 then (16 − S) × 32 prescaler
periods), `counters_mc_slack` (every MC edge to the next fck falling edge,
where the prescaler samples MC), `chain_519_sequence` (the last two output
periods at S = 7 of the RF-driven chain; PASS needs all three DUTs
RC-extracted, the row names those that are not).  Short form: tt, S 0-2, 3-5 and 6-7
in three transients (one output period per S) + the N = 519 chain;
full form (`make`): tt, ss/1.62/125, ff/1.98/−40, two periods per S.
The output period that starts at the first out edge after reset is judged
too (the swallow counter is loaded one edge before it, as in every later one).

`chain_timing.tcl COUNTERS_NETLIST -steps {...} -threads {...}` runs the
N = 519 chain with several max steps and prints wall time and the edge
differences against the finest run.

## Measured (tt/1.8 V/27 °C, fin 2.0 GHz, short form, 2 jobs on a machine at load ~11 of 8 cores)

Chain, ideal 8-phase stand-in → Lab 3 reference prescaler → counters
extracted from the routed layout, one output period per S (grader output):

| S | N | prescaler moduli |
|---|---|---|
| 0 | 512 | 16x32 |
| 1 | 513 | 1x33 15x32 |
| 2 | 514 | 2x33 14x32 |
| 3 | 515 | 3x33 13x32 |
| 4 | 516 | 4x33 12x32 |
| 5 | 517 | 5x33 11x32 |
| 6 | 518 | 6x33 10x32 |
| 7 | 519 | 7x33 9x32 |

MC slack (fck falling edge − MC edge): 7.09 ns at tt (fck rise to MC at
most 0.90 ns), limit 2 ns.  The slow corner is in the full form only.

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
`.options klu` took a 60 ns run from 63 s to 44 s (Sparse 1.3 vs KLU); the
deck uses it.  `set num_threads` is set per process to IVDL_JOBS / number
of transients, so with 2 cores and 4 transients it is 1.  The speed-up of
2 threads on one big job was not measured.

Wall times in the test run (100 ps, KLU, load ~11): N = 519 chain with the
ring, 0.66 µs simulated, about 10.5 min; each S half (4 output periods,
1.05 µs), about 18.5 min.  Lab 4's part of `make test` took **2241 s
(37 min)** with the halves.  The grader now splits S into 0-2, 3-5 and
6-7, longest first.  On the same load this should come to about 24 min
of chain plus about 6 min for the flow; that split has been
checked by building the decks only, not by a full run.

## Open

* The extracted N = 519 chain (`chain_519_sequence`) FAILs.  There is no
  ILFD or prescaler layout yet.  The counters netlist is the Magic
  extraction of the routed GDS, without wiring parasitics.  The ring
  ILFD miscounted with the old transmission-gate mux; with the per-phase
  converters it counts 519 (schematic prescaler, above).
* The RC extraction of the routed counters is not usable yet:
  * Magic's hierarchical `extresist` gave a netlist whose `out` never
    rises.
  * The C-only extraction gave 0.1-0.5 pF on single nets and 1 mA of DC
    supply current.

  Both look like extraction set-up problems, not the layout: LVS matches.
* The short form takes longer than the ~12 min asked for (see above).
* The full form (`make`) runs ten transients of 2.1 µs and longer, which
  will take hours on 2 cores.  Its runtime has not been measured.

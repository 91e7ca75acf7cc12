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
RC-extracted, the row names those that are not).  Short form: tt, S 0-3 and
4-7 in two transients (one output period per S) + the N = 519 chain;
full form (`make`): tt, ss/1.62/125, ff/1.98/−40, two periods per S.
The output period that starts at the first out edge after reset is judged
too (the swallow counter is loaded one edge before it, as in every later one).

`chain_timing.tcl COUNTERS_NETLIST -steps {...} -threads {...}` runs the
N = 519 chain with several max steps and prints wall time and the edge
differences against the finest run.

# Lab 4 — programmable divider: counters part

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

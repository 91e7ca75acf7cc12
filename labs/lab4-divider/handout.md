# Lab 4 — the programmable divider N = 32P + S

The Lab 3 prescaler divides the ILFD's phases by 32 (MC = 0) or 33
(MC = 1).  Around it a **program counter** counts P = 16 prescaler periods
per output period and a **swallow counter** keeps MC = 1 for the first S of
them (S = 0..7 from the pins `s[2:0]`):

    N = 33·S + 32·(16 − S) = 512 + S        (512 .. 519 input cycles)

Hand in `counters.v` with `module divider_counters` and the ports of
`template/counters.v` (`clk rst_n s[2:0] mc out`).  Start from `template/`:
the grader run on it FAILs with the first TODO it finds.

## The MC contract (where most designs go wrong)

* `clk` is the prescaler output fck; its rising edge starts a prescaler period.
* The prescaler samples MC on the **falling** edge of fck in period k−1
  (mid-period) and uses it for period k: the phase step happens at the end
  of period k−1 and lengthens period k to 33.
* So MC must be a **flip-flop output registered on rising edge k−1**
  (a look-ahead by one period), glitch-free, and settled at least the
  prescaler flip-flop's setup time (row `counters_mc_slack`, 2 ns) before
  the falling edge, at the slow corner too.
* MC = 1 for exactly periods 0 .. S−1 of every output period; `out` rises
  at the start of period 0.  So the swallow counter is loaded with S on the
  edge **before** the program counter's reload.  Loaded one edge late,
  the 33-block moves to periods 1..S — the ratio stays, the sequence
  (row `counters_sequence`) does not.

The chain (`chain_ratio`) catches what the behavioural bench cannot: MC
that settles late at transistor level, a clock-to-MC path through the
routed layout, a reset state that starts the first output period wrong.

## Running the grader

    tclsh labs/lab4-divider/grade.tcl path/to/your/folder
    IVDL_FORM=full tclsh labs/lab4-divider/grade.tcl path/to/your/folder

It works on a copy under `build/grade/lab4/`: RTL and gate-level simulation
with a behavioural prescaler, yosys to `sky130_fd_sc_hd` cells, OpenROAD
place and route (50 × 50 µm), KLayout full DRC, LVS with a Magic extraction,
and then transistor-level transients of the whole chain.

| row | what | limit |
|---|---|---|
| `counters_ratio_rtl`, `counters_ratio_gate` | input cycles per output period for S = 0..7, RTL and gate netlist, behavioural prescaler | 512 … 519 in order |
| `counters_sequence` | moduli of the 16 prescaler periods of every output period | S × 33 then (16 − S) × 32 |
| `counters_drc_klayout`, `counters_lvs` | the routed counters | 0 items, match |
| `chain_ratio` | ideal 8-phase source → Lab 3 prescaler (transistors) → your counters as extracted from the routed layout; S stepped by the bench (0-2, 3-5, 6-7: three transients); every output period in the window | exactly 512 + S, with S × 33 then (16 − S) × 32 |
| `counters_mc_slack` | fck falling edge minus every MC edge, same transient | ≥ 2 ns |
| `chain_519_sequence` | RF at 2.0 GHz (differential sine at RFP/RFN, 0.8 V DC, 0.5 V per side) → Lab 2 ILFD array → Lab 3 prescaler → your counters at N = 519, the prescaler and counters released from reset after the ILFD's pull-in; two consecutive output periods (short form: the first output period) | 7 × 33 + 9 × 32 each, ILFD locked /8 before the reset release, all three blocks RC-extracted |

Short form: tt only, one output period per S.  Full form: tt, ss/1.62 V/125 °C
and ff/1.98 V/−40 °C, two output periods per S.  `-svals {0 7}` checks only
those S values (one transient; each row says which S were checked): a
quicker first look, not the full check.  `chain_519_sequence` runs
`chain519.tcl` beside the ratio transients: by default the ILFD is the Lab 2
array RC-extracted by `labs/lab2-ilfd/layout/flow.tcl rc` and the prescaler
the Lab 3 layout RC-extracted by `layout_flow.tcl`.  The ILFD's eight taps
go to the prescaler in lag order, o1p o2p o3p o4p o1n o2n o3n o4n = P0..P7,
and Nk is the complementary tap P(k+4).  The row prints both sequences.  It
FAILs with `mismatch` (a sequence or ratio), `not-locked` (the ILFD's
phase 0 is not at 8/fin, drifts, or pulls in after the reset release), or
`not-extracted` (a block is a schematic; the row names it).
`-prescaler519 FILE` and `-ilfd FILE` (a netlist with `.subckt ilfd` or the
Lab 1 `.subckt delaycell`, or `ideal`) choose other blocks for that row;
`-prescaler FILE` is the prescaler of the ratio rows.  The N = 519 transient
is long: in the short form it judges the first output period after the reset
(about 11 minutes on one core), in the full form two (about half an hour).

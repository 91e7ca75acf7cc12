# Lab 5 — the hand-over set

Course staff hand the divider to a PLL team: behavioural Verilog, xschem
symbols, LEF views and a datasheet, each checked by the grader.

    tclsh labs/lab5-handover/grade.tcl [-save FILE] [-work DIR] SUBMISSION_DIR
    tclsh labs/lab5-handover/datasheet.tcl        # make runs it after the graders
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
| `handover.tcl` | shared procs: the block list and where each layout is built, sequences, symbol pins, LEF write/read-back |
| `lef_magic.tcl` | Magic batch: `lef write` of a layout (.mag or GDS) and `lef read` back, printing ports and size |
| `datasheet.tcl` → `datasheet.md`, `*.png` | the datasheet, generated from `build/results/*.rows` (never typed) |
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
  ports of the layout (Magic).  The Lab 1 leaf's own symbol is checked the
  same way: the one block whose check runs end to end today.
* `handover_lef` — per block with a layout: Magic `lef write` into
  `build/lab5/lef/`, read back with Magic `lef read` and parsed as text; the
  pins and the size (the P&R die area where the layout has one) equal the
  layout's.
* `handover_datasheet` — the generator lists every spec row and writes every
  plot it names.

A block whose layout has not landed fails its rows with
`not yet available` (the list of paths looked at is in `handover.tcl`,
`lab5::blocks`).  Today on this branch: the Lab 1 leaf (from the Lab 1
grader) and the Lab 4 counters (from `counters_flow.tcl`'s P&R) exist; the
ILFD (Lab 2), the prescaler layout (Lab 3) and a whole-divider layout do
not.  The ILFD symbol follows the Lab 2 interface (`ilfd VDD VSS RFP RFN
o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP`); `make_symbols.tcl` reads it from
`labs/lab2-ilfd/reference/ilfd.spice` once that lands.  The divider symbol's
pins (`VDD VSS RFP RFN S0 S1 S2 RST OUT`) are the hand-over's proposal: no
netlist or layout of the whole divider exists yet.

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

# Lab 1 — the delay cell

You build the leaf of the ring-array divide-by-8: a delay cell with two
differential NMOS input pairs (M1/M2 from the previous stage, M3/M4 from the
coupled ring) sharing PMOS loads (M5/M6 diode-connected, M7/M8 biased by
`VBP`), an injection tail pair MB1/MB2 whose gates are `RFP`/`RFN`, and DC
tails MT1/MT2 biased by `VBN` (report fig. 7).  Only
`sky130_fd_pr__nfet_01v8` and `pfet_01v8` inside the cell; the bias pins are
driven by the ring array's bias circuit in Lab 2.

## What you hand in (a folder)

| file | what |
|---|---|
| `delaycell.spice` | `.subckt delaycell VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP` (this pin order); only `X` instances of kit devices inside (no ideal resistor, capacitor or source: the grader refuses the file and names the element) |
| `sizes.tcl` | `set sizes {M1 {w <total um> l <um> nf <n>} ...}` for all 12 devices, written by your hand-sizing script |
| `layout_delaycell.tcl` | Magic Tcl that draws the leaf from `IVDL_SIZES` into `IVDL_OUTDIR` (devices with `magic::gencell`, your wiring, taps and guard ring inside the leaf, the 12 ports) |

Start from `template/`: it is the reference flow with the sizes and parts of
the layout (tap rings, ports) left as TODOs.  `reference/hand_sizing.tcl` shows
how the sizes are derived from kit parameters extracted by ngspice.

## Grading

    tclsh labs/lab1-delaycell/grade.tcl YOUR_FOLDER

| row | what | where the limit comes from |
|---|---|---|
| `cell_dc_gain` | DC gain of the cell with its latch on its own outputs, loaded by the next cell, at tt/ss/ff (and tt on the RC-extracted leaf): the small-signal gain at the balanced point if your cell is monostable there; if it is bistable, twice the level a latched cell drives over the trip width, under 1 when the latch holds (the note says which) | oscillation condition of the 8-phase array for either kind, `hand-analysis.md` section 1 |
| `cell_delay` | stage delay, T/8: four of your cells connected as the array connects them (two coupled 4-stage rings, one inversion, `labs/lab2-ilfd/reference/ilfd.spice`), on the array's bias, RF at DC, every phase loaded by the prescaler's input and the array's wiring; T the ring's free-running period (`benches/README.md`), same corners | the output band fin/8, `hand-analysis.md` |
| `cell_offset` | max input-referred offset in a 30-run mismatch Monte Carlo (tt_mm, seed 1) | the 2 % phase-spacing row |
| `leaf_drc_magic` | Magic `drc(full)` errors on the leaf | zero |
| `leaf_drc_klayout` | KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) items | zero |
| `leaf_lvs` | netgen LVS of the extracted leaf against your schematic, with pins and sizes | match |
| `rcx_net_c` | the leaf's R+C netlist against the C-only netlist of the same extraction: largest difference of a net's total C | 3 % (each C counted once) |
| `rcx_terminals` | device terminals on a net with wiring R that sit on the net's own node instead of behind a resistor | zero |

`leaf_lvs` holds the pins to their order too: the ports of your layout, numbered
in the order you make them (`port make N`), must come in the order of your
`.subckt` line, because the array connects the cell by position.  Sizes are held
to the kit's netgen tolerance, 1 % of W and of L: a width 1.2 % off FAILs, 0.8 %
off matches.

The RC-extracted rows of `cell_dc_gain` and `cell_delay` are simulated only on
an R+C netlist that passes both `rcx_` rows, of a layout that matches your schematic
(`leaf_lvs`); otherwise they FAIL, naming why.

The grader works in `build/grade/lab1/`, never in your folder.  A row that
could not be measured says why and FAILs.

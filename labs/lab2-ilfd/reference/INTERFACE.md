# Lab 2 ILFD: interface between the circuit side and the layout side

Circuit side owns `ilfd.spice` and `ilfd_bias.spice` (this folder); the layout draws from them.

| subckt | file | pins (order) |
|---|---|---|
| `ilfd` | `ilfd.spice` | `VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP` |
| `ilfd_bias` | `ilfd_bias.spice` | `VDD VSS VBP VBN` |
| `delaycell` | `labs/lab1-delaycell/reference/delaycell.spice` | `VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP` |

- Instances in `ilfd`: ring cells `X1..X4`, dummies `XDL`, `XDR` (inputs, RF, VBN to VSS; VBP and
  outputs to VDD), bias `XB`.
- Phases in lag order: o1p o2p o3p o4p o1n o2n o3n o4n (45 deg apart at fin/8).
- VBN / VBP are pins for monitoring only (benches leave them open); the bias is inside.
- No IREF pin: the bias is self-biased, referenced to poly resistors (a constant-gm core for
  VBN, a replica servo for VBP).
- Leaf sizes: Lab 1 `sizes.tcl` (the layout follows it; the DC mirror tails MT1/MT2 mirror
  the bias cell's MN2).
- Bias (`ilfd_bias.spice`, since issue 49): the constant-gm core sets VBN; an OTA servos VBP
  so that a replica load carries a poly target resistor's current at the same drop (its
  header says why; the constant-gm bias before it and the attempts:
  `layout/NOTES-recentre.md`).
- Benches include, in order: `delaycell.spice`, `ilfd_bias.spice`, `ilfd.spice` (or the
  extracted `ilfd` netlist in place of the last two).

## Layout side (written by the layout helper)

- Layout script: `layout_ilfd.tcl` (this folder).  It runs the leaf script first (so a leaf
  resize is followed), draws `ilfd_bias` from `ilfd_bias.spice` (generator
  `../layout/layout_bias.tcl`; nfet, pfet and `res_high_po_*` only, nfet bulk VSS, pfet bulk
  VDD, no `m=`), and numbers its ports in the pin order of the table above (the bias's
  likewise): LVS holds each schematic's `.subckt` line to that order, so two pins swapped
  there fail `ilfd_lvs`.  Instance names in the layout:
  `X1..X4`, `XDL`, `XDR`, `XB` (as in `ilfd.spice`).
- Sign-off rows (`ilfd_drc_magic ilfd_drc_klayout ilfd_lvs ilfd_layout_check ilfd_area`):
  `source ../layout/flow.tcl`, `set r [ivdl::ilfd::signoff -work DIR -layout ... -sizes ...
  -schematic ilfd.spice -bias ilfd_bias.spice -leafsch delaycell.spice -leafscript ...]`,
  `ivdl::ilfd::rows $r`.  LVS is hierarchical (delaycell, ilfd_bias stay cells).
- RC netlist: `dict get $r rc_spice` (flat `.subckt ilfd`, same pins as the schematic, bias
  inside), or from the shell `tclsh labs/lab2-ilfd/layout/flow.tcl rc` ->
  `build/lab2/ilfd_rc.spice` (C-only beside it: `ilfd_c.spice`).  The RC netlist calls
  `sky130_fd_pr__res_high_po_0p35` (from the model library).
- Wiring C per node is printed by `flow.tcl signoff` (C-only extraction of the flattened
  array, held net by net to the RC extraction's in row `rcx_net_c`; leaf internals not
  listed), both raw and as effective C (phase-to-phase coupling weighted by 1 - cos of the
  phase step).  The phase tracks run the full row length (same wire on every phase) in lag
  order, so neighbours are 45 deg apart; the end tracks (o1p, o4n) have one neighbour and
  less raw C, and o4n, which also carries the ring's crossover, the most effective C.  Lab 1's bench estimate `cw` was 15 fF per node.

## What the grader (`labs/lab2-ilfd/grade.tcl`) expects in a submission folder

- required: `ilfd.spice`, `ilfd_bias.spice`, `layout_ilfd.tcl` (the Magic script; the grader
  calls `ivdl::ilfd::signoff -layout <sub>/layout_ilfd.tcl ...` from `layout/flow.tcl` and
  prints `ivdl::ilfd::rows`; the RC netlist it returns is the DUT of the sign-off benches).
  The reference folder therefore needs `reference/layout_ilfd.tcl` (layout side), which must
  work from a copy of the folder under `build/grade/` (no path relative to the repo folder
  other than through `info script` of the repo's own files, or the env variables).
- optional: `delaycell.spice`, `sizes.tcl`, `layout_delaycell.tcl` (the leaf); when absent the
  grader uses `labs/lab1-delaycell/reference/`.  The known-bad case `inj_tail_quarter` ships
  its own leaf with MB1/MB2 at a quarter width (schematic and sizes agree, so LVS must pass).
- known-bad cases: `tests/cases/lab2/cases.tcl` (`lab2_cases`, `lab2_case_make`); layout
  faults can be added there in the same form, or kept in `tests/test_lab2_layout.tcl`.
- bias pins: `VBN VBP` stay pins of `ilfd` (monitor only).  Bias sizes may still change
  (values only; the device list `XMP1 XMP2 XR1 XMN1 XMN2 XMS1 XMS2 XMS3` is fixed).

# Lab 2 layout: the ILFD array, its sign-off and its RC netlist

| file | what |
|---|---|
| `../reference/layout_ilfd.tcl` | Magic Tcl: runs the leaf script (Lab 1), tiles the array `ilfd`, draws and places `ilfd_bias` |
| `layout_bias.tcl` | draws cell `ilfd_bias` from `ilfd_bias.spice` (nfet/pfet rows, a column of res_high_po/res_xhigh_po, channel router) |
| `NOTES-recentre.md`, `recentre/` | issues 34 and 49: three re-centring attempts (bias netlists, study reports), the third the reference's bias since; why the common band is not met; the note is written by `tools/ilfd_attempts.tcl` |
| `layout_check.tcl` | Magic Tcl: proves the dummies and the closed VSS guard ring (row `ilfd_layout_check`) |
| `flow.tcl` | `ivdl::ilfd::signoff`, `ivdl::ilfd::rows`, `ivdl::ilfd::rc` (see its header) |
| `hand_cap.tcl`, `hand_cap_magic.tcl` | a hand count of one net's wiring C (area, overlap, sidewall, shielded fringe; the tech file's coefficients) against its C-only figure, exit 1 outside 15 % (see its header) |
| `../../../tests/test_lab2_layout.tcl` | reference sign-off, hand count of o1p's C (and a case it must FAIL), resized leaf, six planted faults (`tests/cases/lab2/plant_fault.tcl`) |

Everything is built under `build/` (GDS, extraction, reports).

## Calls

    tclsh labs/lab2-ilfd/layout/flow.tcl signoff     # rows ilfd_drc_magic ilfd_drc_klayout ilfd_lvs
                                                     #      ilfd_layout_check ilfd_area; exit 1 on a FAIL
    tclsh labs/lab2-ilfd/layout/flow.tcl rc          # build/lab2/ilfd_rc.spice (and ilfd_c.spice), path printed
    tclsh labs/lab2-ilfd/layout/hand_cap.tcl -net o1p  # after signoff: per-layer hand count vs the C-only total

From Tcl (a grader): `source labs/lab2-ilfd/layout/flow.tcl`, then
`set r [ivdl::ilfd::signoff -work DIR -layout F -sizes F -schematic ilfd.spice -bias ilfd_bias.spice
-leafsch delaycell.spice -leafscript layout_delaycell.tcl]`, `ivdl::ilfd::rows $r`, and
`dict get $r rc_spice` (RC netlist, `.subckt ilfd` with the schematic's pin order; "" when it
could not be made, `dict get $r reason` says why).  Options `-rc 0` and `-klayout 0` skip the
RC extraction and the KLayout deck; `-fault F -kind K` plant a fault (tests).

## Floorplan

One row `DL 1 2 3 4 DR` of leaf instances at a fixed pitch with a 2.7 um routing channel
between neighbours (met2 columns; the leaf's edge pins continue into the channel), the bias
cell right of the row, a p-tap guard ring (psd, li, met1) around everything on the VSS rail.

- Phases: one met4 track per phase, each the full row long, between two VSS shield tracks:
  every phase has the same length of wire and two neighbours.  Cell outputs rise on met3,
  channel columns on met2.
- Injection: RFP leaves are the ring cells' right-edge pins, RFN the left-edge pins; each is
  an H-tree (met3 horizontals, met2 verticals) from a root at the array centre.  The RFN tree
  is the mirror image of the RFP tree about the centre, and every path from the root to a
  tail has the same length on both (the generator checks the mirror symmetry).
- Dummies: all gates to VSS (inputs, RF, VBN), VBP and the outputs to VDD (as in `ilfd.spice`).
- Bias lines VBN/VBP on met4 across the ring cells (stacked vias onto the leaf's bias tracks).

## Figures (reference, measured by `flow.tcl signoff` on this machine)

See the report lines printed by `tests/test_lab2_layout.tcl` and `flow.tcl signoff`:
area, DRC counts, LVS, layout check, R/C element counts and extraction time.

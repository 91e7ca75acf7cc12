# Issue 5 closing figures (layout of the 32/33 prescaler) -- measured 2026-12-16

Commands: `tclsh tests/run.tcl tests/test_lab3.tcl` (IVDL_JOBS=2, short form) and
`tclsh labs/lab3-prescaler/layout_flow.tcl -bench short -bench_corners three`
(IVDL_JOBS=2).  Every figure below is a RESULT line of those runs' ngspice logs
(build/grade/lab3/{reference,rc_grade}/spice/*/ngspice.log) or a row they printed.
The machine was shared: load average 12-16 on 8 cores during the test run.

## Sign-off
| row | measured |
|---|---|
| prescaler_drc_klayout | 0 items (feol, beol, offgrid, floating_met) |
| prescaler_drc_magic | 0 (drc(full)) |
| prescaler_lvs | match, 743 devices, pins and sizes (39 drawn devices + 49 kit cells) |
| layout | 114.0 x 60.1 um = 6858 um2 |
| planted faults | XM1 at W=3: property error; SEL0-SELB0 met3 short and SEL3 lane open: LVS mismatch, DRC clean; met2 0.07 um from the VDD strap: KLayout 2 items (m2.2, m2.x), Magic 8 (met2.2), LVS match |

## Bench, schematic vs extracted (short form: 1 period skipped, 4 judged)
Extracted = `build/lab3/prescaler_rc.spice` (Magic extresist R+C, 11 537 R, 9 476 C) with the
8 515 resistors of the supply mesh merged into VDD/VSS (`rc_lump_supply.tcl`); signal R and all C kept.

| corner | view | ratio (MC 0 / 1 / toggled) | narrowest pulse (Tin) | current w/o ILFD (mA) | timing margin (Tin), 1.6 / 2.0 / 2.4 GHz |
|---|---|---|---|---|---|
| tt/1.8 V/27 C | schematic | 32 / 33 / follows MC, every fin | 3.980 | 0.178-0.214 | 2.07 / 1.79 / 1.53 |
| tt/1.8 V/27 C | extracted | 32 / 33 / follows MC, every fin | 3.997 | 0.225-0.303 | 0.32 / **-0.41** / **-1.13** |
| ss/1.62 V/125 C | schematic | 32 / 33 / follows MC, every fin | 3.989 | 0.123-0.155 | 1.26 / 0.85 / 0.36 |
| ss/1.62 V/125 C | extracted | 1.6, 2.0 GHz right; **2.4 GHz: no OUT edge** | 3.991 (analog mux output) | 0.169-0.209 | **-1.49** / **-2.64** / none |
| ff/1.98 V/-40 C | schematic | 32 / 33 / follows MC, every fin | 3.968 | 0.260-0.303 | 2.66 / 2.44 / 2.20 |
| ff/1.98 V/-40 C | extracted | 32 / 33 / follows MC, every fin | 3.989 | 0.305-0.394 | 1.36 / 0.83 / 0.31 |

Grader verdicts on the extracted netlist: 26 rows PASS, 4 FAIL (timing margin at tt and ss,
ratio at ss/2.4 GHz for MC 0 and 1).  Wall times (IVDL_JOBS=2): schematic short form, three
corners, 9 ngspice jobs: 903 s (inside the test run, machine loaded); extracted short form, three
corners: 1418 s for the bench, 1485 s for the whole layout_flow (P&R 15 s, Magic 40 s, KLayout 11 s,
LVS 1 s), load average ~8.

Removal margins (old phase dropped on the falling mux edge) are the binding ones:
tt 2.4 GHz removal -1.13, add -0.004 Tin extracted vs 1.53 / 2.45 schematic.

## Open
- The extracted layout fails prescaler_timing_margin at tt (2.0, 2.4 GHz) and ss, and the ratio at
  ss/2.4 GHz (no output edge).  Counts and glitch survive at tt thanks to make-before-break, but the
  layout does not meet its figures after extraction.  Most likely cause (not yet isolated by a
  bench): the converter output CO -- the high-impedance PMOS-mirror node, ~22 fF of extracted
  wire from the converter down to XI1 in the routed logic -- and the MX/MXB0 clock nets.  Proposed
  fix, layout only (netlist unchanged): place XI1 (inv_2, kit cell by reference, with a tap) in
  the front end beside XM2/XM4 so that the long wire is MXB0 driven by CMOS; then re-extract.
  If that is not enough, raise the converter bias (XMT/XMBN) at ss.
- Full form (8 periods, 5 corners schematic; tt + ss + ff extracted) not run in this session.

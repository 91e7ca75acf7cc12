# Lab 2 — design history of the reference (moved out of the handout, issue 15)

These were the handout's "State" sections.  They are the design history: how the leaf,
the bias and the load came to be what they are.  The RC-extracted figures here were
measured on an R+C netlist that counted every net's coupling C a second time, to VSS
(before issue 14, `NOTES-rcx.md`).  What is not met today, with the figure measured now,
is in `spec/open.tcl` (`tclsh spec/print_open.tcl`), not here.

## State of the reference (as measured then)

The RC-extracted figures in this section were measured on an R+C netlist that counted every
net's coupling C a second time, to VSS.  With each capacitance counted once the array runs
faster: at tt it locks /8 over 2.0-3.2 GHz and ss/sf at 1.62 V/125 °C lock none of 1.8/2.0/2.2
GHz (`layout/NOTES-rcx.md`); the lock rows are open again.

### The bias diode at L = 0.18 (issue 4: the hot slow corner; the current reference)

With the re-sized leaf (next section) 11 of the 12 bounding points locked; ss/1.62 V/125 °C at
1.8 GHz raced to /7.  On the reference RC netlist it locked at 2.35 GHz (0.44 %) but not at
1.9 GHz (258.6 MHz): its band sat above the others'.  Why it runs fast there:

- The constant-gm bias holds the loads' small-signal conductance k'p S Vov (Vsd → 0).  The loads
  work at a large Vsd (0.35 V at balance), where g = k'p S (Vov − Vsd/2): where k'p is low
  (hot, slow PMOS) the subtracted term shrinks and the loads get stronger.  Measured with
  `tclsh tools/ilfd_bias_op.tcl` (bias cell alone, one load 5/0.15 at Vsd 0.35 V, one DC tail
  4/1 at Vds 0.3 V; the old cell is `git show 3eb7a5b:labs/lab2-ilfd/reference/ilfd_bias.spice`),
  relative to tt/1.8 V/27 °C:

  | point | load g, MP1/MP2 L 0.15 (before) | load g, L 0.18 (now) | DC tail I, before | DC tail I, now |
  |---|---|---|---|---|
  | tt/1.8 V/27 °C | 1 (0.464 mS) | 1 (0.463 mS) | 1 (25.2 µA) | 1 (25.2 µA) |
  | tt/1.8 V/−40 °C | 0.807 | 0.849 | 0.857 | 0.842 |
  | tt/1.8 V/125 °C | 1.145 | 1.103 | 1.129 | 1.155 |
  | ss/1.62 V/125 °C | **1.202** | 1.103 | 1.142 | 1.170 |
  | sf/1.62 V/125 °C | 1.242 | 1.140 | 1.148 | 1.152 |
  | ff/1.98 V/−40 °C | 0.679 | 0.766 | 0.848 | 0.809 |
  | fs/1.98 V/−40 °C | 0.576 | 0.723 | 0.754 | 0.781 |

- A slower ring there fixes it: the reference RC netlist with only the bias resistor lengthened
  (XR1 l 8 → 8.75: loads and DC tails weaker at every point, tt too) locks ss/1.62 V/125 °C at
  1.8 and 2.2 GHz; l 9.5 and 11 lock 1.8 but lose 2.2 GHz (233.8 / 192.1 MHz): the band there is
  narrow, a small shift is enough and a large one overshoots
  (`tclsh tools/ilfd_rc_points.tcl`, the netlist from `flow.tcl rc` with XR1 edited).

The change, bias cell only (values; same devices and nets; leaf, array and Lab 1 sizes untouched):
MP1/MP2 at L = 0.18 (W 0.60 / 2.40 µm, scaled with L), and R1 (l 8 → 8.43) and MN1/MN2
(4/1 → 3.27/1) re-tuned so that the load conductance and the DC tail current at tt/27 °C stay
what they were.  The diode's |Vtp| at L = 0.18 is above the loads', so part of the loads'
overdrive is that offset and a smaller part the 1/(k'p S1 R) term that grows where k'p falls:
the spread of the load conductance over PVT shrinks (table) — weaker when hot, stronger at the
cold 1.98 V corners, unchanged at tt/27 °C (VBP 0.574 V, VBN 0.814 V).

Measured on the RC-extracted array (`flow.tcl rc`, `tools/ilfd_rc_points.tcl`, the grader's lock
bench and criteria; phase error in % of the output period, supply current locked):

| point | 1.8 GHz | 2.0 GHz | 2.2 GHz | IDD locked |
|---|---|---|---|---|
| ss/1.62 V/125 °C | lock (0.34 %) | lock (0.32 %) | lock (0.50 %) | 1.31-1.33 mA |
| sf/1.62 V/125 °C | lock (0.20 %) | lock (0.26 %) | lock (0.36 %) | 1.385-1.398 mA |
| ff/1.98 V/−40 °C | lock (0.30 %) | lock (0.41 %) | lock (0.53 %) | 1.73-1.75 mA |
| fs/1.98 V/−40 °C | lock (0.22 %) | lock (0.38 %) | lock (0.69 %) | 1.57-1.58 mA |

(ss 1.8, sf 2.2, ff 1.8 and fs 1.8 GHz ran on the extraction `tools/ilfd_sizing_study.tcl` made
from the same sources before the change was committed: same devices and element values.)
12 of 12: the short form's common band (1.8-2.2 GHz at the four bounding points) holds.  tt:
locks /8 at 1.4, 1.6, 2.0 and 2.4 GHz (phase error 0.18 / 0.22 / 0.30 / 1.10 %, 1.46-1.50 mA),
not at 1.3 or 1.35 GHz (/7: 185.7 / 192.9 MHz) nor at 2.42 or 2.45 GHz (276.9 / 272.2 MHz): the
`ilfd_lock_range` row (1.6-2.4 GHz) passes with 0.2-0.25 GHz below and under 0.02 GHz above
(the bias at tt/27 °C is the old one within 0.3 %, so tt is the leaf's, as before: the upper
edge is the open margin).  Current: worst 1.75 mA locked (ff/1.98 V/−40 °C, 2.2 GHz), under
the 2 mA row.

- Layout (`tclsh labs/lab2-ilfd/layout/flow.tcl signoff`): Magic `drc(full)` 0, KLayout full
  deck 0, LVS match with sizes, dummies and guard ring present; 116.36 × 35.05 µm = 0.0041 mm².
  `tests/test_lab2_layout.tcl`: 9 passed.
- Lab 1's benches bias the leaf with this cell: its grader on the reference (test_lab1) keeps
  the same rows open (schematic delay at ss/1.62 V/125 °C 336.9 ps, was 250.5; ff/1.98 V/−40 °C
  402.2 ps, was 406.5; tt 450.4 ps schematic, 569.4 ps RC-extracted; offset 46.0 mV) and passes
  the others.
- Spot checks beyond the four bounding points (RC-extracted, same bench): ss/1.98 V/−40 °C
  locks at 1.8 and 2.2 GHz (0.26 / 0.27 %, 1.70-1.72 mA; the old state's fast outlier).
  **fs/1.62 V/−40 °C locks at 1.8 GHz (0.70 %, 1.07 mA) but not at 2.0 (222.2 MHz, /9) nor
  2.2 GHz (200.0 MHz, /11)**: the full form's 16-point common band is still open there.  The
  old bias was no better at that point: 1.8 GHz locked (1.54 %), 2.2 GHz not (183.3 MHz).
- Why fs/1.62 V/−40 °C is slow: its loads are the weakest of the 16 points.  Load conductance at
  Vsd 0.35 V relative to tt/27 °C (`tools/ilfd_bias_op.tcl`, old → new bias):

  | corner, VDD | −40 °C | 125 °C |
  |---|---|---|
  | ss 1.62 V | 0.963 → 0.944 | 1.202 → 1.103 |
  | ss 1.98 V | 1.330 → 1.284 | 1.457 → 1.316 |
  | sf 1.62 V | 1.018 → 0.937 | 1.242 → 1.140 |
  | sf 1.98 V | 1.408 → 1.260 | 1.484 → 1.341 |
  | ff 1.62 V | 0.423 → 0.533 | 0.892 → 0.932 |
  | ff 1.98 V | 0.679 → 0.766 | 1.080 → 1.095 |
  | fs 1.62 V | **0.311 → 0.476** | 0.846 → 0.884 |
  | fs 1.98 V | 0.576 → 0.723 | 1.042 → 1.051 |

  The L = 0.18 diode narrowed the spread over the 16 points from 0.31-1.48 to 0.48-1.34, but a
  VDD dependence remains that a constant-gm cell should not have (ss: 0.94 at 1.62 V against
  1.28 at 1.98 V, −40 °C).  A likely cause, not yet measured: MP2's headroom at 1.62 V (its drain
  is VBN, ~0.8 V), so the cell leaves its constant-gm point at low VDD.  That is the next target
  for the 16-point band (fast-NMOS, slow-PMOS, low-VDD, cold: weakest loads).  Pushing the
  same lever further does not do it: MP1/MP2 at L = 0.25 (W 0.83 / 3.32, R1 l 9.85, MN1/MN2
  2.41/1, tt/27 °C matched the same way; `tools/ilfd_sizing_study.tcl T25 -bias ...`) narrows the
  spread to 0.655-1.236 (fs/1.62 V/−40 °C 0.655) but at 2.2 GHz fs/1.62 V/−40 °C still runs at
  220.0 MHz (/10) and ss/1.62 V/125 °C loses its lock (247.2 MHz); sf/1.62 V/125 °C and tt lock.
- Free-running (RF at DC 0.8 V, 250 ns), ss/1.62 V at −40 / 27 / 125 °C: old bias 455.1 /
  416.3 / 345.3 MHz, new 459.5 / 375.5 / 259.6 MHz (0.53-1.14 mA).  With RF at DC both pairs'
  tails conduct and the ring runs well above its locked band (225-275 MHz out at 1.8-2.2 GHz):
  this figure does not predict the lock band of this latch ring; the lock runs above do.
- Not yet measured with this bias: the rest of the 16 PVT points (`make`, full form, bisects
  every band), the schematic view's corners and the mismatch MC.
- Under the real load the upper edge is below 2.4 GHz.  Lab 4's RC-extracted N = 519 chain
  (this array + the RC-extracted prescaler + the RC-extracted counters, tt,
  `labs/lab4-divider/chain519.tcl`) locks /8 and counts 7x33 9x32 twice at 2.0 GHz, but at
  2.4 GHz the array divides by 9 from the start (pull-in 1.9 ns, period +12.5 % off 8/fin):
  `phaseload` (24.8 fF per tap) is lighter than the extracted prescaler by enough to move an
  edge with under 0.02 GHz of margin.  The whole divider's top wiring adds 6.6-9.2 fF effective
  per tap more (Lab 5 README).  What this asks of the next iteration: margin above 2.4 GHz
  under the extracted prescaler + top wiring (a `phaseload` re-calibrated against the extracted
  prescaler first, so that the Lab 2 bench sees what the chain sees), then the fs/1.62 V/−40 °C
  point.

### The assembled load (the whole divider, Lab 5): the leaf must be re-sized

Measured on the array with the bias before the L = 0.18 change above (same tt/27 °C point
within 0.3 %; the corner rows below are that bias's).

The whole divider (`labs/lab5-handover/divider_layout.tcl`) joins the taps to
the prescaler's converter inputs through a top-level bus that this bench does
not model: the bench's DUT is the array extracted alone and `phaseload` is the
prescaler's input extracted alone.  `labs/lab5-handover/divider_flow.tcl`
measures what the top adds (effective C, whole divider − ILFD alone −
prescaler alone, C-only extraction): **6.6–9.2 fF per tap** (18.9–20.3 fF
with the first layout's grounded shields, since removed).  The same lock bench
with that load as a grounded capacitor at each ILFD pin (a proxy:
`tclsh tools/ilfd_sizing_study.tcl NAME -tapc FF -fins ...`, RC-extracted
reference, tt/1.8 V/27 °C):

| extra C per tap | 1.4 GHz | 1.6 GHz | 2.0 GHz | 2.1 GHz | 2.2 GHz | 2.4 GHz |
|---|---|---|---|---|---|---|
| 0 | lock (below) | lock (below) | lock (below) | | | lock (phase error 1.02 %, re-run) |
| 3 | | | | | | no (254 MHz) |
| 9.2 (the divider today) | | lock | lock | lock | no (243 MHz) | no (223 MHz) |
| 10 | lock | lock | lock | lock | no (233 MHz) | |
| 20.3 (shielded bus) | | lock | no (/10) | | | no (190 MHz) |

At the bounding points with +10 fF (same proxy, not all 12 points run):
ss/1.62 V/125 °C **locks at 1.8 GHz** (0.34 %; the bench reference races to /7
there) but not at 2.2 (247.6 MHz; the reference locks), sf/1.62 V/125 °C locks
at 2.2 (0.53 %), ff/1.98 V/−40 °C locks at 2.2 (0.89 %), fs/1.98 V/−40 °C
**locks neither 2.0 nor 2.2 GHz** (/9 at 2.0, 201.6 MHz at 2.2; the reference
locks both).  The assembled load slows every point: the hot slow corner's low
edge comes back, its high edge and the cold fs point's band are lost (226-286 s
per batch of 1-2 runs).

So with the divider's wiring the tt band ends between 2.1 and 2.2 GHz and the
`ilfd_lock_range` row (1.6–2.4 GHz) is not met in the assembled divider,
although it passes here.  A better top layout alone is unlikely to give the
margin back: 3 fF already loses 2.4 GHz (measured), and each phase's wire must
reach both the prescaler's P_k and N_(k+4) rows (≥ 86 µm drawn; only met4
lines and a 1.2 µm pitch were tried besides the layout above).  The leaf must be re-sized (or the array biased) for a node
C of 49.5 + 10 = 59.5 fF instead of 49.5 fF in `hand_sizing.tcl` terms
(`c_wire` 20 → 30 fF: +20 %, i.e. a ring ~20 % faster at equal hold), with
the tt band checked at `-tapc 10` (the top-level C `tests/test_lab5_divider.tcl`
allows), and the hot slow corner re-checked: in the sizing table below, every
stronger load that moved the band up cost ss/1.62 V/125 °C at 1.8 GHz.  Not
re-sized yet.  The extracted N = 519 chain (above) shows the same edge without the top
wiring: it divides by 9 at 2.4 GHz.

### The leaf re-sized for the converter load (before issue 4's bias change)

Lab 3's per-phase CML-to-CMOS converters load every tap with 24.8 fF, where the leaf had been
sized for a transmission gate (~2 fF): the band fell to 1.5-2.0 GHz at tt (below).  Lab 1's
`hand_sizing.tcl` now takes the node C from the measured wiring (20 fF) and the measured
converter load (24.8 fF), 49.5 fF in all, and derives the load R from it: triode loads
5/0.15 µm (were 3).  The latch pair is as wide as pair 1 (was half): RF+ opens pair 1, RF− the
latch, so each cell passes on RF+ and holds on RF−, and a strong hold keeps a fast ring from
racing through a stage within one input cycle (the low lock edge).  Pairs 2/0.15 µm, injection
8/0.15 µm, DC tails 4/1 µm and the bias are unchanged.

The choice came from a sizing study on the RC-extracted array at tt
(`tclsh tools/ilfd_sizing_study.tcl NAME -sizes ... -points ... -fins ...`; locked / not):

| latch / pair 1 | loads (µm) | tt, RC-extracted | ss/1.62 V/125 °C at 1.8 GHz |
|---|---|---|---|
| 0.5 | 3 (before) | 1.5-2.0 GHz | — |
| 0.5 | 4 | 1.8, 2.2, 2.4; not 1.7, 2.6 | — |
| 0.75 | 4 | 1.4, 1.6, 2.0, 2.2; not 2.4 | — |
| **1.0** | **5** | **1.4, 1.5, 1.6, 2.4; not 1.3, 2.45** | **/7 (257 MHz)** |
| 1.25 | 5 | not 2.4 | locks |
| 1.25 | 5.25 | not 2.4 | locks |
| 1.25 | 5.5 | 2.4; not 2.6 | not (252 MHz) |
| 1.5 | 6 | 2.4 | not (231 MHz) |
| 1.0, DC tails 2 µm | 5 | not 2.4 | not |
| 1.0, DC tails 6 or 8 µm | 5 | 2.4; not 2.6 | /7 |
| 1.0, latch DC tail 8 µm (pair 1's 4) | 5 | not 2.4 (242 MHz) | locks |
| 1.0, DC tails 2 / 8 µm (pair 1 / latch) | 5 | not 2.4 (240 MHz) | locks |
| 1.0, latch DC tail 8 µm | 5.5 | 2.4 | /7 |
| 1.0, latch DC tail 8 µm | 6 | 2.4 | not (296 MHz) |
| 1.0, pair 1 at 1.5 µm | 5 | not 2.4 | locks |
| 1.0, injection L 0.18 | 5 | not 2.4 | not |

A stronger latch widens the band downwards, stronger loads move it up, and more injection
current ("cur": injection 12 µm, loads 4.5) narrowed it (2.2-2.6 GHz, not 2.0).  The tt band
and the hot slow corner pull against each other: every variant that holds ss/1.62 V/125 °C at
1.8 GHz loses 2.4 GHz at tt.

With the chosen sizes (RC-extracted, IVDL_JOBS 2-6 on a loaded machine, ~4-10 min per run):

- **tt: locks /8 at 1.4, 1.5, 1.6, 2.0 and 2.4 GHz, not at 1.3 or 2.45 GHz**: the
  `ilfd_lock_range` row (1.6-2.4 GHz) passes, with 0.2-0.3 GHz margin below and under
  0.05 GHz above.  Phase error 0.19-1.02 % of the output period (0.29 % at 2.0 GHz);
  1.48-1.51 mA locked; free-running (RF at DC) 204 MHz.  The short-form grade
  (`IVDL_FORM=short tclsh labs/lab2-ilfd/grade.tcl labs/lab2-ilfd/reference`) gives
  `ilfd_lock_range` PASS (1.6/2.0/2.4 GHz locked), `ilfd_phase_error` PASS (worst 0.48 %
  RC-extracted, 0.17 % over 2 mismatch seeds), `ilfd_current` PASS (worst 1.69 mA,
  ff/1.98 V/−40 °C), layout rows PASS, `ilfd_common_band` FAIL (2.0-2.2 GHz).
- The four bounding points at 1.8/2.0/2.2 GHz (phase error where locked, current):

  | point | 1.8 GHz | 2.0 GHz | 2.2 GHz | IDD locked |
  |---|---|---|---|---|
  | ss/1.62 V/125 °C | no (/7, 257 MHz) | lock (0.43 %) | lock (0.35 %) | 1.42 mA |
  | sf/1.62 V/125 °C | lock (0.24 %) | lock (0.23 %) | lock (0.29 %) | 1.45-1.46 mA |
  | ff/1.98 V/−40 °C | lock (0.36 %) | lock (0.48 %) | lock (0.62 %) | 1.68-1.69 mA |
  | fs/1.98 V/−40 °C | lock (0.28 %) | lock (0.48 %) | lock (0.97 %) | 1.54-1.55 mA |

  11 of 12; the common band (1.8-2.2 GHz) stays open only because ss/1.62 V/125 °C races to /7
  at 1.8 GHz (`tests/test_lab2.tcl` pins it).  A stronger latch DC tail alone (table) holds
  the hot slow corner but slows tt below 2.4 GHz, like every other hold tried: the next step is
  a hold that strengthens only when hot (the latch tail from a PTAT share of the bias), or more
  speed at every corner to pay for the hold.
- Layout: Magic `drc(full)` 0, KLayout full deck 0, LVS match with sizes, dummies and guard
  ring present; 116.33 × 35.05 µm = 0.0041 mm² (the wider loads added 2 µm of height).

### Before the re-size, with the converter load


The bench's `phaseload` now models the prescaler's CML-to-CMOS converters (24.8 fF per tap,
kit devices) instead of the transmission gate the leaf was sized against.  Same leaf, bias and
layout (RC netlist from `tclsh labs/lab2-ilfd/layout/flow.tcl rc`), `IVDL_JOBS=4`:

- **RC-extracted, tt: locks /8 at 1.6, 1.8 and 2.0 GHz, not at 2.1, 2.2 or 2.4 GHz**
  (also locks at 1.5 GHz; not at 2.05 GHz: upper edge between 2.0 and 2.05 GHz, lower edge
  below 1.5 GHz, not bisected further): the heavier load moved the band down and the upper edge from 2.50 GHz to below
  2.1 GHz, so the `ilfd_lock_range` row (1.6–2.4 GHz) now FAILs (pinned in `tests/test_lab2.tcl`).
  Phase error 0.51 / 0.77 / 1.36 % of the output period at 1.6 / 1.8 / 2.0 GHz; supply current
  0.99–1.00 mA locked.
- RC-extracted at 1.8/2.0/2.2 GHz, the four bounding points (phase error where locked, current):

  | point | 1.8 GHz | 2.0 GHz | 2.2 GHz | IDD locked |
  |---|---|---|---|---|
  | ss/1.62 V/125 °C | no (232 MHz) | lock (0.52 %) | no (257 MHz) | 0.95–0.96 mA |
  | sf/1.62 V/125 °C | lock (0.53 %) | lock (0.75 %) | no (244 MHz) | 0.95–0.96 mA |
  | ff/1.98 V/−40 °C | lock (0.88 %) | lock (1.28 %) | no (226 MHz) | 1.08–1.09 mA |
  | fs/1.98 V/−40 °C | lock (1.08 %) | no (222 MHz) | no (209 MHz) | 1.05 mA |

  No point locks at 2.2 GHz and fs/1.98 V/−40 °C loses 2.0 GHz: the common band (1.8–2.2 GHz)
  stays open, now because every band moved down (at ss/1.62 V/125 °C also because its band is
  narrower than 0.4 GHz), no longer because the hot corners run fast.
- RC-extracted, free-running (RF at DC, 250 ns runs): tt 147.3 MHz (191.9 MHz with the
  transmission-gate load); over the 16 PVT points 115.6 MHz (fs/1.62 V/−40 °C) to 229.0 MHz
  (sf/1.62 V/125 °C), outlier 274.6 MHz at ss/1.98 V/−40 °C (swing only 0.57 V there).
  ss: 161.3 / 274.6 / 194.3 / 190.6 MHz at 1.62 V −40 °C / 1.98 V −40 °C / 1.62 V 125 °C /
  1.98 V 125 °C; ff: 145.4 / 164.6 / 211.5 / 208.0; sf: 142.7 / 153.7 / 229.0 / 219.6;
  fs: 115.6 / 151.4 / 178.7 / 171.3.  Hot corners still run 20–55 % faster than cold ones at
  the same process and supply.  Worst free-running current 1.305 mA (sf/1.98 V/125 °C).
- Schematic + 40 fF/phase with the converter load: tt locks at 1.6 and 2.0 GHz, not at 2.2 or
  2.4 GHz; ss/1.62 V/125 °C and sf/1.62 V/125 °C lock at 2.0 and 2.2, not 1.8; ff/1.98 V/−40 °C
  at 1.8 and 2.0, not 2.2; fs/1.98 V/−40 °C at none (runs at 159–162 MHz, where the RC netlist
  locks 1.8 GHz): the 40 fF calibration, made with the transmission-gate load, no longer holds
  at the corners.
- The known-bad `inj_tail_quarter` still FAILs its lock row, but so does the reference now: the
  case no longer tells a narrowed band from the reference until the reference's band is restored.

What this asks of the redesign: a ring about 10–15 % faster under the converter load at every
point (tt upper edge back above 2.4 GHz) and a lock range of at least 0.4 GHz at
ss/1.62 V/125 °C, before the temperature tracking below is worth tuning.

### Earlier, with the transmission-gate load (before the converter `phaseload`)

- Layout: DRC 0 (Magic `drc(full)`) / 0 (KLayout full deck), LVS match with sizes, dummies and
  guard ring present, 116.33 × 33.05 µm = 0.0038 mm²; effective phase C 15.8–18.1 fF.
- **RC-extracted, tt: locks /8 over 1.5625–2.50 GHz** (full-form grade, bisection to 20 MHz;
  also checked at 1.6, 1.8, 2.2 and 2.4 GHz: phase error 0.34 / 0.44 / 0.94 / 1.41 % of the
  output period; 0.69 % at the band centre), supply current 0.99 mA locked.
- Schematic + 40 fF/phase, tt: locks /8 over 1.506–2.631 GHz; mismatch MC (tt_mm, 8 seeds):
  phase error at most 0.34 %.
- Known-bad `inj_tail_quarter` (RC-extracted, tt): locks at 1.6 GHz, not at 2.4 GHz (runs at
  209 MHz) -> its lock row fails where the reference's passes.
- RC-extracted, free-running (RF at DC, 150 ns runs): tt 191.9 MHz; over the 16 PVT points
  156 MHz (fs/1.62 V/−40 °C) to 289 MHz (sf/1.62 V/125 °C), one outlier at 389 MHz
  (ss/1.98 V/−40 °C); worst free-running current 1.30 mA (sf/1.98 V/125 °C).  With the RF
  applied the ring runs faster than free (the injection devices' mean current rises with the RF
  swing): at tt the /8 band centres near 2.0 GHz although free-running × 8 is 1.54 GHz.
- RC-extracted at 1.8/2.0/2.2 GHz (the short form's points), the four bounding points:
  ff/1.98 V/−40 °C and fs/1.98 V/−40 °C lock /8 at all three (phase error ≤ 1.37 %);
  sf/1.62 V/125 °C locks at 2.0 and 2.2 GHz, not at 1.8 (runs at 255 MHz);
  **ss/1.62 V/125 °C locks at none** (runs at 300 MHz: its band lies above 2.2 GHz).
  The common band is therefore open (pinned in `tests/test_lab2.tcl`).

What is still open, in order: the tt lock range under the converter load (above), then the
common band.  With the transmission-gate load the free-running frequency still rises with
temperature (hot corners 20–50 % faster than cold ones at the same process): the constant-gm
bias makes the loads' small-signal conductance follow the poly resistor, but the loads carry a
large Vsd (0.35 V at balance against a 0.58 V overdrive), and the triode term k'p S Vsd/2 that
does not track grows as the mobility falls; the weak latch's gm also falls when hot.  Candidates:
a smaller swing (more linear loads), a replica loop that servos the load at its real Vsd (the
design-evidence's Maneatis-style loop, with an output stage that reaches VBP ≈ 0.2 V at ss/1.62 V),
or a temperature-shaped tail current.  Lab 1's schematic delay rows and its offset row are also
open (`tests/test_lab1.tcl`): the schematic leaf without its junction/internal C is 20–45 % faster
than the extracted one, and the small pairs give 41.6 mV worst offset (30 runs) against 22 mV.

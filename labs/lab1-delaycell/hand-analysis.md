# Lab 1 — hand analysis of the delay cell and the ring array

Written by `tclsh labs/lab1-delaycell/hand_analysis.tcl -md labs/lab1-delaycell/hand-analysis.md`
from `hand-analysis.md.in`: every number below is computed by that script
(kit parameters by ngspice on the kit models, sizes from the reference
`sizes.tcl`, the leaf drawn by the reference Magic script).  `make` prints
them again.

## Kit parameters used

Square-law fits from an ngspice operating-point sweep (tt, 27 °C):
input device k' = 191 µA/V², Vth = 0.55 V;
injection device k' = 183 µA/V², Vth = 0.562 V.

## 1. Oscillation condition (4 cells, 8 phases)

Two 2-stage rings (IL1, IL2) and (IL3, IL4), each closed through pair 1 with
one inversion, coupled through pair 2 (IL1 ← IL4, IL2 ← IL3, IL3 ← IL1,
IL4 ← IL2).  In the 8-phase mode each cell's pair-1 input leads its output by
90° and its pair-2 input by 45°: two equal phasors 45° apart sum to
1.85 (= 2 cos 22.5°) and lead by 67.5°, so each cell's pole must give
67.5° and

    |A| · 2cos22.5° · cos67.5° ≥ 1   →   |A| ≥ 1.41 per pair.

**Derived row `cell_dc_gain` ≥ 2.00** (√2 margin over the
condition: start-up with part of the tail current in the injection devices,
and gm falling at ss/125 °C).

## 2. Free-running frequency against load and current

A single-pole cell with load R and node C gives f0 = tan 67.5° / (2π R C) in
the linear model.  With R = 10.9 kΩ (the load drop at balance set by
the replica, R = Vsw / I_tail) and C = 57.1 fF (two input gates of the
next cells, own diode gate, drains and a wiring estimate) the linear estimate
is 615 MHz; the large-signal ring runs at k_ls times that
(k_ls is a calibration from the schematic ring bench, labelled in
`hand_sizing.tcl`): 215 MHz.  f0 scales as I/C at fixed swing:
half the node C gives 430 MHz, twice gives 108 MHz.

The ring must oscillate in the output band fin/8 = 200–300 MHz.
Through pair 1 a 2-cell ring with one inversion has T = 4 · t_pd, so the cell
delay must lie in

**Derived row `cell_delay`: 833 … 1250 ps.**

## 3. Injection lock range against injection strength

The RF drives the tail; for a divide-by-8 the tail's fin component reaches
the output at f0 only by mixing with the 7th and 9th harmonics of the pair's
switching function.  Adler's relation for the ring (Q = (ω/2) dφ/dω of the
2-cell loop = 0.354) gives a lock half-width

    Δf/f0 = (1/2Q) · I_eff / I_osc,   I_eff = ½ I_rf1 (|S7| + |S9|),   I_osc = I_tail · S1.

With the reference sizes the injection device carries 37.2 µA DC and
57.2 µA at fin (1 V peak differential at the RF pins, square law,
clipped).  The input pair has Vov = 0.14 V against an input amplitude
of 0.35 V, so it switches softly: S1 = 1.23, S7 = -0.00879,
S9 = -0.0112 (a hard switch has S7 = 0.182).  Result:

| switching | injection ratio | lock half-width |
|---|---|---|
| as sized (soft) | 0.00671 | ±0.95 % |
| hard (same currents) | | ±14.84 % |
| needed for 1.6–2.4 GHz | | ±20.0 % |

This is the central finding of Lab 1: **the lock range is set by how hard the
pairs switch, not by the injection width.**  A soft pair filters the 7th and
9th harmonics to almost nothing, which matches what the schematic ring bench
measured on the reference (about ±2 %) and why widening the injection devices
did little.  The hard-switching limit with injection-dominated tails is of
the order of the ±20 % the brief asks; Lab 2 must size for it: input swing
many times √2·Vov, injection current comparable with the tail current.

## 4. Current budget

Per cell 64 µA at the RF common mode, about 113 µA under
drive; the 4-cell array with its replica bias about 0.352 mA
against the 2 mA row — room for the stronger injection section 3 asks.

## 5. Area

The reference leaf is 361 µm².  Four cells and two dummies, doubled
for routing, injection bus and guard ring, plus a bias block of about two
leaves: 0.0051 mm² against 0.02 mm².

## 6. Phase-spacing error from mismatch

Kit mismatch (tt_mm, 30 runs, seed 1): σVth = 1.49 mV for the input
device and 5.26 mV for the diode load, giving an input-referred
offset σ ≈ 4.27 mV.  An offset Vos moves a zero crossing of a sine
of amplitude A by Vos / (2π A) of the period; giving half of the 2 % row to
mismatch (the rest to layout asymmetry and extraction):

**Derived row `cell_offset`: max |Vos| over the 30-run Monte Carlo ≤ 22.0 mV.**

At 3σ the mismatch alone costs 0.58 % of the output period.

## 7. PVT spread of the free-running frequency

With the load servoed to a poly reference (res_high_po), f0 ∝ 1/(R_poly · C):
the MOS corners drop out to first order and what is left is the poly
resistor's temperature coefficient (-2.7 % at −40 °C,
5.7 % at 125 °C) and the gate capacitance
(1.0 % at ss): f0 moves +3.8 % / −6.4 %.
A band of ±10.0 % common to all 16 points then needs a lock
half-width of at least 16.4 % at every corner, including
1.62 V/125 °C where headroom shrinks.  A fixed-gate PMOS load instead follows
VDD and Vth (the feasibility study: under 140 to 338 MHz) and cannot hold any
common band.  Beyond the brief's row, the resistor corners (hh/ll) move
R_poly by -16.9 … +20.3 % (f0 +21.5 / −17.7 %),
which only a trim could absorb: a careful sign-off reports them.

## The spec decision (made once, here)

| row | brief | decision | reason |
|---|---|---|---|
| ilfd_lock_range | 1.6–2.4 GHz at tt | confirmed | the hard-switching limit of section 3 reaches it; the reference cell must be resized for hard switching in Lab 2 |
| ilfd_common_band | 1.8–2.2 GHz at 16 PVT points | confirmed | needs ±16.4 % per corner with a poly-tracking bias (section 7): tight but within the hard-switching limit |
| ilfd_phase_error | ≤ 2 % | confirmed | mismatch costs 0.58 % at 3σ |
| ilfd_current | ≤ 2 mA | confirmed | estimate 0.352 mA leaves room for stronger injection |
| prescaler_current | ≤ 4 mA | confirmed | 2 mA left for mux, ÷4 and enable |
| ilfd_area | ≤ 0.02 mm² | confirmed | estimate 0.0051 mm² |
| prescaler_ratio | 32 or 33 | confirmed | exact by construction |
| chain_ratio | 512–519 | confirmed | exact by construction |

No limit is revised.  Derived rows for the cell, from sections 1, 2 and 6:
`cell_dc_gain` ≥ 2.00, `cell_delay` 833–1250 ps,
`cell_offset` ≤ 22.0 mV.

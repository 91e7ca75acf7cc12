# Lab 1 — hand analysis of the delay cell and the ring array

Written by `tclsh labs/lab1-delaycell/hand_analysis.tcl -md labs/lab1-delaycell/hand-analysis.md`
from `hand-analysis.md.in`: every number below is computed by that script
(kit parameters by ngspice on the kit models, the array bias' VBP/VBN by an
ngspice operating point, sizes from the reference `sizes.tcl`, the leaf drawn by
the reference Magic script).  `make` prints
them again.

## Kit parameters used

Square-law fits from an ngspice operating-point sweep (tt, 27 °C):
input device k' = 128 µA/V², Vth = 0.562 V;
injection device k' = 128 µA/V², Vth = 0.562 V.

## 1. Oscillation condition (4 cells, 8 phases)

The array is a 4-stage differential ring with one inversion: cell k's pair 1
takes cell k−1's output, so the four differential outputs are 8 phases 45°
apart and every cell supplies 45.0°.  Pair 2 (M3/M4) is
cross-coupled on the cell's own outputs: it regenerates, subtracting its gm
from the load conductance, which sharpens the switching (section 3).  The
reference draws it at 1.00 × the width of pair 1 (`hand_sizing.tcl`,
`latch_ratio`: the latch's hold sets the low lock edge).  With one pole per
cell, A(jω) = gm1 / (G_L − gm2 + jωC), and the cell is one of two kinds:

- monostable, gm2 < G_L: A(0) > 0 and the balanced point is the only DC
  state.  The ring leaves it when

      A(0) · cos 45° ≥ 1   →   A(0) ≥ 1.41.

- bistable, gm2 > G_L: A(0) < 0 at the balanced point, which is then unstable
  in the ring whatever its size; but each cell alone is a latch with an input
  hysteresis, and a ring of latches can rest in a latched state.  It runs only
  if a latched cell's level L (its differential output, which is what drives
  the next cell) lies past the next cell's trip points:
  2 L / trip width ≥ 1.

The square-law estimate at the reference's current puts gm2 R at
0.89 (monostable, |A(0)| ≈ 7.84), but square law at
L = 0.15 µm against a triode load cannot tell the two kinds apart, and
gm2 / G_L moves with the corner.  The bench decides: it finds the balanced
point with a DC servo, reads A(0) there by an AC analysis, and the row's note
names the kind at each corner.

**Derived row `cell_dc_gain` ≥ 2.00**: A(0) of a monostable cell (√2
margin over 1.41: start-up while the tail current swings with the RF, and
gm falling at ss/125 °C), 2 L / trip width of a bistable one (2× over 1; the
trips are the folds of the DC transfer at the latched level's common mode).

Why not feed pair 2 from the other ring, as the report's figure 6 suggests?
Pair 2 then adds a second linear input 45° away: the cell becomes a smooth,
nearly linear stage whose 7th and 9th switching harmonics are tiny, and
section 3 shows the lock range collapses to about ±1 %.  The Lab 2 benches
measure both wirings.

## 2. Free-running frequency against load and current

A single-pole cell at 45° oscillates where ω R C = tan 45° = 1:
f0 = 1 / (2π R C) in the linear model.  With R = 1.89 kΩ (the load
with the latch's negative conductance) and C = 49.5 fF (next cell's
pair-1 gates, own pair-2 gates, drains and a wiring estimate) the linear
estimate is 1.7e+03 MHz; the large-signal ring runs at k_ls times that
(k_ls is a calibration measured on the RC-extracted Lab 2 array, labelled in
`hand_sizing.tcl`; it also absorbs the junction and leaf-internal wiring C that
this estimate leaves out): 220 MHz.  The wiring part of C is the
array's MEASURED effective phase C (Lab 2 layout) plus the prescaler mux load, not
a guess: the first reference leaf spent its C budget on L = 0.3 µm gates, sized
for a 15 fF estimate, and ran at less than half the band once wired.  f0 scales as 1/C: half the node C
gives 439 MHz, twice gives 110 MHz.

The ring must oscillate in the output band fin/8 = 200–300 MHz.
Four stages and one inversion make half a period, T = 8 · t_pd, so

**Derived row `cell_delay`: 417 … 625 ps.**

## 3. Injection lock range against injection strength

The RF drives the tail; for a divide-by-8 the tail's fin component reaches
the output at f0 only by mixing with the 7th and 9th harmonics of the pair's
switching function.  Adler's relation for the ring (Q = (ω/2) dφ/dω of the
4-cell loop = 1) gives a lock half-width

    Δf/f0 = (1/2Q) · I_eff / I_osc,   I_eff = ½ I_rf1 (|S7| + |S9|),   I_osc = I_tail · S1.

With the reference sizes the injection device carries 581 µA DC and
893 µA at fin (1 V peak differential at the RF pins, square law,
clipped).  The input pair has Vov = 0.274 V against an input amplitude
of 0.7 V, so it switches softly: S1 = 1.23, S7 = -0.0116,
S9 = -0.0107 (a hard switch has S7 = 0.182).  Result:

| switching | injection ratio | lock half-width |
|---|---|---|
| as sized (soft) | 0.0114 | ±0.57 % |
| hard (same currents) | | ±7.99 % |
| needed for 1.6–2.4 GHz | | ±20.0 % |

What this estimate does and does not say.  It explains why a smooth,
nearly linear ring cannot divide by 8 over a wide band: with soft switching
S7 and S9 vanish and the lock range with them (the first reference cell, with
pair 2 fed from another stage, locked about ±2 % in the schematic ring bench,
and widening its injection devices did not help).  It is a linear (Adler)
model of a sinusoidal oscillator, though: the latch ring is regenerative and
its injection acts on the switching instants, so the model under-predicts it
by a wide margin.  The lock range of the chosen array is therefore **measured**,
not estimated: `benches/ring4_lockrange.spice` with `lockrange_bisect.tcl`
finds both edges (schematic here, RC-extracted in Lab 2), and the spec row
stays as the brief states it.

## 4. Current budget

Per cell 258 µA (hand_sizing.tcl, with its labelled injection-current
calibration); the 4-cell array about 1.03 mA against the
2 mA row, leaving room for the bias circuit and the output load.

## 5. Area

The reference leaf is 190 µm².  Four cells and two dummies, doubled
for routing, injection bus and guard ring, plus a bias block of about two
leaves: 0.0027 mm² against 0.02 mm².

## 6. Phase-spacing error from mismatch

Kit mismatch (tt_mm, 30 runs, seed 1): σVth = 9.2 mV for the input
device and 9.08 mV for the diode load, giving an input-referred
offset σ ≈ 14.5 mV.  An offset Vos moves a zero crossing of a sine
of amplitude A by Vos / (2π A) of the period; giving half of the 2 % row to
mismatch (the rest to layout asymmetry and extraction):

**Derived row `cell_offset`: max |Vos| over the 30-run Monte Carlo ≤ 44.0 mV.**

At 3σ the mismatch alone costs 0.99 % of the output period.

## 7. PVT spread of the free-running frequency

With the load servoed to a poly reference (res_high_po), f0 ∝ 1/(R_poly · C):
the MOS corners drop out to first order and what is left is the poly
resistor's temperature coefficient (-2.7 % at −40 °C,
5.7 % at 125 °C) and the gate capacitance
(0.5 % at ss): f0 moves +3.3 % / −5.9 %.
A band of ±10.0 % common to all 16 points then needs a lock
half-width of at least 15.9 % at every corner, including
1.62 V/125 °C where headroom shrinks.  A fixed-gate PMOS load instead follows
VDD and Vth (the feasibility study: under 140 to 338 MHz) and cannot hold any
common band.  Beyond the brief's row, the resistor corners (hh/ll) move
R_poly by -16.9 … +20.3 % (f0 +21.0 / −17.3 %),
which only a trim could absorb: a careful sign-off reports them.

## The spec decision (made once, here)

| row | brief | decision | reason |
|---|---|---|---|
| ilfd_lock_range | 1.6–2.4 GHz at tt | confirmed | needs hard switching (section 3), which the latch ring gives; measured by the lock bench, signed off after extraction in Lab 2 |
| ilfd_common_band | 1.8–2.2 GHz at 16 PVT points | confirmed | needs ±15.9 % per corner once a poly-tracking bias (or trim) re-centres f0 (section 7); a fixed-bias cell cannot hold it |
| ilfd_phase_error | ≤ 2 % | confirmed | mismatch costs 0.99 % at 3σ |
| ilfd_current | ≤ 2 mA | confirmed | estimate 1.03 mA leaves room for the bias circuit |
| prescaler_current | ≤ 4 mA | confirmed | 2 mA left for mux, ÷4 and enable |
| ilfd_area | ≤ 0.02 mm² | confirmed | estimate 0.0027 mm² |
| prescaler_ratio | 32 or 33 | confirmed | exact by construction |
| chain_ratio | 512–519 | confirmed | exact by construction |

No limit is revised.  Derived rows for the cell, from sections 1, 2 and 6:
`cell_dc_gain` ≥ 2.00, `cell_delay` 417–625 ps,
`cell_offset` ≤ 44.0 mV.

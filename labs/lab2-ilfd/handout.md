# Lab 2 — the ring-array injection-locked divide-by-8 (ILFD)

Tile the Lab 1 leaf into two coupled 4-stage rings that divide the input by 8 and give eight
outputs 45° apart, inject the RF into every stage, add a dummy cell at each ring end, and give
the block the bias it needs from kit devices only.

Hand in a folder with

| file | what |
|---|---|
| `ilfd.spice` | `.subckt ilfd VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP`: instances of `delaycell`, two dummies, one `ilfd_bias`; only `X` instances (kit devices or your own cells) |
| `ilfd_bias.spice` | `.subckt ilfd_bias VDD VSS VBP VBN`, kit devices only (no ideal source, resistor or capacitor; the grader refuses one by name, as in `ilfd.spice` and your `delaycell.spice`) |
| `layout_ilfd.tcl` | Magic Tcl that draws `ilfd` (see `reference/layout_ilfd.tcl` and `layout/README.md`) |
| `delaycell.spice`, `sizes.tcl`, `layout_delaycell.tcl` | optional: your own leaf; without them Lab 1's reference leaf is used |

Start from `template/`: the grader run on it FAILs and names the TODOs.

    tclsh labs/lab2-ilfd/grade.tcl path/to/your/folder
    IVDL_FORM=full tclsh labs/lab2-ilfd/grade.tcl path/to/your/folder

## The array

The P ring o1p→o2p→o3p→o4p and the N ring o1n→…→o4n are coupled in every cell: pair 1 takes
the previous stage, pair 2 latches the cell's own outputs (the two rings in antiphase); the
last stage feeds the first crossed (one inversion).  Four stages and one inversion make half an
output period, so the phases o1p o2p o3p o4p o1n o2n o3n o4n lag each other by 45° (phase k+4
is the complement of phase k: the prescaler's P_k / N_k).  RF+ drives the pair-1 tails and RF−
the pair-2 tails of every cell (antiphase injection into both pairs).

## The bias (reference)

A fixed load gate (VBP = 0 V, Lab 1) lets the free-running frequency follow VDD, the PMOS
corner and the mobility's temperature drift: the band moves more over the 16 PVT points than
the lock range is wide (`/work/shared/design-evidence.md`, Lab 1 hand analysis sec. 7).  The
reference `ilfd_bias` servos the loads to a `res_high_po` resistor: an OTA sets VBP so that a
replica of the load carries the current of a target resistor at the same drop (a bridge of
two arms, compared at taps inside the OTA's input range), so the loads' large-signal
resistance follows the poly resistor, not VDD or the PMOS corner.  A constant-gm
(beta-multiplier) core with a start-up branch sets VBN.  No IREF pin is needed.  Why not a
constant-gm cell for VBP as well: it holds the loads' small-signal conductance, not the
large-signal one they work at, and the band spread over PVT by more than the lock range is
wide (`layout/NOTES-recentre.md`, the attempts and the figures).

## Benches (`benches/`)

One deck, `ilfd_lock.spice`, driven by `ilfd_bench.tcl`; the deck writes the waveform and
`ilfd_judge.tcl` reads the figures from it:

- **free-running**: RF pins held at 0.8 V DC; output frequency (the mean period of the rising
  crossings of o1p−o1n over the second half of the run) and supply current at every PVT point.
- **swept injection** (the lock rows): RF 1 V peak differential at 0.8 V DC (as in Lab 1), its
  frequency swept down from 3.4 to 1.4 GHz at 2 GHz/µs in one run (an edge beyond reads as the
  sweep's end, and the row's note says so).  For every window of 20
  output cycles the judge asks whether the input advanced 8 cycles per output cycle (within
  0.1 %) **and** the output's phase against the input stayed within 20°: the band is the run of
  locked windows around 2.0 GHz — its upper edge where the ring acquires lock, its lower edge
  where it loses it.  A ratio test alone is wrong: the ring also locks to /16 or beats near
  /7../9 with the right mean period over a short window.
- **phase spacing**: where the sweep passes 2.0 GHz (the band's centre), the differential
  crossings of the 8 phases against the input's own phase (45° of output per input cycle),
  worst over two cycles, in % of the output period; plus a fixed-seed mismatch Monte Carlo
  (`tt_mm`, `setseed`, `mc_source`) at a fixed 2.0 GHz.
- **fixed-frequency lock** (the Monte Carlo, and the check of the sweep): the same deck at one
  frequency for 800 input cycles (≥ 400 ns), locked by the same rules over its last 20 cycles,
  with ≥ 60 % of its output cycles run and its pull-in (last crossing more than 10° from its
  final phase) before them.  `benches/README.md` shows how the sweep is held against it.
- **load**: every phase drives the Lab 3 prescaler's input as kit devices (`phaseload.spice`, also the Lab 1 delay bench's load: two
  replicas of its CML-to-CMOS converter, one per role of the tap, plus its extracted input
  wiring: 24.8 fF per tap against 24 fF measured on the extracted prescaler); the schematic DUT
  adds `ilfd::sch_c` per phase for what the schematic lacks (the phase track's wiring and the
  leaf's own junction and internal wiring C): the C at which a ring of schematic leaves runs at
  the frequency of a ring of RC-extracted leaves with the reference's track, both measured by
  `tools/phase_wiring.tcl` and kept, with the figures behind them, in
  `benches/phase_wiring.tcl` (Lab 1's delay row runs the same ring).  The RC-extracted DUT adds
  none.

## Rows

| row | what | limit |
|---|---|---|
| `ilfd_lock_range` | tt/1.8 V/27 °C, RC-extracted: locked input band | covers 1.6–2.4 GHz |
| `ilfd_common_band` | intersection of the locked bands at ss/ff/sf/fs × 1.62/1.98 V × −40/125 °C, RC-extracted | covers 1.8–2.2 GHz |
| `ilfd_phase_error` | 8 phases vs 45° steps, tt and extremes, MC | ≤ 2 % of Tout |
| `ilfd_current` | worst supply current (free-running or locked) per PVT point | ≤ 2 mA |
| `ilfd_area` | layout bounding box | ≤ 0.02 mm² |
| `ilfd_drc_magic`, `ilfd_drc_klayout`, `ilfd_lvs`, `ilfd_layout_check` | layout sign-off (see `layout/README.md`) | 0 / 0 / match / match |

The extracted rows are simulated only on a layout that matches your schematic (`ilfd_lvs`);
otherwise they FAIL, naming why.  In the full form the schematic's figures at tt print beside
the extracted ones as `INFO` lines.  Short form: the sweep at tt and at the two extremes of speed (ss/1.62 V/125 °C,
ff/1.98 V/−40 °C), RC-extracted; MC 2 seeds (on the schematic).  `-fins` also judges the tt lock row at chosen points inside
1.6–2.4 GHz, read from the same sweep (the row's conditions name them).  `IVDL_CORNERS=typical`:
tt only, no free-running run, no schematic run, MC 1 seed.  Full form (`make`): the sweep at tt
and all 16 points (extracted), phase spacing at tt and the four bounding points (sf/1.62 V/125 °C
and fs/1.98 V/−40 °C added), schematic at tt, MC 8 seeds.

## State of the reference

What the reference does not meet yet is in `spec/open.tcl` (print it with
`tclsh spec/print_open.tcl`), with the figure, the reason and the command that
measured it.  How the leaf, the bias and the load came to be what they are is in
`layout/NOTES-history.md` and `layout/NOTES-rcx.md`; how the bias came to meet the lock
range, why the common band is still open, and what was tried, in `layout/NOTES-recentre.md`.

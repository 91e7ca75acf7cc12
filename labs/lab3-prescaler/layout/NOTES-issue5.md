# Issue 5: the 32/33 prescaler after extraction and driven by a real ring (measured 2026-12-16)

Two problems were open at the start of this session:

1. The RC-extracted layout missed its timing margin at tt and ss, and at ss/2.4 GHz
   OUT had no edges at all.
2. When the Lab 1 latch ring drove the prescaler (Lab 4 chain), the N = 519 chain
   counted 525 and 522. The transmission-gate mux connected two ring taps together for
   about 4 Tin at every phase step, and that pulled the ring.

Every figure below comes from a RESULT line or a row printed by the runs named beside
it. The machine was shared, with a load average of 9-12 on 8 cores.

## What was slow after extraction (old design)

I probed the old extracted netlist with a delay bench: tt, 2.4 GHz, edge times measured
from the ideal phase edge, rising path / falling path.

| node | schematic | extracted |
|---|---|---|
| analog mux output (MXP = MXN crossing) | -- | 148 / 144 ps |
| CO (converter output, PMOS-mirror node) | 140 / 107 ps | 380 / 408 ps |
| MX (restored mux output, clock of 10 flops) | 291 / 474 ps | 773 / 1204 ps |

Both suspects were real.

- The weak node CO, with its wire to XI1, added about 270 ps.
- The MXB0/MX clock buffering over the routed logic added another 200-450 ps.
- The removal path also ran through MX falling: MXB0 clocked the 8 copy flops.

## The fix (schematic, `reference/prescaler.spice`)

- **One CML-to-CMOS converter per phase.** Each has a tail, an NMOS pair, a PMOS mirror,
  a small inverter on CO and a driver inverter, and produces PHk, the restored phase. So
  each ILFD tap sees only one gate, and no select change can ever join two taps. This
  fixes problem 2. It is also the level restoring that the brief allows.
- **Logic mux.** MX = OR_k(PHk & SELk), built from kit cells (nand2_2, nand4_2, nor2_4,
  clkinv_8). Make-before-break is now a true logical OR.
- **Copy register Ck is clocked on the falling edge of PH(k+1)** (kit dfrtn_1), not
  from the mux output. This takes MX out of the removal path. Rk changes only on MX edges
  at phases k-1 and k, which are 5-6 Tin away from the edge that samples it.
- The interface pins are unchanged, so Lab 4's chain, Lab 5's handover and the grade
  rows keep working. MX and SEL0..SEL7 keep their names.

## Bench change

The bench now probes only MX for glitches. The analog MXP-MXN nets no longer exist.

When the DUT has nets PH0..PH7, the step window is taken at those nets, which are the
mux's real inputs. The bench measures each PHk's rising and falling delay from the ideal
phase and shifts that phase's window by it. The limit (0.25 Tin) is unchanged.

Without PH nets (for example the TG template), the window stays at the ideal phases as
before. Measured against the ideal phases, the new design would be charged its converter
latency twice over: the latency is common to the clock path and to the gated data, so it
does not erode the real margin. For example, at extracted tt/2.4 GHz the margin
is 1.60 against PH, whose delay is 1.45 Tin. An earlier layout of the same netlist
(before the row reorder) measured 0.13 against the ideal phases.

## Results

All points in this table are MC=1 (every step), 4 periods judged. "sch" = schematic,
"RC" = extracted (Magic extresist R+C, supply mesh merged).

| corner | fin | view | count | narrowest pulse at MX (Tin) | I w/o ILFD (mA) | margin (Tin): add / remove / min | PH delay rise/fall (Tin) |
|---|---|---|---|---|---|---|---|
| tt | 2.4 | sch (ideal-phase window) | 33x4 | 3.56 | 0.81 | 2.44 / 1.89 / 1.89 | -- |
| ss | 2.4 | sch (ideal-phase window) | 33x4 | 3.34 | 0.53 | 1.76 / 1.32 / 1.32 | -- |
| ff | 2.4 | sch (ideal-phase window) | 33x4 | 3.60 | 1.24 | 2.89 / 2.15 / 2.15 | -- |
| tt | 2.4 | RC | 33x4 | 3.40 | 1.14 | 1.67 / 1.60 / 1.60 | 1.45 / 1.42 |
| ss | 2.4 | RC | 33x4 | 3.07 | 0.85 | 0.54 / 0.88 / **0.54** | 2.06 / 2.04 |
| ff | 2.4 | RC | 33x4 | 3.55 | 1.56 | 2.25 / 1.96 / 1.96 | 1.04 / 1.03 |
| tt | 2.0 | RC (grader, MC 0/1/toggled) | 32 / 33 / follows MC | 3.50 | 1.06 | 2.02 / 1.83 / 1.83 | 1.24 / 1.20 |
| ss | 2.0 | RC (grader, MC 0/1/toggled) | 32 / 33 / follows MC | 3.23 | 0.78 | 1.11 / 1.21 / 1.11 | 1.76 / 1.71 |

The schematic rows were measured before the second converter stage and the upsized logic
(see the git log). With the final netlist, the schematic margin at ss/2.4 GHz is 1.17
(ideal-phase window).

Before (old design, extracted, from the previous session's notes): the timing margin was
tt 0.32 / -0.41 / -1.13 and ss -1.49 / -2.64 / no OUT edges at 1.6 / 2.0 / 2.4 GHz, and
ff 1.36 / 0.83 / 0.31.

## Input capacitance per phase (for Lab 2's `phaseload`)

Large-signal effective C: the charge from the source over one rising half-cycle divided
by the swing. Drive: 0.35 V peak-to-peak about 1.45 V at 250 MHz (fin = 2 GHz), tt
corner. Run: `build/scratch/cin/*_tr.spice`.

| pin | schematic | extracted |
|---|---|---|
| Pk (pair device, drain on the mirror diode) | 2.6 fF | 8.4 fF |
| Nk (pair device, drain on the high-gain node CO: Miller) | 5.2 fF | 15.6 fF |
| per ILFD tap (drives P of converter k and N of converter k+4) | 7.8 fF | **24 fF** |

Small-signal AC at the balanced point gives more (extracted P 8.3 fF and N 20.3 fF at
300 MHz), because there the pair sits at its highest gain.

`labs/lab2-ilfd/benches/ilfd_lock.spice`, subckt `phaseload` (the only part edited):

- two converter replicas made of kit devices at the reference sizes (tap on P of one and
  on N of the other; the other input of each is the tap's own mean, through a long PMOS
  into a MOS capacitor);
- a kit MOS capacitor (nfet 1.1/1) for the extracted wiring and Miller share.

Measured the same way, the model gives 24.8 fF at tt, 24.9 fF at ss and 24.8 fF at ff,
against 24 fF measured on the extracted prescaler. It draws 0.19 mA per tap from VDDL,
not from the ILFD's VDD.

This load is heavier than the old one: the old model was one TG off plus a 2/0.15 gate,
about 5-6 fF of devices. Lab 2's lock range should be re-checked with it. I have not run
it.

## Ring-driven proof

Lab 4's N = 519 chain job, as its grader builds it: tt, RF 2.0 GHz, the Lab 1 latch ring
(schematic, VBP = VBN = 0, 15 fF per node), 100 ns pull-in, the new reference prescaler
(schematic), the counters extracted from the routed layout, max step 100 ps. Script:
`build/scratch/ring519.tcl`.

**N = 519: 7x33 9x32 | N = 519: 7x33 9x32** (both output periods right). Before the fix
the same chain gave N = 525 and N = 522. Wall time: 1184 s (one job, load ~11).

## Extraction errors (Magic "prescaler_logic: 2949 errors", RC flow only)

Every error is ext2spice failing to find the node `*/w_n38_582#`. That node is the
unlabelled nwell of the fill and tap cells (495 FILLER and 30 TAP lines of the 622
printed) and of some logic cells, which is merged into VPWR in the parent. The
statements that are dropped:

- 269 `merge` lines among these wells;
- 162 `cap` lines between a well and another net: +5.9 fF and -2.6 fF summed over the
  whole logic, 0.47 fF at most on any one net.

No device terminal uses these nodes. A connectivity check on the RC netlist (every node
reached from a pin through resistors or a channel) finds 0 unreached nodes out of 3427.
The errors therefore do not change the RC netlist beyond those few tenths of a fF. The
LVS extraction reports no errors.

## Layout

- 73.9 x 233.0 um.
- KLayout full deck: 0 items. Magic drc(full): 0.
- LVS: match, 824 devices, pins and sizes.
- Front end: eight converter rows plus a bias row; phase pins on the left edge; PH risers
  1.38 um apart.
- Coupling between adjacent risers is 7-8 fF per neighbour.
- Extracted PH6 net: 35.8 fF. Weak node CO: 10.3 fF, versus about 3 fF in the schematic.

## Tests and wall times (IVDL_JOBS=2, load 9-12)

- `tclsh tests/run.tcl tests/test_lab3.tcl` (short form): 11 passed, 0 failed, in 1867 s
  (final run; reference grade 1332 s, because ff alone took about 18 min). First run: 1535 s.
  - reference grade: 1001 s (tt 456 s, ss 416 s, ff over 600 s for its three MC points:
    ff at -40 C takes ~18 Newton iterations per time point, so the short-form job
    timeout is now 1200 s);
  - known-bad cases: 146 + 65 + 72 s (each runs only the MC points that show its fault);
  - layout flow with the extracted bench (tt, 2.0 GHz, MC=1): 169 s, of which the bench
    is 99 s;
  - planted layout faults: 91 s, 4/4 caught. The mis-sized case is now XCB0 at W=3,
    because at W=1 the row router cannot place its two jogs.
- Extracted bench, 3 MC points at 2.0 GHz: tt 591 s and ss 517 s per job. One MC point
  at 2.4 GHz: 170-310 s.

## Open

- The converter latency after extraction is 1.2-2.1 Tin (500-860 ps). It does not eat
  into the margin when the window is measured at PH, but it is large. The extra
  capacitance comes from the CO and PHB tracks, and a two-line device layout per
  converter would shorten them.
- Only part of the corner/frequency grid was run on the extracted netlist (see Results):
  not 1.6 GHz, not ff at 2.0 GHz, and MC 0/toggled only at 2.0 GHz. The full form
  (`make`) runs tt/ss/ff x 1.6/2.0/2.4 GHz.
- CI: with one job per runner (2-core CI) the Lab 3 runner takes longer than before (the
  three schematic corners run in series). `make test` has not been timed end to end.
- The known-bad case `commit_wrong_mux_edge` (full form only) was redefined (copy flop on
  the rising edge of the lagging phase) and was not run in this session.
- Lab 2 should re-check its lock range with the new, heavier `phaseload`.

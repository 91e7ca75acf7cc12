# Lab 2 benches

| file | what |
|---|---|
| `ilfd_lock.spice` | the one deck: the ILFD (schematic or RC-extracted) with its load, RF at one frequency, at DC, or swept; writes the waveform |
| `ilfd_judge.tcl` | the figures from the waveform: lock, pull-in, phase spacing, current; the swept band |
| `ilfd_bench.tcl` | jobs and runs on the lib's pool; bench settings; the sweep; the check against the fine bench; bisection |
| `phaseload.spice` | the load every phase drives: the Lab 3 prescaler's input as kit devices |

The studies below (2026-12-17) chose the bench on the reference array of that day, with the
constant-gm bias that was the reference until issue 49; their figures are that array's.  The
bench has not changed since; the reference's figures now: the Lab 2 grader and
`layout/NOTES-recentre.md`.

## Bench settings

`ilfd::settings` holds two: **fine** (ngspice's default solver, Sparse; 20 ps max step;
800 input cycles and at least 400 ns), the lock bench as first written, kept as the reference;
and **fast** (KLU, the rest the same), which the graders use.  The swept-injection bench
(`ilfd::sweep`) runs under the fast settings.

## What a lock answer cost (issue 16)

One fixed-frequency transient of the RC-extracted reference array (118 transistors, 1101 R,
840 C; plus 152 transistors of the eight `phaseload`s), tt, measured with ngspice's `rusage`
on the deck as first written (the judge in ngspice's control language):

| point | CPU | simulated | timepoints | Newton iterations | of which |
|---|---|---|---|---|---|
| 2.0 GHz (locked) | 254 s | 400 ns | 20008 | 80719 | 167 s transient (88 s matrix factor, 55 s device load), ~80 s the control-language loop over the timepoints, 5 s loading |
| 3.2 GHz (edge) | 264 s | 400 ns | 20008 | | |

A lock range at one PVT point took the graders' bisection: a 9-point grid over 1.0–3.4 GHz
(runs of 800 input cycles: up to 800 ns), then each edge halved to 20 MHz: 17 such runs.

## The levers, side by side

Measured with `tools/ilfd_bench_study.tcl` (one run per core, one ngspice thread each; CPU is
each run's wall time):

- **the judge in Tcl**: the deck writes the waveform (`wrdata`) and `ilfd_judge.tcl` reads the
  figures; the control-language loop (a third of the CPU) is gone.  Same figures: at tt/2.0 GHz
  per_err −1.21e-5 % and drift 0.00087° from both judges; phase spacing 0.0950 vs 0.0950 %.
- **KLU**: the same timepoints and iterations, the factor time 5.0 s instead of 23.8 s per
  100 ns (`option klu` vs Sparse, tt, 20 ps); verdicts, pull-in and phase spacing equal to the
  fine bench's at all eight points of the edge study (1.96–1.99 and 3.21–3.24 GHz).
- **max step**: not relaxed.  At 40 ps the lock edges move by 10–20 MHz (3.22 GHz locks at
  20 ps, not at 40 ps; 1.97 GHz the other way) and the phase spacing at 3.2 GHz reads 0.73 %
  against 0.40 %; at 60 ps 3.2 GHz no longer locks.  20 ps stays.
- **swept injection**: one run per point gives both edges.  At tt (20 ps, KLU; the fine bench
  locks at 1.99 GHz and not at 1.98, at 3.22 GHz and not at 3.23):

  | rate | up: locked span | down: locked span | phase at 2.0 GHz, down (fine 0.119 %) |
  |---|---|---|---|
  | 2 GHz/µs | 1.9923–3.2352 | 3.2357–1.9776 | 0.125 % |
  | 4 GHz/µs | 1.9784–3.2417 | 3.2354–1.9693 | 0.211 % |

  At 4 GHz/µs the edge where the ring loses lock lags by up to 21 MHz and the phase spacing
  reads 0.09 % high; 2 GHz/µs holds both within the check's 20 MHz and 0.1 %.  The phase
  spacing is read against the input's own phase (a fixed T/8 grid reads the chirp: +0.15 % at
  2 GHz/µs), within 0.01 % of the fine bench's
  at 2.0 GHz.  The grader sweeps **down** from 3.4 GHz: the upper edge is read as the ring
  acquires lock, the lower as it loses it, and at 2.0 GHz the ring has been locked since the
  upper edge (read up, 2.0 GHz lay 8 MHz above acquisition at tt).  It ends at 1.4 GHz: every
  edge of the reference's 16 points lies inside 3.4–1.4 GHz but the four upper edges at the
  sweep's start, and the rows need 1.6–2.4 GHz; an edge beyond reads as the sweep's end and the
  row's note says so.
- **netlist reduction**: not needed once KLU is on: device evaluation, not the 1101 R, is most of
  a timepoint.

## The ratio

Measured side by side in one run (2026-12-17, tt, the reference array; the machine loaded
with other runs throughout, so every run's wall time is inflated, both sides alike):
`IVDL_JOBS=9 tclsh tools/ilfd_bench_study.tcl -name ratio -points "tt 1.8 27" -benches "fine
fast" -fins 2.0 -sweep "1.4 3.4 2 40" -bisect`.

| answer | fine bench (as first written, Tcl judge) | fast / swept | ratio |
|---|---|---|---|
| both lock edges of a PVT point (the rows' unit) | bisection, 17 runs: 12754 s; edges 1.9937–3.2125 GHz (last locked points of 18.75 MHz brackets) | one sweep down: 547 s; 1.978–3.236 GHz | **23.3** (up: 22.5) |
| a lock verdict and phase spacing at 2.0 GHz | one run: 521 s, lock, 0.119 % | KLU: 216.5 s, lock, 0.119 %; or read in the sweep above: 0.125 % | 2.4 (free with the sweep) |

The bisection's grid ran while the pool was most crowded; held at the 2.0 GHz run's rate
(521 s per 400 ns) its 17 runs (7536 ns in all) cost 9816 s: 17.9 times one sweep.  The
fine bench's upper edge, from finer fixed runs (the edge study: 3.22 GHz locks, 3.23 does
not), lies 6–16 MHz below the sweep's 3.236; the bisection's 3.2125 is the locked end of its
last bracket, up to 18.75 MHz below the edge by its own tolerance.

## The full form (`make`)

`IVDL_FORM=full tclsh labs/lab2-ilfd/grade.tcl labs/lab2-ilfd/reference`: the layout flow, then
44 runs on the pool, the sweeps first, one progress line per run (`ngspice N/44 ...`): 17
RC-extracted sweeps and 17 free-running runs, the schematic's sweep and free-running run at
tt, 8 MC runs.  Measured 2026-12-17: **15 min 57 s** on 6 cores (`taskset -c 2-7`,
`IVDL_JOBS=6`, beside a CI run on the other two), 5403 CPU-s; a sweep 231–277 s.  (Before
the sweep ended at 1.4 GHz and the schematic was run at tt only: 52 runs, 17 min 29 s on 8
idle cores, 7975 CPU-s; the same again in a slower hour, 25 min 36 s, 11330 CPU-s.)

## The check against the fine bench

`ilfd::compare` (run by `make`: `tools/ilfd_bench_study.tcl -compare` at tt and the four bounding
PVT points, 1.8/2.0/2.2 GHz) runs the sweep, then the fine bench at those frequencies and at
each swept edge ± 20 MHz (an edge more than 20 MHz from the fine bench's shows as a verdict that
differs), and the fast bench at the same frequencies; `ilfd::disagreements` lists every verdict
that differs and every phase spacing more than 0.1 % of the period apart.  CI runs the subset
it affords (`tests/test_lab2.tcl`: the lower edge at tt, ± 20 MHz, on the sweep the reference's
grade ran), and a test feeds the check made-up results that must be reported.

Result on the reference array of the time (2026-12-17, with the constant-gm bias that was the
reference until issue 49, `tools/ilfd_bench_study.tcl -compare -points "tt 1.8
27 ss 1.62 125 ff 1.98 -40 sf 1.62 125 fs 1.98 -40" -fins "1.8 2.0 2.2"`): **0 disagreements**
over 33 fine runs and 15 fast runs.

| point | swept band (GHz) | fine, 20 MHz outside / inside each edge | fine at 1.8 / 2.0 / 2.2 GHz | phase at 2.0 GHz, sweep / fine |
|---|---|---|---|---|
| tt/1.8 V/27 °C | 1.978–3.236 | 1.958 no, 1.998 lock; 3.216 lock, 3.256 no | no / lock / lock | 0.125 / 0.119 % |
| ss/1.62 V/125 °C | 2.442–3.027 | 2.422 no, 2.462 lock; 3.007 lock, 3.047 no | no / no / no | — |
| ff/1.98 V/−40 °C | 1.955–3.400 (sweep's top) | 1.935 no, 1.975 lock | no / lock / lock | 0.098 / 0.092 % |
| sf/1.62 V/125 °C | 2.278–3.295 | 2.258 no, 2.298 lock; 3.275 lock, 3.315 no | no / no / no | — |
| fs/1.98 V/−40 °C | 1.734–3.124 | 1.714 no, 1.754 lock; 3.104 lock, 3.144 no | lock / lock / lock | 0.066 / 0.069 % |

The fast bench (KLU) gave the fine bench's verdict at all 15 points and its phase spacing to
0.001 %.

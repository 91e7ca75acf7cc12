# Lab 3 — the phase-switching 32/33 prescaler

The ILFD gives eight phases P0..P7 (differential, N0..N7) at fin/8, 45° (one
input period Tin) apart; Pk lags P(k-1).  An 8:1 mux picks one, a divide-by-4
divides it, and once per output period — when MC = 1 — the mux steps to the
adjacent *lagging* phase, so that period is one Tin longer: 32 -> 33.

Hand in `prescaler.spice` with `.subckt prescaler VDD VSS P0..P7 N0..N7 MC RST OUT`
(start from `template/`).  Kit devices and `sky130_fd_sc_hd` cells by
reference only (`X` instances; the grader refuses an ideal resistor, capacitor,
source or any other element, a `.model` or `.include`, naming it, before it
simulates anything); the select of phase k must be the net `SEL<k>` (active high),
and the mux output as the divide-by-4 sees it the net `MX`.  If you restore
each phase before the mux (as the reference does), name the restored phase k
`PH<k>`: the bench then times each step's window at those nets, the mux's
real inputs (the delay of each `PH<k>` from its ideal phase is measured and
printed), otherwise at the ideal phases.

The phases come at CML levels (bench: common mode 1.45 V, 0.35 V swing,
1 kΩ source): restore them to CMOS in the block.

**The glitch.**  Pk and Pk+1 differ during one Tin after each edge of Pk.
A select change inside those windows makes a runt pulse and a miscount.
Either time the switch into the 3-Tin windows where both phases agree, or
(the reference) switch make-before-break: add Pk+1 on the step edge
(harmless until Pk falls, 4 Tin later), drop Pk after Pk+1 has fallen too
(harmless for 3 Tin).  Make-before-break joins two phases for a while: with
transmission gates on the ILFD's taps that ties two ring nodes together and
pulls the ring (Lab 4's chain miscounted that way).  The reference restores
every phase with its own converter first and ORs the restored phases in
logic, so the ILFD only ever sees one gate per tap.

    tclsh labs/lab3-prescaler/grade.tcl path/to/your/folder
    IVDL_FORM=full tclsh labs/lab3-prescaler/grade.tcl path/to/your/folder

| row | what | limit |
|---|---|---|
| `prescaler_ratio` | input cycles of every output period, per corner, fin 1.6/2.0/2.4 GHz, MC | all 32 (MC=0) / all 33 (MC=1); with MC toggled on OUT (2.0 GHz) each period 32 + MC |
| `prescaler_glitch` | narrowest pulse at the mux output MX (CMOS, as the divide-by-4 sees it), in Tin | ≥ 0.5 |
| `prescaler_current` | your block's supply current + the ILFD's 2 mA budget (`ilfd_current`) | ≤ 4 mA |
| `prescaler_timing_margin` | slack of every SEL edge before the window where old and new phases differ (at `PH<k>` if present, else at the ideal phases), in Tin | ≥ 0.25 |

**MC as the counters drive it.**  The counters are clocked by OUT, so MC
changes just after the OUT edge that starts a period.  At 2.0 GHz the bench
also drives MC from a kit flop toggled by OUT; as in Lab 4's contract, the
period starting at OUT edge k must count 32 + (MC 16 Tin before edge k).  An
enable register that samples MC on the wrong edge of the /4 output (the rising
one, where MC changes) takes the previous MC and misses 33 there, though it
passes with MC held static.

Short form: tt/1.8 V/27 °C, ss/1.62 V/125 °C, ff/1.98 V/−40 °C; one output
period skipped after reset, four judged.  Full form: five corners, two
skipped, eight judged (every step including the wrap 7 -> 0).
Periods are measured between OUT rising edges and counted in Tin of the
ideal input; a period that is not within 0.25 Tin of a whole count is shown
as a fraction and fails.

## Layout (reference)

    tclsh labs/lab3-prescaler/layout_flow.tcl                  # layout, DRC, LVS, RC extraction
    tclsh labs/lab3-prescaler/layout_flow.tcl -bench short     # + the bench on the extracted netlist at tt
    tclsh labs/lab3-prescaler/layout_flow.tcl -bench full      # + tt and the two extremes, full form

The layout is built from `reference/prescaler.spice` itself, in `layout/`:

| file | what |
|---|---|
| `floorplan.tcl` | the shared floorplan (um): riser and pin x positions on the sky130hd met2 grid, logic die and core, front-end origin and row height |
| `analog_frontend.tcl` | Magic Tcl, cell `prescaler_fe`: eight converter rows (9 kit gencells each, guard ring each, sizes read from the netlist) and a bias row, wired by the script: every terminal jogged in met2 to its own met3 lane, lanes to horizontal met2 tracks under the row; P/N tracks end at the left edge (phase pins); on the right met3 risers join NB and the supply buses of all rows and take PH0..PH7 down to the logic |
| `logic_netlist.tcl` | the 59 `sky130_fd_sc_hd` instances of the netlist as structural Verilog (`prescaler_logic`), connected by name |
| `logic_pnr.tcl` | OpenROAD: floorplan, taps, fixed pins (PH0..PH7 under the risers), placement, fill, global and detailed route (met1-met3).  No synthesis, resizing, buffering or clock tree: the routed block holds exactly the netlist's cells, plus taps and fill (no devices) |
| `assemble.tcl` | Magic Tcl, cell `prescaler`: the front end above the routed logic (read from DEF; kit cells by reference from `$PDK_ROOT`, never copied), PH risers dropped onto the logic pins, row rails to two met2 straps and on to row 0's supply buses, pins of `.subckt prescaler` |
| `rc_lump_supply.tcl` | the RC netlist with the supply resistor mesh merged into VDD/VSS for the bench (signal R and all C kept) |

Rows: `prescaler_drc_klayout` (kit's full KLayout deck, feol/beol/offgrid/floating_met: zero items),
`prescaler_drc_magic` (`drc(full)`: zero), `prescaler_lvs` (netgen against the reference netlist with
the kit's cell netlists: match with pins and sizes, no property errors, no own cell flattened or black-boxed).

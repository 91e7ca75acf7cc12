# lib/ — the `ivdl` Tcl package

One small package that every grader, bench driver and test uses
(`lappend auto_path lib; package require ivdl`).

| file | what it gives |
|---|---|
| `pdk.tcl` | repo and `build/` paths, `$PDK_ROOT` (default `/opt/pdk`), `kit_devices` (every device and cell name the kit defines), model library and its one-corner copies (`corner_lib`: ngspice reads every section's files of a `.lib` file, so one section loads in 0.36 s instead of 7.9 s), magicrc; corner sets `typical`, `three` (tt/1.8/27, ss/1.62/125, ff/1.98/-40), `pvt16`, `pvt_short`; `njobs` (`nproc`, or `IVDL_JOBS`); `form` (`IVDL_FORM=short|full`) |
| `spec.tcl` | reads `spec/spec.tcl` in a safe interpreter and checks every limit (`check_limit`: a malformed limit, unknown kind or domain is an error); `limit` (the revised limit when Lab 1 revised it), `resolution` (a row's optional `resolution {value V reason R}`: figures closer than V are the same figure for `ivdl::open::same_figure`, the open list and the datasheet check), `domain` (a row's `nonneg`/`signed` field, `nonneg` by default for min/max/range/band), `judge` (fails closed, never an error for a measured string: anything but a finite plain decimal number in the row's domain, a non-negative integer count/cycle list, an ordered band or the word `match` is FAIL; rules in the header of `spec/spec.tcl`; `tests/test_gates.tcl` checks every row at both sides of its limits and on impossible values) |
| `spice.tcl` | bench templates (`@KEY@` placeholders; an unfilled one is an error; `.lib` of the kit's library becomes the one-corner copy, in every deck the pool writes), a job pool running up to `njobs` ngspice processes with a per-job timeout (coreutils `timeout`), the kit's `spinit` as `.spiceinit` with `num_threads=1`, log scan for errors (the exit code is not a verdict), `RESULT key value` parsing; a key a job `expect`s and does not print is an error; `subckt_pins` (a `.subckt` line's pins in order, through `.include`s) |
| `rows.tcl` | `PASS\|FAIL  row-id  measured  limit  (brief: figure)  conditions`; `unmeasured` rows always FAIL; `finish` prints the summary, saves rows for the spec table, returns the exit code; `table` prints the whole spec table |
| `eda.tcl` | Magic batch (`magic_flow`: layout script, then `magic_checks.tcl`: GDS, `drc(full)` count, LVS and RC extraction), KLayout `sky130A_mr.drc` with feol/beol/offgrid/floating_met on (`klayout_cmd`; `klayout_drc` counts the report's `<item>`s, `lyrdb_categories` per category), netgen LVS verdict that also fails on property errors, pin mismatch, a `.subckt` pin order other than the layout's (`pin_order`: netgen pairs a top cell's pins by name), silent flattening or black-boxing of own cells; `netgen_tolerance` (a device's W/L tolerance as the kit's setup states it) |
| `grade.tcl` | grader arguments, a private copy of the submission (never written), required files, sizes files read safely, `.subckt` pin-order and TODO checks; `check_devices`: a block netlist holds kit devices only (X instances of the kit's devices and `sky130_fd_sc_hd` cells, read from the kit by `ivdl::kit_devices`, or of its own subcircuits; an ideal element, a `.model`/`.include`, an element outside the subcircuit is refused by name; `extracted`: an extraction's plain R and C pass); `subset`/`subset_option`: an option taking some of a fixed set of values (Lab 3's `-mc`, `-fins`; numbers by value, one-line error, exit 2) |
| `magic_checks.tcl` | the Magic script `magic_flow` runs on a drawn cell (`IVDL_NO_RC=1`: no RC extraction; a cell that does not load fails closed); its RC step flattens the cell (top labels only), runs `extresist`, counts each C once (`rcx.tcl`) and writes the C-only netlist of the same extraction beside the R+C one |
| `magic_conly.tcl` | `ivdl_flat_conly`: the C-only netlist per-net C figures are read from (`CELL_c.spice`, and the whole divider's phase C), of the cell flattened first: Magic's hierarchical extraction lost 17 % of a net's C where a parent wire lies over a subcell's shape of the same net |
| `rcx.tcl` | the extracted netlist's check: `count_once` (rewrites Magic's `.res.ext`: each net's C to substrate spread over its R network's sub-nodes, instead of its coupling C added again to VSS), `compare` / `rows` (rows `rcx_net_c`: each net's total C, R+C, and the figures' C-only netlist when a flow passes one, against the flat extraction's C-only netlist, within 3 %; `rcx_terminals`: every device terminal on a net with wiring R behind a resistor), `verify` (an error for a flow that is about to simulate a failing netlist) |
| `plant.tcl` | planted layout faults for CI: a registry of layouts and faults, `check` (plant, Magic drc(full), KLayout, LVS), `judge` (caught by the right check for the right reason); the KLayout deck's rule groups, one shape each that only that group reports (`rule_groups`, `check_groups`, `groups_expected`, `judge_groups`); see `tests/README.md` |
| `plant_klayout.py` | KLayout Python: plants rectangles beside a GDS's top cell; reads a `.lyrdb`'s items per category with KLayout's own report reader |
| `plant_magic.tcl` | generic Magic planter: spacing cut, short, open, found from port labels |
| `plant_gds_checks.tcl` | the Magic checks on a GDS layout (kit cells written back as read) |

## Loop points inside one ngspice process

Loading the sky130 models costs seconds per process.  `tools/loop_speedup.tcl`
runs the same 8 operating points both ways, serially, and checks that the answers agree.
Measured on this machine (8 cores, run serially):

    8 points: one process with a loop 2.9 s, one process per point 27.5 s, ratio 9.4x

So benches loop corners or Monte Carlo runs inside one deck (`alter`, `foreach`,
`mc_source`) where the bench allows, and the pool runs separate decks side by side.

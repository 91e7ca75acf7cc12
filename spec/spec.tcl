# The one table of limits for ivdividerlabs.
#
# Every line of the brief's specification and every accept criterion of the
# five labs is one row.  Benches and graders read limits only from here
# (through ivdl::spec); no other file holds a limit.
#
# Fields of a row:
#   id        row id printed by the graders
#   lab       lab that measures it (lab1 .. lab5)
#   quantity  what is measured
#   kind      min     measured >= limit
#             max     measured <= limit
#             range   limit {lo hi}: lo <= measured <= hi
#             set     measured is one of the listed values (every value measured must be in it)
#             list    measured list equals the limit list element by element (one value per setting, in order)
#             band    measured band {lo hi} must cover the limit band {lo hi}
#             zero    violation count must be 0
#             match   verdict word must equal "match"
#   limit     the limit (scalar, list or band)
#   unit      unit of limit and measured value
#   cond      conditions (corner, VDD, T)
#   brief     the brief's figure, verbatim; printed beside the limit forever
#   revised   empty, or {limit L reason R}: written once, at Lab 1, from the
#             hand analysis (labs/lab1-delaycell/hand-analysis.md).  When set,
#             L replaces limit and the brief's figure still prints beside it.
#   derived   for rows the brief does not state: where the limit comes from
#   resolution (optional; min, max and range rows) {value V reason R}: the
#             smallest difference the measurement resolves, in the row's unit,
#             and why.  Two figures of the row closer than V are the same
#             figure where the open list and the hand-over datasheet compare a
#             figure measured again (ivdl::open::same_figure: within 2 % or V)
#   domain    (optional; min, max, range and band rows only) where the measured
#             value can lie at all:
#               nonneg  (the default) >= 0: a current, area, delay, gain,
#                       frequency, pulse width, % or offset magnitude
#               signed  may be negative: a margin or a slack
#
# What a measured value must be (lib/spec.tcl ivdl::spec::judge; anything
# else is FAIL, never an error, whatever the limit):
#   min, max, range   one plain decimal number in the row's unit ("1.5",
#                     "-0.25", "4.17e-10"): finite (no NaN, Inf, -Inf, nor a
#                     figure that overflows to Inf), non-empty, no unit suffix
#                     or space ("1.5mA", "2 GHz", "1.5m" FAIL), no hex or
#                     leading zero ("0x10", "017"), and in the row's domain
#                     (any negative value FAILs a nonneg row)
#   band              two such numbers {lo hi} with lo <= hi (a reversed or
#                     half-infinite band FAILs; {0 0}, nothing locked, is a
#                     band that covers nothing)
#   zero              a non-negative decimal integer (a count): 0 PASSes;
#                     -1, 0.5, 0.0 and "" FAIL
#   set, list         a non-empty list of non-negative decimal integers
#                     (cycles); set: every element one of the limit's; list:
#                     as many elements as the limit, each equal to its own
#   match             exactly the word "match"
# A limit that is not well formed for its kind and domain, an unknown kind or
# domain is a bug of this table: loading it is an error.

set ::ivdl_spec_rows {
    {id ilfd_lock_range lab lab2 quantity "ILFD input lock range" kind band
     limit {1.6 2.4} unit GHz cond "tt, 1.8 V, 27 C, RC-extracted"
     brief "ILFD lock range: at least 1.6-2.4 GHz input." revised {}}
    {id ilfd_common_band lab lab2 quantity "ILFD locked band common to all PVT extremes" kind band
     limit {1.8 2.2} unit GHz cond "ss/ff/sf/fs x 1.62/1.98 V x -40/125 C, RC-extracted"
     brief "ILFD must keep a common locked band of at least 1.8-2.2 GHz at ss/ff/sf/fs, 1.62-1.98 V and -40/125 \u00b0C." revised {}}
    {id ilfd_phase_error lab lab2 quantity "ILFD phase spacing error (8 phases vs 45 deg steps)" kind max
     limit 2 unit "% of Tout" cond "tt and extremes, plus mismatch MC"
     brief "Phase spacing error of ILFD outputs: at most 2 % of the output period." revised {}}
    {id ilfd_current lab lab2 quantity "ILFD supply current" kind max
     limit 2 unit mA cond "every PVT point"
     brief "ILFD current: at most 2 mA." revised {}}
    {id prescaler_current lab lab3 quantity "Prescaler total supply current (ILFD + mux + /4 + enable)" kind max
     limit 4 unit mA cond "tt and extremes"
     brief "Prescaler total current: at most 4 mA." revised {}}
    {id ilfd_area lab lab2 quantity "ILFD layout area (bounding box)" kind max
     limit 0.02 unit mm2 cond "layout"
     brief "ILFD area: at most 0.02 mm\u00b2." revised {}}
    {id prescaler_ratio lab lab3 quantity "Prescaler ratio (input cycles per output period)" kind set
     limit {32 33} unit cycles cond "MC=0 -> 32, MC=1 -> 33, every period"
     brief "Prescaler ratio: exactly 32 or 33." revised {}}
    {id chain_ratio lab lab4 quantity "Programmable divider ratio N = 32P + S" kind set
     limit {512 513 514 515 516 517 518 519} unit cycles cond "P=16, S=0..7"
     brief "Chain ratios: 512-519." revised {}}

    {id cell_dc_gain lab lab1 quantity "Delay cell DC gain, loaded by the next cell: A(0) at the balanced point if monostable; if bistable, 2 L / trip width, L the level a latched cell drives" kind min
     limit 2.0 unit V/V cond "tt/ss/ff with their VDD and T; tt RC-extracted"
     brief "Use case 1: DC gain and delay at three corners are measured." revised {}
     derived "Lab 1 hand analysis sec. 1: 4-stage ring, 45 deg per cell: monostable A(0) >= 1/cos45 = 1.41, x sqrt(2) margin for start-up and ss/125 C; bistable 2 L / trip width >= 1 (a latched cell's level passes the next cell's trips), x2 margin"}
    {id cell_delay lab lab1 quantity "Delay cell stage delay: T/8 of the ring four cells make as the array connects them, running free (RF at DC), loaded as in the divider" kind range
     limit {417 625} unit ps cond "tt/ss/ff with their VDD and T; tt RC-extracted"
     brief "Use case 1: DC gain and delay at three corners are measured." revised {}
     derived "Lab 1 hand analysis sec. 2: 4 stages and one inversion make half a period, T = 8 tpd; f0 = fin/8 over 1.6-2.4 GHz -> tpd 417-625 ps"}
    {id cell_offset lab lab1 quantity "Delay cell input-referred offset, mismatch MC (30 runs, fixed seed), max |offset|" kind max
     limit 22 unit mV cond "tt_mm, 1.8 V, 27 C"
     brief "Use case 1: A mismatch-only Monte Carlo (30 runs, fixed seed) reports offset." revised {}
     derived "Lab 1 hand analysis sec. 6: a crossing moves by Vos/(2 pi A) of the period; half of the 2 % phase row to mismatch at A = 0.35 V -> 22 mV"}
    {id rcx_net_c lab lab2 quantity "Extracted R+C netlist, and the flat C-only extraction per-net C figures are read from, vs the C-only netlist of the R+C netlist's flat extraction: largest difference of a net's total capacitance" kind max
     limit 3 unit % cond "every extracted block: leaf, ILFD array, prescaler, counters, whole divider"
     brief "each layout ... meets its figures after parasitic extraction" revised {}
     derived "each capacitance counted once (issue 14): Magic's R+C netlist had counted each net's coupling C a second time, to VSS; 3 % covers the rounding of small capacitors; the figures' C-only netlist is held to the same 3 % (issue 38: extracted on the hierarchy it had lost 17 % of the ILFD's o4n)"
     resolution {value 0.01 reason "Magic prints each C card to 5-6 significant digits, so a net's total is known only to half a last digit summed over its cards: 0.0025 % (R+C netlist) and 0.0035 % (C-only) on the ILFD's VDD, 154 fF; two extractions of the same ILFD layout gave 0.00063 and 0.00071 % (their cards in another order)"}}
    {id rcx_terminals lab lab2 quantity "Device terminals on a net with wiring R that sit on the net's own node instead of behind a resistor" kind zero
     limit 0 unit terminals cond "every extracted block; a netlist with no resistor FAILs"
     brief "each layout ... meets its figures after parasitic extraction" revised {}
     derived "the R network must lie between the devices and their wiring (issue 14): extracted on a hierarchy, every R was a dead-end stub"}
    {id leaf_drc_magic lab lab1 quantity "Leaf cell Magic drc(full) errors" kind zero
     limit 0 unit errors cond "layout"
     brief "Use case 1: DRC is clean and LVS matches with device sizes." revised {}}
    {id leaf_drc_klayout lab lab1 quantity "Leaf cell KLayout sky130A_mr.drc (feol/beol/offgrid/floating_met) items" kind zero
     limit 0 unit errors cond "layout"
     brief "Use case 1: DRC is clean and LVS matches with device sizes." revised {}}
    {id leaf_lvs lab lab1 quantity "Leaf cell netgen LVS with pins and device sizes" kind match
     limit match unit verdict cond "layout vs schematic"
     brief "Use case 1: DRC is clean and LVS matches with device sizes." revised {}}

    {id ilfd_layout_check lab lab2 quantity "Dummies at ring ends and closed VSS guard ring present" kind match
     limit match unit verdict cond "layout"
     brief "Use case 2: A layout check confirms the dummies and the guard ring are present." revised {}}
    {id ilfd_drc_magic lab lab2 quantity "ILFD array Magic drc(full) errors" kind zero
     limit 0 unit errors cond "layout"
     brief "each layout has zero errors on the kit's full DRC deck" revised {}}
    {id ilfd_drc_klayout lab lab2 quantity "ILFD array KLayout full deck items" kind zero
     limit 0 unit errors cond "layout"
     brief "each layout has zero errors on the kit's full DRC deck" revised {}}
    {id ilfd_lvs lab lab2 quantity "ILFD array netgen LVS" kind match
     limit match unit verdict cond "layout vs schematic"
     brief "matches its schematic in LVS with pins and device sizes" revised {}}
    {id prescaler_glitch lab lab3 quantity "Narrowest pulse at the mux output, in input periods" kind min
     limit 0.5 unit "Tin" cond "every pulse, across phase switches"
     brief "Use case 3: No glitch narrower than half an input period appears at the mux output." revised {}}
    {id prescaler_timing_margin lab lab3 quantity "Prescaler phase-step timing margin: slack of the select edges before the windows where the old and new phases differ" kind min
     limit 0.25 unit Tin cond "every phase step in the window, MC=1"
     brief "Use case 3: The enable is clocked from the divide-by-4 output and steps the mux to the adjacent phase, one input period later." revised {} domain signed
     derived "a select edge inside the window where the two phases differ is a glitch and a miscount; keep 0.25 Tin of slack for the ILFD phase spacing error (2 % of Tout = 0.16 Tin) and mux/extraction skew"}
    {id prescaler_drc_klayout lab lab3 quantity "Prescaler layout KLayout full deck items" kind zero
     limit 0 unit errors cond "layout (analog front end + routed slow logic)"
     brief "each layout has zero errors on the kit's full DRC deck" revised {}}
    {id prescaler_drc_magic lab lab3 quantity "Prescaler layout Magic drc(full) items" kind zero
     limit 0 unit errors cond "layout (analog front end + routed slow logic)"
     brief "each layout has zero errors on the kit's full DRC deck" revised {}}
    {id prescaler_lvs lab lab3 quantity "Prescaler netgen LVS against the reference netlist" kind match
     limit match unit verdict cond "layout vs reference/prescaler.spice"
     brief "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)" revised {}}
    {id chain_519_sequence lab lab4 quantity "Extracted chain at N=519: prescaler cycles per output period" kind match
     limit match unit "7x33 + 9x32" cond "two output periods, fin 2.0 GHz"
     brief "Use case 4: The full extracted chain at N = 519 shows 7 cycles of 33 and 9 of 32 over two output periods." revised {}}
    {id counters_ratio_rtl lab lab4 quantity "Counters RTL + behavioural 32/33 prescaler: input cycles per output period, S = 0..7 in order" kind list
     limit {512 513 514 515 516 517 518 519} unit cycles cond "P=16, every output period, MC sampled at the fck edge and 16 fin cycles before"
     brief "Chain ratios: 512-519." revised {}
     derived "N = 32P + S per setting (brief, use case 4); a list so that a ratio off by one at one S cannot hide in the set"}
    {id counters_ratio_gate lab lab4 quantity "Counters gate netlist (yosys, kit cells, unit delay) + behavioural prescaler: cycles per output period, S = 0..7" kind list
     limit {512 513 514 515 516 517 518 519} unit cycles cond "P=16, every output period, both MC sample points"
     brief "Chain ratios: 512-519." revised {}
     derived "N = 32P + S per setting (brief, use case 4)"}
    {id counters_sequence lab lab4 quantity "Prescaler modulus per fck period within each output period: S x 33 then (16-S) x 32" kind match
     limit match unit verdict cond "RTL and gate level, S = 0..7"
     brief "Use case 4: A swallow counter (S = 0-7) and a program counter (P = 16) give N = 32P + S." revised {}}
    {id counters_spice lab lab4 quantity "Counters at transistor level (kit cell netlists), clk 62.5 MHz: out period 16 clocks, MC high for the first S periods" kind match
     limit match unit verdict cond "S = 0 and 7; tt/1.8/27, ss/1.62/125, ff/1.98/-40"
     brief "CI must run this check on every landing: ngspice runs the short form of every test bench" revised {}}
    {id counters_spice_rcx lab lab4 quantity "Counters RC-extracted from the routed layout (signal nets R+C, supplies C), clk 62.5 MHz: out period 16 clocks, MC high for the first S periods" kind match
     limit match unit verdict cond "short form tt S = 7; full form S = 0 and 7 at tt/1.8/27, ss/1.62/125, ff/1.98/-40"
     brief "each layout ... meets its figures after parasitic extraction" revised {}}
    {id counters_mc_slack lab lab4 quantity "MC settles before the prescaler samples it: falling edge of the prescaler output minus the MC edge, in the chain transient" kind min
     limit 2.0 unit ns cond "every MC edge in the window; tt, and ss/1.62/125 (slow corner) in the full form"
     brief "Use case 3: The enable is clocked from the divide-by-4 output and steps the mux to the adjacent phase, one input period later." revised {} domain signed
     derived "setup time of the prescaler's MC flip-flop (sky130_fd_sc_hd__dfrtp_1): at most 1.99 ns in the kit's ss_100C_1v60 liberty (slowest slews)"}
    {id counters_drc_klayout lab lab4 quantity "Counters P&R GDS (OpenROAD flow) KLayout sky130A_mr.drc items" kind zero
     limit 0 unit errors cond "layout, density rules not applied (not a finished tile)"
     brief "each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)" revised {}}
    {id counters_lvs lab lab4 quantity "Counters P&R GDS (Magic extraction) vs power-aware netlist, netgen" kind match
     limit match unit verdict cond "layout vs openroad write_verilog -include_pwr_gnd"
     brief "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)" revised {}}
    {id divider_drc_magic lab lab5 quantity "Whole divider layout (ILFD + prescaler + counters + top wiring) Magic drc(full) items" kind zero
     limit 0 unit errors cond "layout"
     brief "The central block is laid out whole; each layout has zero errors on the kit's full DRC deck" revised {}}
    {id divider_drc_klayout lab lab5 quantity "Whole divider layout KLayout sky130A_mr.drc (feol/beol/offgrid/floating_met) items" kind zero
     limit 0 unit errors cond "layout, density rules not applied (not a finished tile)"
     brief "The central block is laid out whole; each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile)" revised {}}
    {id divider_lvs lab lab5 quantity "Whole divider layout vs its hierarchical schematic, netgen" kind match
     limit match unit verdict cond "layout vs labs/lab4-divider/reference/divider.spice"
     brief "matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells)" revised {}}
    {id handover_sequence lab lab5 quantity "Verilog model vs ngspice count sequence, N=512 and 519" kind match
     limit match unit verdict cond "two output periods"
     brief "Use case 5: Accept when the Verilog model gives the same count sequence as ngspice for N = 512 and N = 519." revised {}}
    {id handover_symbol lab lab5 quantity "xschem symbol pins = .subckt pins (order, also as xschem netlists it) = layout ports" kind match
     limit match unit verdict cond "divider, ILFD, prescaler"
     brief "Use case 5: The hand-over set is a symbol, LEF, behavioural Verilog of the prescaler and a datasheet table." revised {}
     derived "a symbol whose pins differ from the layout makes the PLL team's LVS fail"}
    {id handover_lef lab lab5 quantity "LEF (Magic lef write) read back: pins and size equal to the layout" kind match
     limit match unit verdict cond "every signed-off layout"
     brief "Use case 5: The hand-over set is a symbol, LEF, behavioural Verilog of the prescaler and a datasheet table." revised {}
     derived "size within one 0.005 um grid step; every layout port a LEF pin and no other"}
    {id handover_datasheet lab lab5 quantity "Datasheet handed over: every spec row listed, each figure the one the graders saved now (same condition and verdict, within 2 %)" kind match
     limit match unit verdict cond "build/results/*.rows"
     brief "Use case 5: The hand-over set is a symbol, LEF, behavioural Verilog of the prescaler and a datasheet table." revised {}}
}

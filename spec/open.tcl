# The one list of figures not yet met.
#
# One entry per spec row and condition that FAILs today.  Nothing else in the
# tree pins a failing row: `make test` holds every reference run against this
# list (a FAIL not listed fails CI, a listed row that PASSes fails CI, a listed
# figure measured again must be the figure here, within 2 %), `make` holds its
# saved rows against it, and `make release` refuses while it holds a row.
# The list only shrinks by fixing the design (or by a bench that now fits CI).
#
# Fields of an entry:
#   id        spec row (spec/spec.tcl; its limit is printed from there)
#   cond      the row's conditions exactly as the grader prints them
#   measured  the figure the row measured ("not measured ..." / "not run ..."
#             for a row a form does not measure)
#   reason    why it is not met, one line
#   source    test    a test in `make test` measures it (CI confirms the entry
#                     in every run and fails when no test did)
#             make    `make` (the full form) measures it; its saved rows
#                     under build/results/ confirm it
#             tool    only the evidence command measures it
#             notrun  the bench does not fit CI yet: CI does not measure the row
#   evidence  the bench and the command that measured it

set ::ivdl_open_rows {
    {id cell_delay cond "tt_1.8V_27C" measured 657.7 source test
     reason "the ring of four runs free at 190.1 MHz, slower than fin/8 at 1.6 GHz, yet the array built from this leaf locks over 1.420-2.724 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt): the injection pulls this latch ring well above 8 x its free-running frequency, so the window's premise (a lock band centred on 8 f0) does not hold for it"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl: tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference"}
    {id cell_delay cond "tt_1.8V_27C RC-extracted" measured 657.7 source test
     reason "the ring of four runs free at 190.1 MHz, slower than fin/8 at 1.6 GHz, yet the array built from this leaf locks over 1.420-2.724 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt): the injection pulls this latch ring well above 8 x its free-running frequency, so the window's premise (a lock band centred on 8 f0) does not hold for it"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl: tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference"}
    {id cell_delay cond "ss_1.62V_125C" measured 714.7 source test
     reason "the ring of four runs free at 174.9 MHz, slower than fin/8 at 1.6 GHz, yet the array built from this leaf locks over 1.407-2.268 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt): the injection pulls this latch ring well above 8 x its free-running frequency, so the window's premise (a lock band centred on 8 f0) does not hold for it"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl: tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference"}
    {id cell_delay cond "ss_1.62V_125C RC-extracted" measured 707.9 source make
     reason "the ring of four runs free at 176.6 MHz, slower than fin/8 at 1.6 GHz, yet the array built from this leaf locks over 1.407-2.268 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt): the injection pulls this latch ring well above 8 x its free-running frequency, so the window's premise (a lock band centred on 8 f0) does not hold for it"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl, five corners: IVDL_FORM=full tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference (make)"}
    {id cell_delay cond "fs_1.98V_-40C" measured 301.1 source make
     reason "at fs/1.98 V/-40 C the cell is monostable (the gain row's note): the ring of four runs free at 415.1 MHz with a 0.79 V p-p swing (2.9 V at tt), yet the array built from this leaf locks over 1.410-2.743 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt)"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl, five corners: IVDL_FORM=full tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference (make)"}
    {id cell_delay cond "fs_1.98V_-40C RC-extracted" measured 292.4 source make
     reason "at fs/1.98 V/-40 C the cell is monostable (the gain row's note): the ring of four runs free at 427.6 MHz with a 0.73 V p-p swing (2.9 V at tt), yet the array built from this leaf locks over 1.410-2.743 GHz (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt)"
     evidence "labs/lab1-delaycell/benches/delay_ring.tcl, five corners: IVDL_FORM=full tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference (make)"}
    {id cell_offset cond "tt_mm 1.8V 27C seed 1" measured 39.24 source test
     reason "small input pairs (L = 0.15, W = 2 um) and the latch (30 runs, fixed seed)"
     evidence "labs/lab1-delaycell/benches/delaycell_offset_mc.spice: tclsh labs/lab1-delaycell/grade.tcl labs/lab1-delaycell/reference"}
    {id ilfd_lock_range cond "tt_1.8V_27C, RC-extracted, + 10.5 fF per tap (the whole divider's top wiring, flat C-only extraction, grounded proxy), checked at 1.6-3.2 GHz in 0.2 GHz steps" measured {1.6 2.2} source tool
     reason "the phase bus of the assembled divider (divider_flow.tcl: at most 10.5 fF effective per tap more than the array and the prescaler alone, p0 and p7) slows the array: locked at 1.6-2.2 GHz, not at 2.4 GHz (without that load the tt band is 1.420-2.724 GHz)"
     evidence "labs/lab2-ilfd/benches/ilfd_lock.spice: IVDL_JOBS=4 tclsh tools/ilfd_sizing_study.tcl ref_tapc -tapc 10.5 -fins '1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0 3.2'"}
    {id ilfd_common_band cond "2 PVT points, RC-extracted, swept" measured {1.871 2.268} source test
     reason "the fast-NMOS, high-VDD, cold point runs fastest: ff/1.98 V/-40 C locks from 1.871 GHz while ss/1.62 V/125 C locks up to 2.268 GHz; the replica-servoed bias holds the loads, not that spread (labs/lab2-ilfd/layout/NOTES-recentre.md: three attempts, this the best)"
     evidence "labs/lab2-ilfd/benches/ilfd_lock.spice, swept down 3.4-1.4 GHz at 2 GHz/us: tclsh labs/lab2-ilfd/grade.tcl labs/lab2-ilfd/reference (tests/test_lab2.tcl)"}
    {id ilfd_common_band cond "16 PVT points, RC-extracted, swept" measured {1.871 2.268} source make
     reason "the 16 bands overlap only at 1.871-2.268 GHz: the highest low edge is ff/1.98 V/-40 C's, the lowest high edge ss/1.62 V/125 C's (labs/lab2-ilfd/layout/recentre/servo-vsd026-slow.txt, the same bench at all 16 points); no attempt fitted that spread (labs/lab2-ilfd/layout/NOTES-recentre.md)"
     evidence "labs/lab2-ilfd/benches/ilfd_lock.spice, swept down 3.4-1.4 GHz at 2 GHz/us at all 16 points: IVDL_FORM=full tclsh labs/lab2-ilfd/grade.tcl labs/lab2-ilfd/reference (make)"}
    {id prescaler_timing_margin cond "extracted RC ss_1.62V_125C MC=1" measured -0.082 source make
     reason "the RC-extracted mux select path is slow at ss/1.62 V/125 C: at 2.4 GHz the select edge falls inside the window where the phases differ"
     evidence "labs/lab3-prescaler/benches/prescaler_ratio.spice on the extracted layout: IVDL_FORM=full tclsh labs/lab3-prescaler/layout_flow.tcl -bench full (make)"}
    {id prescaler_ratio cond "extracted RC ss_1.62V_125C fin 2.4 GHz MC=1, 2 skipped" measured {32.75 33 33 33 33 33 33 33} source make
     reason "the same late select edge at ss/1.62 V/125 C, 2.4 GHz: the first judged period counts 32.75"
     evidence "labs/lab3-prescaler/benches/prescaler_ratio.spice on the extracted layout: IVDL_FORM=full tclsh labs/lab3-prescaler/layout_flow.tcl -bench full (make)"}
    {id handover_sequence cond "N=512 ff_1.98V_-40C, 2 output periods after reset" measured "not measured" source make
     reason "the transistor-level prescaler + counters transient at ff/1.98 V/-40 C did not finish in 1500 s on one core (machine loaded 8 of 8), where the guard then stopped it: not measured, not a design verdict (issue 17)"
     evidence "labs/lab5-handover/benches/divider_seq.spice, three corners: IVDL_FORM=full tclsh labs/lab5-handover/grade.tcl labs/lab5-handover/reference (make)"}
    {id handover_sequence cond "N=519 ff_1.98V_-40C, 2 output periods after reset" measured "not measured" source make
     reason "the transistor-level prescaler + counters transient at ff/1.98 V/-40 C did not finish in 1500 s on one core (machine loaded 8 of 8), where the guard then stopped it: not measured, not a design verdict (issue 17)"
     evidence "labs/lab5-handover/benches/divider_seq.spice, three corners: IVDL_FORM=full tclsh labs/lab5-handover/grade.tcl labs/lab5-handover/reference (make)"}
}

# delay_ring.tcl -- the bench of Lab 1's delay row (sourced by grade.tcl, the figure checks and
# tools/phase_wiring.tcl): the stage delay of the ring the cells make in the ILFD array.
# Four of the cell in the reference array's netlist (labs/lab2-ilfd/reference/ilfd.spice: two
# coupled 4-stage rings with one inversion, every cell latched on its own outputs; its dummies
# draw no current), on the array's bias cell, the RF pins at their DC level (no injection),
# run by the Lab 2 deck (ilfd_lock.spice through ilfd_bench.tcl): every phase loaded by the
# prescaler's input (phaseload.spice) and by the wiring the leaf does not carry itself,
# ilfd::sch_c on a schematic leaf, ilfd::track_c on an RC-extracted one (phase_wiring.tcl).
# The figure is T/8, T the ring's free-running period (ilfd::judge_free): the row's derivation
# (4 stages and one inversion make half a period) read on the ring itself.
#   delayring::job NAME CORNER VDD TEMP LEAF KIND   KIND sch|rc: an ilfd::job (run it on the
#                                                  pool, judge it with ilfd::judged)
#   delayring::figure R                            {tpd_ps NOTE}, or an error saying why not
namespace eval delayring {
    variable here [file dirname [file normalize [info script]]]
    variable array [file normalize [file join $here .. .. lab2-ilfd reference]]
    # run length: the period is read over the second half, 30-60 ns, at least 3 periods there
    # (a ring under 100 MHz is read as not running: its T/8 would be over twice the row's
    # limit).  How far the reference's ring still is there from its settled period:
    # tools/phase_wiring.tcl measures it (phase_wiring.tcl's `settling` line)
    variable tstop_ns 60
}
source [file join $delayring::here .. .. lab2-ilfd benches ilfd_bench.tcl]

# (CW, TSTOP: other wiring C and run length, for tools/phase_wiring.tcl's calibration)
proc delayring::job {name corner vdd temp leaf kind {cw ""} {tstop ""}} {
    variable array; variable tstop_ns
    if {$cw eq ""} { set cw [expr {$kind eq "rc" ? $ilfd::track_c : $ilfd::sch_c}] }
    if {$tstop eq ""} { set tstop $tstop_ns }
    set dut [dict create files [list $leaf [file join $array ilfd_bias.spice] [file join $array ilfd.spice]] cw $cw]
    return [ilfd::job $name $corner $vdd $temp 2e9 0 $dut tstop $tstop]
}

# The row's figure from the judged run R: the stage delay T/8 (ps) and a note.
proc delayring::figure {r} {
    set f [dict get $r fout_mhz]
    if {$f <= 0} {
        error [format "the ring of four cells does not run, or runs slower than 3 periods in the second half of %d ns: %.3f V amplitude, %d rising crossings there" \
                   $delayring::tstop_ns [dict get $r amp_v] [dict get $r nrise]]
    }
    return [list [expr {1e6 / (8.0 * $f)}] [format "ring of four, free-running %.1f MHz, %.2f V p-p" $f [expr {2 * [dict get $r amp_v]}]]]
}

# Lab 5: the whole-divider layout (labs/lab5-handover/divider_flow.tcl): the
# reference signs off (Magic drc(full) and the KLayout full deck 0, hierarchical
# LVS match against labs/lab4-divider/reference/divider.spice with the own cells
# compared as cells, its flat RC extraction checked against the C-only netlist of
# the same extraction: rcx_net_c, rcx_terminals), and a planted fault -- one phase wire of the top-level bus
# opened -- is caught by LVS and only there.
# The good layout is the hand-over's own run (lab5::signoff_layout, keyed by its
# sources): after tests/test_lab5.tcl in the same runner it is reused, not redrawn.
set lab5d_dir [file normalize [file join $here .. labs lab5-handover]]
source [file join $lab5d_dir handover.tcl]
set lab5d_flow [file join $lab5d_dir divider_flow.tcl]
set lab5d_planter [file normalize [file join $here cases lab5 plant_divider.tcl]]
set lab5d_work [ivdl::build cases lab5divider]
test "lab5 divider layout: the reference signs off (Magic and KLayout DRC 0, LVS match with the own cells as cells, R+C netlist vs C-only), pins as divider.sym" {
    set r [lab5::signoff_layout divider]
    set log [dict get $r log]
    if {![dict get $r ok]} { error "divider not signed off: [dict get $r why] (log $log)" }
    set fh [open $log r]; set out [read $fh]; close $fh
    set v [row_verdicts $out]
    foreach row {divider_drc_magic divider_drc_klayout divider_lvs rcx_net_c rcx_terminals} {
        if {[verdict $v $row] ne "PASS"} { error "row $row: [verdict $v $row]\n$out" }
    }
    # every own cell compared as a cell (none flattened), the top with its 4 instances
    if {![regexp -line {^PASS  divider_lvs .*top 4 devices.*cells compared: divider, ilfd, delaycell, ilfd_bias, prescaler, divider_counters} $out]} {
        error "LVS did not compare every own cell: [lindex [regexp -inline -line {^PASS  divider_lvs .*$} $out] 0]"
    }
    # the eight phase nets have the same drawn length
    set lens [lmap {- l} [regexp -all -inline -line {^INFO  PHASE_LEN p\d (\S+)} $out] {set l}]
    if {[llength $lens] != 8} { error "expected 8 PHASE_LEN lines, got [llength $lens]" }
    if {[tcl::mathfunc::max {*}$lens] - [tcl::mathfunc::min {*}$lens] > 0.01} { error "phase lengths differ: $lens" }
    # their wiring C (C-only extraction of the whole divider flattened: ILFD taps, bus,
    # prescaler tracks) evenly spread: effective C within 15 %, as the Lab 2 test allows in
    # the array, whose own taps spread 11 % (o4n, the crossover, carries the most); one
    # line drawn twice as long would add some 10 fF to one phase of ~42 fF
    if {![regexp -line {^INFO  phase effective C spread: max/min (\S+)} $out -> spread] || $spread > 1.15} {
        error "phase effective C spread [expr {[info exists spread] ? $spread : {not printed}}]"
    }
    # the phase C the top wiring adds beyond what the Lab 2 lock bench models is printed
    # (the ILFD's lock range under that load is on spec/open.tcl, not judged here)
    if {![regexp -line {^INFO  phase C the top wiring adds .*; max (\S+)$} $out -> addc] || ![string is double -strict $addc] || $addc < 0} {
        error "the phase C the top wiring adds was not printed"
    }
    # ... and it is the load the open list's proxy entry was measured with (issue 38: the
    # entry had kept a figure of the hierarchical extraction)
    set proxy [lsearch -all -inline -regexp [lmap e [ivdl::open::load] {
        expr {[dict get $e id] eq "ilfd_lock_range" ? [dict get $e cond] : ""}}] {fF per tap}]
    if {[llength $proxy] != 1 || ![regexp {\+ ([0-9.]+) fF per tap} [lindex $proxy 0] -> listed]} {
        error "no ilfd_lock_range entry with the top wiring's C on spec/open.tcl"
    }
    if {abs($listed - $addc) > $ivdl::open::tolerance * $addc} {
        error "spec/open.tcl's proxy entry is measured with + $listed fF per tap; the top wiring adds $addc fF"
    }
    puts "      the top wiring adds at most $addc fF per phase (effective); the open list's proxy: + $listed fF"
    # every row of the whole divider's sign-off PASSes or is on the open list
    open_check [printed_rows $out]
    reference_rows lab5_divider [printed_rows $out]
    present_rows lab5_divider [file join [file dirname $log] rows.rows]
    # the extracted netlist LVS matched has the symbol's pins in its order
    set sym [lmap p [lab5::sym_pins [file join $lab5d_dir reference divider.sym]] {lindex $p 0}]
    set lvsnet [lab5::lvs_netlist_of divider]
    if {$lvsnet eq "" || [ivdl::spice::subckt_pins $lvsnet divider] ne $sym} { error "LVS netlist pins [expr {$lvsnet eq "" ? "missing" : [ivdl::spice::subckt_pins $lvsnet divider]}] != symbol $sym" }
    # the R+C netlist is the whole divider's: every device, resistors on the phase nets
    if {![regexp -line {^INFO  RC netlist of the whole divider: (\d+) R, \d+ C .*, (\d+) devices} $out -> nr ndev] ||
        $ndev != [lindex [regexp -inline -line {^INFO  extracted divider: (\d+) devices} $out] 1]} {
        error "the RC netlist's device count differs from the LVS extraction's"
    }
    if {![regexp -line {^PASS  rcx_terminals .*of (\d+) terminals behind} $out -> nt] || $nt < $ndev} {
        error "rcx_terminals counted fewer terminals than devices"
    }
    foreach l [regexp -all -inline -line {^(?:INFO  divider layout|PASS  divider_lvs|INFO  PHASE_LEN p0|INFO  phase|PASS  rcx_\S+|INFO  RC netlist|TIME  magic|TIME  rcx_\S+) .*$} $out] { puts "      [string range $l 0 200]" }
    puts "      sign-off flow [dict get $r seconds] s (the run that made this layout, build/lab5/layouts/)"
    expr 1
}

# issue 36: LVS holds the schematic's pin order to the layout's (divider.sym's):
# S0 and S1 swapped on divider's .subckt line alone FAIL on the pin order only
source [file join $here cases lvs_edges.tcl]
test "lab5 divider layout: S0 and S1 swapped on divider's .subckt line alone: LVS of the reference layout FAILs on the pin order" {
    set r [lab5::signoff_layout divider]
    set src [file join [file dirname [dict get $r log]] work lvs divider_sch.spice]
    set lay [lab5::lvs_netlist_of divider]
    if {![dict get $r ok] || ![file exists $src] || $lay eq ""} { error "no signed-off divider layout with its LVS source" }
    set d [ivdl::build cases lab5_divider ports_swapped]
    file mkdir $d
    lvs_edges_swap_pins divider S0 S1 $src [file join $d divider_sch.spice]
    set v [ivdl::eda::lvs $lay divider [file join $d divider_sch.spice] divider [file join $d lvs] \
               {divider ilfd delaycell ilfd_bias prescaler divider_counters}]
    puts "      [dict get $v reasons]"
    expr {[dict get $v verdict] eq "mismatch" && [llength [dict get $v reasons]] == 1
          && [string match "pin order differs: layout (VDD VSS RFP RFN S0 S1 *), schematic (VDD VSS RFP RFN S1 S0 *)" [lindex [dict get $v reasons] 0]]}
}

test "lab5 divider layout: the p0 phase wire opened in the top cell: LVS FAILs, both DRC decks stay clean" {
    lassign [grade $lab5d_flow -rc 0 -fault $lab5d_planter -fault_kind phase_open -work [file join $lab5d_work phase_open]] code out
    set plog [file join $lab5d_work phase_open magic check magic.log]
    set fh [open $plog r]; set ml [read $fh]; close $fh
    if {![regexp -line {^PLANT: phase_open done} $ml]} { error "fault not planted (see $plog)" }
    expect_rows $out {divider_lvs} {divider_drc_magic divider_drc_klayout}
    proven_where_reference_passes lab5_divider $out divider_lvs
    # a connectivity mismatch, not a property error
    set l [lindex [regexp -inline -line {^FAIL  divider_lvs .*$} $out] 0]
    if {![regexp {^FAIL  divider_lvs\s+mismatch \(([^)]*)\)} $l -> reasons] || ![regexp {do not match} $reasons] || [regexp {property} $reasons]} {
        error "LVS failed for another reason: $l"
    }
    puts "      $l"
    expr {$code == 1}
}

test "lab5 divider layout: a met2 spacing cut on the p3 bus line: both DRC decks FAIL on met2 spacing, LVS still matches" {
    lassign [grade $lab5d_flow -rc 0 -fault $lab5d_planter -fault_kind spacing_cut -work [file join $lab5d_work spacing_cut]] code out
    set plog [file join $lab5d_work spacing_cut magic check magic.log]
    set fh [open $plog r]; set ml [read $fh]; close $fh
    if {![regexp -line {^PLANT: spacing_cut done} $ml]} { error "fault not planted (see $plog)" }
    expect_rows $out {divider_drc_magic divider_drc_klayout} {divider_lvs}
    proven_where_reference_passes lab5_divider $out {divider_drc_magic divider_drc_klayout}
    # for the right reason: the met2 spacing rule in both tools
    foreach {r pat} {divider_drc_magic {met2\.2} divider_drc_klayout {m2\.2}} {
        set l [lindex [regexp -inline -line "^FAIL  $r .*\$" $out] 0]
        if {![regexp $pat $l]} { error "$r failed for another reason: $l" }
        puts "      [string range $l 0 120]"
    }
    expr {$code == 1}
}

# plant_divider.tcl -- plant one known fault into the loaded, good whole-divider
# layout `divider` (Magic Tcl; sourced by lib/magic_checks.tcl after `load divider`
# when divider_flow.tcl runs with -fault <this file> -fault_kind KIND).  The target
# is found from the net label the layout script puts on each phase line.
#
#   IVDL_FAULT_KIND = phase_open   the p0 bus line (met2) cut 1 um long at its label,
#                                  between the prescaler's P0 stub and the ILFD tap:
#                                  P0 comes off phase 0 (N4 keeps it) -> LVS fails,
#                                  DRC stays clean
#   IVDL_FAULT_KIND = spacing_cut  a met2 tab on the p3 bus line (same net: LVS keeps its
#                                  match) reaching to 0.10 um of its right neighbour line
#                                  (met2 spacing 0.14 um) -> both DRC decks fail
set kind $::env(IVDL_FAULT_KIND)
units internal
snap internal
select clear
switch -- $kind {
    phase_open {
        goto p0
        lassign [box values] a b c d
        set x [expr {($a + $c) / 2}]; set y [expr {($b + $d) / 2}]
        # the line is 0.3 um wide; its neighbour lines stand 1.05 um off
        box values [expr {$x - 40}] [expr {$y - 100}] [expr {$x + 40}] [expr {$y + 100}]
        erase metal2
        puts "PLANT: phase_open done at [expr {$x / 200.0}] [expr {$y / 200.0}] um"
    }
    spacing_cut {
        goto p3
        lassign [box values] a b c d
        set x [expr {($a + $c) / 2}]; set y [expr {($b + $d) / 2}]
        # line edge at x + 30 (0.3 um wide); the neighbour's edge 1.05 um (210) further
        box values [expr {$x + 30}] [expr {$y - 100}] [expr {$x + 30 + 190}] [expr {$y + 100}]
        paint metal2
        puts "PLANT: spacing_cut done at [expr {$x / 200.0}] [expr {$y / 200.0}] um"
    }
    default { error "plant_divider: unknown fault kind $kind" }
}
select clear

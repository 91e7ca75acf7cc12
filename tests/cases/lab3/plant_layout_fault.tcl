# plant_layout_fault.tcl -- plant one known fault into the loaded, good
# `prescaler` layout (Magic Tcl; sourced by lib/magic_checks.tcl with
# IVDL_FAULT=<this file> IVDL_FAULT_KIND=<kind>).  Targets are found from the
# labels the assembly puts on the PH risers between the front end and the
# routed logic, and from the floorplan, so the planter follows the layout.
#   short    met3 bridge PH0 <-> PH1 across the gap            -> LVS mismatch
#   open     0.4 um of the PH3 riser cut out under its label   -> LVS mismatch
#   spacing  met2 block 0.07 um beside the VDD strap (met2.2 is 0.14 um)
#            -> Magic drc(full) and the KLayout deck must fail
set kind $::env(IVDL_FAULT_KIND)
units internal
snap internal
select clear
proc lab_xy {name} {
    goto $name
    lassign [box values] a b c d
    return [list [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
}
switch -- $kind {
    short {
        lassign [lab_xy PH0] xs y
        lassign [lab_xy PH1] xb y
        box values $xs [expr {$y-40}] $xb [expr {$y+40}]
        paint metal3
    }
    open {
        lassign [lab_xy PH3] x y
        box values [expr {$x-60}] [expr {$y-200}] [expr {$x+60}] [expr {$y-120}]
        erase metal3
    }
    spacing {
        lassign [lab_xy VDD] x y
        # strap half width 40 (0.2 um): block starts 14 (0.07 um) right of it
        box values [expr {$x+54}] [expr {$y}] [expr {$x+114}] [expr {$y+400}]
        paint metal2
    }
    default { error "unknown IVDL_FAULT_KIND $kind" }
}

# plant_fault.tcl -- plant one known fault into the loaded, good ILFD array `ilfd`
# (Magic Tcl; sourced by lib/magic_checks.tcl after `load ilfd` when
# IVDL_FAULT=<this file>, i.e. ivdl::ilfd::signoff -fault <this file> -kind KIND).
# The targets are found from the port labels and the instance boxes, so the
# planter follows the generator for any leaf size.
#
#   IVDL_FAULT_KIND = ring_tap_open  the met2 column that brings o2p to stage 3's INP is
#                                    cut above the cell row (brief: "one ring tap opened
#                                    in the layout")                       -> LVS fails
#                     short          met4 bridge between the o1p and o1n tracks -> LVS fails
#                     spacing        met1 patch 0.07 um above the VDD rail (met1.2: 0.14)
#                                                          -> Magic and KLayout DRC fail
#                     no_guard_ring  the array's own p-tap (the guard ring) erased
#                                                          -> layout check fails
#                     ring_gap       a 1 um slice cut out of the top side of the guard
#                                    ring (tap, li, met1)  -> layout check fails
#                     no_dummies     both dummy instances deleted -> layout check (and LVS) fail

set kind $::env(IVDL_FAULT_KIND)
units internal
snap internal
select clear

proc lab_xy {name} {
    goto $name
    lassign [box values] a b c d
    return [list [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
}
proc inst_box {name} {
    select clear
    select cell $name
    set b [box values]
    select clear
    return $b
}
proc top_box {} {
    select top cell
    set b [box values]
    select clear
    return $b
}

switch -- $kind {
    ring_tap_open {
        # stage 3's INP column sits 0.45 um left of the cell edge (channel column c4);
        # cut it 0.3 um above the cell row, below the phase tracks
        lassign [inst_box X3] x0 y0 x1 y1
        set x [expr {$x0 - 90}]
        box values [expr {$x - 40}] [expr {$y1 + 40}] [expr {$x + 40}] [expr {$y1 + 70}]
        erase metal2
    }
    short {
        lassign [lab_xy o1p] x yp
        lassign [lab_xy o1n] x yn
        box values [expr {$x - 40}] [expr {min($yp,$yn)}] [expr {$x + 40}] [expr {max($yp,$yn)}]
        paint metal4
    }
    spacing {
        lassign [lab_xy VDD] x y
        # the rail is 0.30 um high: its top edge at y+30
        box values [expr {$x - 60}] [expr {$y + 30 + 14}] [expr {$x + 60}] [expr {$y + 30 + 14 + 60}]
        paint metal1
    }
    no_guard_ring {
        # only the array cell's own paint: the cells keep their taps
        lassign [top_box] a b c d
        box values $a $b $c $d
        erase psubdiff
        erase psubdiffcont
    }
    ring_gap {
        lassign [top_box] a b c d
        set xm [expr {($a + $c) / 2}]
        # everything is erased over 1.3 um, then the strip ends are given back without
        # contacts over 0.15 um, so the cut ends stay DRC-clean (only the layout check is
        # to see this gap)
        set y0 [expr {$d - 130}]
        box values [expr {$xm - 130}] $y0 [expr {$xm + 130}] $d
        foreach l {psubdiffcont mcon psubdiff locali metal1} { erase $l }
        foreach {a c} [list [expr {$xm - 130}] [expr {$xm - 100}] [expr {$xm + 100}] [expr {$xm + 130}]] {
            # the strip: tap diffusion 82 high at the top of the box, li 34, met1 60
            box values $a [expr {$d - 82}] $c $d ; paint psubdiff
            box values $a [expr {$d - 41 - 17}] $c [expr {$d - 41 + 17}] ; paint locali
            box values $a [expr {$d - 41 - 30}] $c [expr {$d - 41 + 30}] ; paint metal1
        }
    }
    no_dummies {
        foreach n {XDL XDR} {
            select clear
            select cell $n
            delete
        }
    }
    default { error "unknown IVDL_FAULT_KIND $kind" }
}
select clear
puts "PLANT: $kind done"

# plant_magic.tcl -- generic layout fault planter (Magic Tcl).
# Sourced with the good top cell loaded (lib/plant_gds_checks.tcl or
# lib/magic_checks.tcl via IVDL_FAULT); edits that cell in memory.
# Targets are found from the port labels and by probing paint, so one
# planter serves any layout whose nets of interest carry labels.
#
#   IVDL_FAULT_KIND  spacing  a metal block half the layer's spacing rule away
#                             from the wire under label NET, in free space
#                             -> drc(full) and the KLayout deck report the
#                             layer's spacing rule (the block is floating: LVS
#                             is unchanged)
#                    short    a LAYER bar joining the labels NETS {A B} (they
#                             must line up in x or y)  -> LVS mismatch
#                    open     the wire under label NET cut on every side where
#                             it leaves the label, by one spacing rule's length
#                             -> LVS mismatch (the pin loses its net)
#   IVDL_FAULT_ARGS  dict: net NAME | nets {A B}, layer LAYER
namespace eval ivdl_plant {
    # minimum spacing (um) per routing layer, sky130 (periphery rules)
    variable rule_um {locali 0.17 metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3 metal5 1.6}
}

# Internal units per micron (GDS read-in may change Magic's grid).
proc ivdl_plant::per_um {} {
    units internal
    box values 0 0 1000 1000
    units microns
    set w [lindex [box values] 2]
    units internal
    if {![string is double -strict $w] || $w <= 0} { error "cannot read the grid" }
    return [expr {1000.0 / $w}]
}
proc ivdl_plant::units_of {layer} {
    variable rule_um
    if {![dict exists $rule_um $layer]} { error "plant: no spacing rule known for layer $layer" }
    return [expr {int(ceil([dict get $rule_um $layer] * [per_um] - 1e-9))}]
}
# Is there LAYER paint in the box (x1 y1 x2 y2)?
proc ivdl_plant::has {layer x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} { set x2 [expr {$x1 + 1}]; set y2 [expr {$y1 + 1}] }
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set r [expr {[llength [lindex [what -list] 0]] > 0}]
    select clear
    return $r
}
# Last coordinate along (dx,dy) from (x,y) that still has LAYER (probing 1 unit at a time).
proc ivdl_plant::walk {layer x y dx dy {max 4000}} {
    for {set i 0} {$i < $max} {incr i} {
        if {![has $layer [expr {$x + $dx}] [expr {$y + $dy}]]} break
        incr x $dx; incr y $dy
    }
    return [list $x $y]
}
proc ivdl_plant::label_box {net} {
    if {[catch {goto $net} err] || [llength [box values]] != 4} { error "plant: no label $net" }
    return [box values]
}
proc ivdl_plant::cell_box {} {
    select top cell
    set b [box values]
    select clear
    return $b
}
# normalise a rectangle given by two corners
proc ivdl_plant::rect {x1 y1 x2 y2} {
    list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
}
proc ivdl_plant::inside {r b} {
    lassign $r x1 y1 x2 y2; lassign $b a1 b1 a2 b2
    expr {$x1 >= $a1 && $y1 >= $b1 && $x2 <= $a2 && $y2 <= $b2}
}

proc ivdl_plant::spacing {net layer} {
    set s [units_of $layer]
    set gap [expr {max(1, $s / 2)}]
    # block: a legal width and area on its own (met1/2: 0.3 um, met3/4: 0.5 um square)
    set blk [expr {int(ceil(($s > 0.2 * [per_um] ? 0.5 : 0.3) * [per_um]))}]
    set half [expr {$blk / 2}]
    lassign [label_box $net] lx1 ly1 lx2 ly2
    set xc [expr {($lx1 + $lx2) / 2}]; set yc [expr {($ly1 + $ly2) / 2}]
    if {![has $layer $xc $yc]} { error "plant: no $layer under label $net" }
    set cb [cell_box]
    # points on the wire: the label, then every 0.25 um along it (up to 10 um)
    set pts [list [list $xc $yc]]
    set st [expr {int(0.25 * [per_um])}]
    foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
        for {set k 1} {$k <= 40} {incr k} {
            set x [expr {$xc + $dx*$k*$st}]; set y [expr {$yc + $dy*$k*$st}]
            if {![has $layer $x $y]} break
            lappend pts [list $x $y]
        }
    }
    foreach pt $pts {
        lassign $pt px py
        foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
            lassign [walk $layer $px $py $dx $dy 400] ex ey
            # the block, along (dx,dy) from the wire's edge, and the region that must be free
            if {$dx} {
                set e [expr {$dx > 0 ? $ex + 1 : $ex}]
                set b [rect [expr {$e + $dx*$gap}] [expr {$py-$half}] [expr {$e + $dx*($gap+$blk)}] [expr {$py+$half}]]
                set f [rect [expr {$e + $dx}] [expr {$py-$half-$s}] [expr {$e + $dx*($gap+$blk+$s)}] [expr {$py+$half+$s}]]
            } else {
                set e [expr {$dy > 0 ? $ey + 1 : $ey}]
                set b [rect [expr {$px-$half}] [expr {$e + $dy*$gap}] [expr {$px+$half}] [expr {$e + $dy*($gap+$blk)}]]
                set f [rect [expr {$px-$half-$s}] [expr {$e + $dy}] [expr {$px+$half+$s}] [expr {$e + $dy*($gap+$blk+$s)}]]
            }
            if {![inside $f $cb] || [has $layer {*}$f]} continue
            puts "PLANT: spacing $layer block [join $b] beside $net at $px,$py (gap $gap units)"
            return [list [list paint $layer $b]]
        }
    }
    error "plant: no free space for a spacing block beside $net on $layer"
}

proc ivdl_plant::short {a b layer} {
    lassign [label_box $a] ax1 ay1 ax2 ay2
    lassign [label_box $b] bx1 by1 bx2 by2
    set ox1 [expr {max($ax1,$bx1)}]; set ox2 [expr {min($ax2,$bx2)}]
    set oy1 [expr {max($ay1,$by1)}]; set oy2 [expr {min($ay2,$by2)}]
    if {$ox2 > $ox1} {
        set r [list $ox1 [expr {min($ay1,$by1)}] $ox2 [expr {max($ay2,$by2)}]]
    } elseif {$oy2 > $oy1} {
        set r [list [expr {min($ax1,$bx1)}] $oy1 [expr {max($ax2,$bx2)}] $oy2]
    } else {
        error "plant: labels $a and $b do not line up in x or y"
    }
    puts "PLANT: short $a-$b $layer bar [join $r]"
    return [list [list paint $layer $r]]
}

proc ivdl_plant::open {net layer} {
    set s [units_of $layer]
    lassign [label_box $net] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2}]; set yc [expr {($y1 + $y2) / 2}]
    if {![has $layer $xc $yc]} { error "plant: no $layer under label $net" }
    # a short margin past the label, then a cut one spacing rule long
    set m [expr {max(1, $s / 3)}]
    set cuts {}
    foreach {dx dy} {1 0 -1 0 0 1 0 -1} {
        if {$dx} {
            set e [expr {$dx > 0 ? $x2 : $x1}]
            set p [expr {$e + $dx*$m}]
            if {![has $layer [expr {$dx > 0 ? $p : $p-1}] $yc]} continue
            lassign [walk $layer $p $yc 0 -1] - lo
            lassign [walk $layer $p $yc 0 1] - hi
            set r [rect $p $lo [expr {$p + $dx*$s}] [expr {$hi + 1}]]
        } else {
            set e [expr {$dy > 0 ? $y2 : $y1}]
            set p [expr {$e + $dy*$m}]
            if {![has $layer $xc [expr {$dy > 0 ? $p : $p-1}]]} continue
            lassign [walk $layer $xc $p -1 0] lo -
            lassign [walk $layer $xc $p 1 0] hi -
            set r [rect $lo $p [expr {$hi + 1}] [expr {$p + $dy*$s}]]
        }
        lappend cuts [list erase $layer $r]
        puts "PLANT: open $net $layer cut [join $r]"
    }
    if {![llength $cuts]} { error "plant: the $layer wire under $net does not leave its label" }
    return $cuts
}

# Probe a flattened copy (paint of subcells counts: a via's metal is metal),
# then edit the top cell itself.
apply {{} {
    set kind $::env(IVDL_FAULT_KIND)
    set a [expr {[info exists ::env(IVDL_FAULT_ARGS)] ? $::env(IVDL_FAULT_ARGS) : {}}]
    set top $::env(IVDL_CELL)
    load $top
    flatten ivdl_plant_flat
    load ivdl_plant_flat
    units internal
    snap internal
    select clear
    switch -- $kind {
        spacing { set edits [ivdl_plant::spacing [dict get $a net] [dict get $a layer]] }
        short   { set edits [ivdl_plant::short {*}[dict get $a nets] [dict get $a layer]] }
        open    { set edits [ivdl_plant::open [dict get $a net] [dict get $a layer]] }
        default { error "plant_magic: unknown IVDL_FAULT_KIND $kind" }
    }
    load $top
    units internal
    snap internal
    foreach e $edits {
        lassign $e op layer r
        box values {*}$r
        $op $layer
    }
    select clear
    cellname delete ivdl_plant_flat
    puts "PLANT: $kind done"
}}

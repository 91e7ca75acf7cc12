# plant_fault.tcl -- plant one known fault into the loaded, good `delaycell`
# (Magic Tcl; sourced after `load delaycell`, e.g. by
# labs/lab1-delaycell/reference/checks_leaf.tcl with IVDL_FAULT=<this file>).
#
#   IVDL_FAULT_KIND = spacing  met1 block 0.07 um from the OUTP bar (met1.2 < 0.14)
#                              -> Magic drc(full) and the KLayout deck must fail
#                     width    MB1 (injection tail) drawn at half width: the upper
#                              half of its diffusion is removed in its device cell
#                              -> netgen property error
#                     open     0.15 um slice cut out of the T1 met1 stub (x=0)
#                              between the pair-source bar and the tail-drain bar
#                              -> LVS mismatch
#                     short    met1 bridge OUTN <-> OUTP
#                              -> LVS mismatch
#                     noguard  all tap / guard-ring diffusion erased
#                              -> Magic drc(full) tap rules must fail
# It finds its targets from the port labels and by probing paint, so it follows
# the generator for any sizes.

set kind $::env(IVDL_FAULT_KIND)
units internal
snap internal
select clear

proc lab_xy {name} {
    goto $name
    lassign [box values] a b c d
    return [list [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
}
proc has_m1 {x y} {
    box values $x $y [expr {$x+1}] [expr {$y+1}]
    select clear
    select area metal1
    set r [expr {[lsearch [lindex [what -list] 0] metal1] >= 0}]
    select clear
    return $r
}
proc paint_box {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

switch -- $kind {
    spacing {
        lassign [lab_xy OUTN] xn y
        lassign [lab_xy OUTP] xp y
        set x $xp
        while {[has_m1 [expr {$x-1}] $y]} {incr x -1}
        # $x = left edge of the OUTP bar; leave a 0.07 um gap (rule: 0.14 um)
        paint_box metal1 $xn [expr {$y-30}] [expr {$x-14}] [expr {$y+30}]
    }
    width {
        # device cell of MB1 (centred on its origin): remove the diffusion
        # above y=0 and put poly back where the channel was, so every finger
        # keeps its gate and contacts: W_drawn = W/2, connectivity unchanged
        set target [expr {[info exists ::env(IVDL_FAULT_DEVICE)] ? $::env(IVDL_FAULT_DEVICE) : "XMB1"}]
        set child [instance list celldef $target]
        set fh [open [file join [pwd] $child.mag] r]; set txt [read $fh]; close $fh
        set f 2
        if {[regexp -line {^magscale (\d+) (\d+)} $txt -> ma mb]} {set f [expr {2*$ma/$mb}]}
        # n or p device: its gate, diffusion and contact layer names
        set t [expr {[string match *pfet* $child] ? "p" : "n"}]
        set gates {}; set contacts {}; set layer ""
        foreach line [split $txt \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {$layer eq "${t}mos" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
                lappend gates [list [expr {$a*$f}] [expr {$b*$f}] [expr {$c*$f}] [expr {$e*$f}]]
            }
            if {$layer eq "${t}diffc" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
                lappend contacts [list [expr {$a*$f}] [expr {$b*$f}] [expr {$c*$f}] [expr {$e*$f}]]
            }
        }
        load $child
        units internal
        snap internal
        box values -100000 0 100000 100000
        erase ${t}diffc
        erase ${t}fet
        erase ${t}diff
        foreach g $gates {
            lassign $g a b c e
            if {$e > 0} { box values $a [expr {max($b,0)}] $c $e ; paint poly }
        }
        # contacts cut at y=0 end flush with the new diffusion edge: pull
        # them back 0.06 um (licon.5a, diffusion overlap of contact 0.04 um)
        foreach k $contacts {
            lassign $k a b c e
            if {$b < 0 && $e > 0} { box values $a -12 $c 0; erase ${t}diffc; paint ${t}diff }
        }
        load delaycell
    }
    open {
        lassign [lab_xy VBN] x0 yb
        lassign [lab_xy INP] x1 yt
        # metal1 run at x=0 between the tail row and the pair row: the T1 stub
        set ys {}
        for {set y $yb} {$y < $yt} {incr y 2} {
            if {[has_m1 0 $y]} {lappend ys $y}
        }
        # longest contiguous run
        set best {}; set run {}
        foreach y $ys {
            if {[llength $run] && $y != [lindex $run end] + 2} {
                if {[llength $run] > [llength $best]} {set best $run}
                set run {}
            }
            lappend run $y
        }
        if {[llength $run] > [llength $best]} {set best $run}
        set ym [expr {([lindex $best 0] + [lindex $best end]) / 2}]
        box values -60 [expr {$ym-15}] 60 [expr {$ym+15}]
        erase metal1
    }
    short {
        lassign [lab_xy OUTN] xn y
        lassign [lab_xy OUTP] xp y
        paint_box metal1 $xn [expr {$y-30}] $xp [expr {$y+30}]
    }
    noguard {
        # the student who leaves out the taps / guard ring: every substrate
        # and well tap of the leaf erased (wells and bodies left floating)
        select top cell
        erase psubdiff
        erase psubdiffcont
        erase nsubdiff
        erase nsubdiffcont
    }
    default { error "unknown IVDL_FAULT_KIND $kind" }
}
select clear
puts "PLANT: $kind done"

# layout_ilfd.tcl -- Magic Tcl generator for the ILFD array `ilfd` (lab 2 reference):
# the Lab 1 leaf `delaycell` tiled into a 4-stage differential latch ring, a dummy
# cell at each ring end, a common-centroid injection tree, a closed p-tap guard
# ring tied to VSS and (when its schematic exists) the bias cell `ilfd_bias`.
#
# Run (from anywhere):
#   IVDL_SIZES=/abs/sizes.tcl IVDL_OUTDIR=/abs/outdir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab2-ilfd/reference/layout_ilfd.tcl
#
# Inputs (environment; each has a default):
#   IVDL_SIZES        Lab 1 sizes file for the leaf (default: lab1 reference sizes.tcl)
#   IVDL_OUTDIR       output folder (default <repo>/build/lab2/layout); receives every .mag
#   IVDL_LEAF_SCRIPT  the leaf generator (default: layout_delaycell.tcl beside this script,
#                     else labs/lab1-delaycell/reference/layout_delaycell.tcl).  It is run
#                     first, so the array follows any resizing of the leaf.
#   IVDL_BIAS_SPICE   the bias schematic (default: ilfd_bias.spice beside this script); when
#                     it exists, layout_bias.tcl (beside this script, else the course's in
#                     labs/lab2-ilfd/layout/) draws cell ilfd_bias from its sizes and
#                     connections, and the array wires VDD, VSS, VBN and VBP to it.
#   IVDL_REPO         the repository (default: three folders up from this script)
#
# Floorplan (one row, x to the right; the leaf keeps its own coordinates, origin at the
# centre of its VSS rail):
#   guard ring (p-tap, met1, VSS) around everything
#   top:    one met4 track per ring phase, each the full row long (equal C per phase),
#           in lag order (45 deg between neighbours); met2 columns from the channels and
#           met3 risers from the cell outputs climb to their track.
#   row:    DL | 1 | 2 | 3 | 4 | DR  cells at a fixed pitch, a routing channel between
#           neighbours (met2 columns; the leaf's edge pins are extended into it).  Nwell
#           is filled across the channels so the PMOS wells form one well.
#           VBN and VBP run on met4 across the ring cells (stacked vias onto the leaf's
#           met2 bias tracks at x=0).
#   bottom: injection tree.  RFP leaves are the right-edge pins of the ring cells, RFN the
#           left-edge pins; each is an H-tree (met3 horizontals, met2 verticals) from a
#           root at the array centre.  The RFN tree is the mirror image of the RFP tree
#           about the array centre, and the verticals are chosen so both have the same
#           length to every tail.
#   dummies: every input (INP INN CPP CPN RFP RFN VBN) to VSS, VBP to VDD (loads off),
#           OUTP/OUTN to VDD: no current, no load on the ring.
# All coordinates in Magic internal units (1 = 0.005 um).

set ilfd_here [file dirname [file normalize [info script]]]
set ivdl_here $ilfd_here
proc ivdl_env {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return [file normalize $::env($name)] }
    return $default
}
# the repository (IVDL_REPO when run on a graded copy of a submission)
set ilfd_repo [ivdl_env IVDL_REPO [file normalize [file join $ivdl_here .. .. ..]]]
set ivdl_repo $ilfd_repo
set outdir [ivdl_env IVDL_OUTDIR [file join $ivdl_repo build lab2 layout]]
set leaf_script [file join $ivdl_here layout_delaycell.tcl]
if {![file exists $leaf_script]} { set leaf_script [file join $ivdl_repo labs lab1-delaycell reference layout_delaycell.tcl] }
set leaf_script [ivdl_env IVDL_LEAF_SCRIPT $leaf_script]
set bias_spice [ivdl_env IVDL_BIAS_SPICE [file join $ivdl_here ilfd_bias.spice]]
# the bias generator: beside this script, else the course's (labs/lab2-ilfd/layout)
set bias_script [file join $ivdl_here layout_bias.tcl]
if {![file exists $bias_script]} { set bias_script [file join $ilfd_repo labs lab2-ilfd layout layout_bias.tcl] }
if {![info exists ::env(IVDL_SIZES)] || $::env(IVDL_SIZES) eq ""} {
    set ::env(IVDL_SIZES) [file join $ivdl_repo labs lab1-delaycell reference sizes.tcl]
}
set ::env(IVDL_OUTDIR) $outdir
file mkdir $outdir

# ---------------------------------------------------------------- port order
# The array's pins in the interface's order (INTERFACE.md), the order the
# divider and the benches connect it in.  The layout keeps its own order: LVS
# holds the schematic's .subckt line to it (a pin swapped there fails).
set ring_nets {o1p o1n o2p o2n o3p o3n o4p o4n}
set pin_order [concat {VDD VSS RFP RFN} $ring_nets {VBN VBP}]

# ---------------------------------------------------------------- leaf
# The leaf script ends with quit: run it with quit disabled.
rename quit ivdl_quit
proc quit {args} {}
source $leaf_script
rename quit {}
rename ivdl_quit quit
# the leaf script set its own ivdl_here / ivdl_repo
set ivdl_here $ilfd_here
set ivdl_repo $ilfd_repo
cd $outdir
puts "IVDL: leaf drawn by $leaf_script"

# the leaf's geometry, read back from its .mag (internal units: magscale 1 2)
proc ivdl_leaf_info {fn} {
    set fh [open $fn r]; set txt [read $fh]; close $fh
    set labs {}
    foreach {- ly a b c d name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $txt] {
        dict set labs $name [list $ly [expr {($a+$c)/2}] [expr {($b+$d)/2}]]
    }
    set nw {}
    set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "nwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend nw [list $a $b $c $d]
        }
    }
    return [dict create labels $labs nwell $nw]
}
set LEAF [ivdl_leaf_info [file join $outdir delaycell.mag]]
proc LX {name} { return [lindex [dict get $::LEAF labels $name] 1] }
proc LY {name} { return [lindex [dict get $::LEAF labels $name] 2] }
foreach p {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP} {
    if {![dict exists $LEAF labels $p]} { error "leaf delaycell has no pin label $p" }
}

load delaycell
units internal
snap internal
select top cell
lassign [box values] lx0 ly0 lx1 ly1
select clear

# ---------------------------------------------------------------- drawing helpers
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [expr {int(round($x1))}] [expr {int(round($y1))}] \
        [expr {int(round($x2))}] [expr {int(round($y2))}]
    paint $layer
}
proc C {layer x y hw hh} { R $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }
# vias with their landing pads (sizes from the kit's Magic rules: via1 0.26, via2 0.28 +
# 0.045 met2 in one direction, via3 0.32 + 0.03 met3 in one direction; met3/met4 pads
# large enough for the 0.24 um2 minimum area)
proc v12 {x y} { C via1 $x $y 26 26 ; C metal1 $x $y 26 32 ; C metal2 $x $y 32 26 }
proc v23 {x y} { C via2 $x $y 28 28 ; C metal2 $x $y 30 73 ; C metal3 $x $y 62 53 }
proc v34 {x y} { C via3 $x $y 32 32 ; C metal3 $x $y 62 53 ; C metal4 $x $y 40 40 }
# vertical / horizontal wires (w = full width)
proc vw {layer x y1 y2 {w 60}} { R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hw {layer y x1 x2 {w 80}} { R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }

# ---------------------------------------------------------------- bias cell
# drawn first, in its own cell, from its schematic (layout_bias.tcl sets BIAS)
set have_bias 0
if {[file exists $bias_spice]} {
    source $bias_script
    set have_bias 1
}

# ---------------------------------------------------------------- new cell
foreach c {ilfd} { catch {file delete [file join $outdir $c.mag]} }
load ilfd -silent
units internal
snap internal
select clear

# ---------------------------------------------------------------- placement
set CH 540                           ;# routing channel between cells (2.7 um)
set W  [expr {$lx1 - $lx0}]
set PITCH [expr {$W + $CH}]
set order {DL 1 2 3 4 DR}            ;# position -> ring stage (DL/DR dummies)
array set CX {}
set i 0
foreach s $order {
    set CX($s) [expr {$i * $PITCH}]
    box values [expr {$CX($s) + $lx0}] $ly0 [expr {$CX($s) + $lx0}] $ly0
    getcell delaycell
    identify X$s
    select clear
    incr i
}
# check the placement: each instance's lower-left must be where we put it
foreach s $order {
    select cell X$s
    lassign [box values] a b
    if {$a != $CX($s) + $lx0 || $b != $ly0} { error "instance X$s placed at $a $b" }
    select clear
}
proc xl {s} { expr {$::CX($s) + $::lx0} }
proc xr {s} { expr {$::CX($s) + $::lx1} }
set xmid [expr {($CX(DL) + $CX(DR)) / 2}]   ;# array centre (mirror axis)

set yIN  [LY INP]; set yCP [LY CPP]; set yRF [LY RFP]
set yVDD [LY VDD]; set yVSS [LY VSS]; set yOUT [LY OUTP]
set xOP [LX OUTP]; set xON [LX OUTN]
foreach {a b} {INP INN CPP CPN RFP RFN} {
    if {[LY $a] != [LY $b]} { error "leaf pins $a/$b are not at one height" }
}

# ---------------------------------------------------------------- nets of the ring
# stage k: INP/INN from stage k-1 (stage 1 from stage 4, crossed); CPP/CPN = own outputs
proc net {s pin} {
    switch -- $pin {
        OUTP { return o${s}p }
        OUTN { return o${s}n }
        CPP  { return o${s}p }
        CPN  { return o${s}n }
        INP  { return [expr {$s == 1 ? "o4n" : "o[expr {$s-1}]p"}] }
        INN  { return [expr {$s == 1 ? "o4p" : "o[expr {$s-1}]n"}] }
    }
    error "no ring net for $pin"
}

# tracks above the row: one per phase, full row length (the same wire on every phase).
# Stacked in lag order o1p o2p o3p o4p o1n o2n o3n o4n, so neighbouring tracks are 45 deg
# apart: little effective (Miller) coupling, where complementary neighbours (o1p next to
# o1n) would double it.  No grounded shields at the ends: a shield couples an end track
# fully, a 45-deg neighbour only by about 1 - cos 45 = 0.3 of it.
# TP: track pitch; TW: track width (0.30 um, the met4 minimum).
set track_order {o1p o2p o3p o4p o1n o2n o3n o4n}
set TP 200
set TW 60
set yTRK0 [expr {$ly1 + 160}]
array set YT {}
set t 0
foreach n $track_order { set YT($n) [expr {$yTRK0 + $t * $TP}]; incr t }
set yTRKN [expr {$yTRK0 + ($t - 1) * $TP}]
set xrow0 [expr {[xl DL] - $CH}]
set xrow1 [expr {[xr DR] + $CH}]
foreach n $track_order { hw metal4 $YT($n) $xrow0 $xrow1 $TW }

# a met2 column from the pin height up to its net's track
proc column_up {x ypin n} {
    vw metal2 $x [expr {$ypin - 26}] [expr {$::YT($n) + 73}]
    v23 $x $::YT($n)
    v34 $x $::YT($n)
}
# a leaf edge pin extended into the channel as far as column x
proc stub {xedge x y} {
    R metal2 $xedge [expr {$y-26}] [expr {$x + ($x > $xedge ? 30 : -30)}] [expr {$y+26}]
}

# ---------------------------------------------------------------- supplies and nwell
set railL [expr {$xrow0 + 60}]
set railR [expr {$xrow1 - 60}]
hw metal1 $yVSS [expr {$xrow0 - 400}] [expr {$xrow1 + 400}] 60  ;# reaches the guard ring
hw metal1 $yVDD $railL $railR 60
set nwl {}
foreach r [dict get $LEAF nwell] {
    lassign $r a b c d
    if {$a == $lx0 || $c == $lx1} { lappend nwl [list $b $d] }
}
set s0 [lindex $order 0]
foreach s [lrange $order 1 end] {
    foreach yy $nwl { R nwell [xr $s0] [lindex $yy 0] [xl $s] [lindex $yy 1] }
    set s0 $s
}

# ---------------------------------------------------------------- channels
# column positions inside the channel right of cell s (c1 c2 near s, c3 c4 near s+1)
proc cols {s} {
    set a [xr $s]; set b [expr {$a + $::CH}]
    return [list [expr {$a+90}] [expr {$a+210}] [expr {$b-210}] [expr {$b-90}]]
}
set RFP_leaf {}; set RFN_leaf {}
# a VSS column for a dummy's edge pins (all at one column, down to the VSS rail)
proc dummy_col {xedge x} {
    foreach y [list $::yIN $::yCP $::yRF] { stub $xedge $x $y }
    vw metal2 $x [expr {$::yVSS - 26}] [expr {$::yIN + 26}]
    v12 $x $::yVSS
}
for {set i 0} {$i < [llength $order] - 1} {incr i} {
    set L [lindex $order $i]; set Rr [lindex $order [expr {$i+1}]]
    lassign [cols $L] c1 c2 c3 c4
    if {[string match D* $L]} {
        dummy_col [xr $L] $c1
    } else {
        stub [xr $L] $c1 $yIN;  column_up $c1 $yIN [net $L INN]
        stub [xr $L] $c2 $yCP;  column_up $c2 $yCP [net $L CPN]
        stub [xr $L] $c1 $yRF;  lappend RFP_leaf $c1
    }
    if {[string match D* $Rr]} {
        dummy_col [xl $Rr] $c4
    } else {
        stub [xl $Rr] $c4 $yIN; column_up $c4 $yIN [net $Rr INP]
        stub [xl $Rr] $c3 $yCP; column_up $c3 $yCP [net $Rr CPP]
        stub [xl $Rr] $c4 $yRF; lappend RFN_leaf $c4
    }
}
# the two channel slots beside the dummies that carry no ring net get a VSS column of
# the full height, so every ring column has a neighbour on both sides (equal phase C)
proc filler_col {x} {
    vw metal2 $x [expr {$::yVSS - 26}] [expr {$::yTRKN + 73}]
    v12 $x $::yVSS
}
filler_col [lindex [cols DL] 1]
filler_col [lindex [cols 4] 2]
# outer channels: the dummies' outer pins to VSS
dummy_col [xl DL] [expr {[xl DL] - 90}]
dummy_col [xr DR] [expr {[xr DR] + 90}]

# ---------------------------------------------------------------- cell outputs, bias
foreach s $order {
    set cx $CX($s)
    foreach x [list [expr {$cx + $xOP}] [expr {$cx + $xON}]] pin {OUTP OUTN} {
        v12 $x $yOUT ; v23 $x $yOUT
        if {[string match D* $s]} {
            # dummy outputs to VDD
            vw metal3 $x $yOUT $yVDD 80
            v23 $x $yVDD ; v12 $x $yVDD
        } else {
            set n [net $s $pin]
            vw metal3 $x $yOUT $YT($n) 80
            v34 $x $YT($n)
        }
    }
    set xb [expr {$cx + [LX VBN]}]
    set xp [expr {$cx + [LX VBP]}]
    if {[string match D* $s]} {
        # dummy: VBN to VSS, VBP to VDD
        v23 $xb [LY VBN] ; vw metal3 $xb $yVSS [LY VBN] 80 ; v23 $xb $yVSS ; v12 $xb $yVSS
        v23 $xp [LY VBP] ; vw metal3 $xp [LY VBP] $yVDD 80 ; v23 $xp $yVDD ; v12 $xp $yVDD
    } else {
        v23 $xb [LY VBN] ; v34 $xb [LY VBN]
        v23 $xp [LY VBP] ; v34 $xp [LY VBP]
    }
}
# bias lines on met4 from stage 1 to the right end of the row (the bias cell or the pins)
set xbias1 [expr {$xrow1 - 60}]
hw metal4 [LY VBN] [expr {$CX(1) - 60}] $xbias1
hw metal4 [LY VBP] [expr {$CX(1) - 60}] $xbias1

# ---------------------------------------------------------------- injection tree
# RFP: leaves at the right-edge columns of stages 1..4; RFN: the left-edge columns,
# i.e. the RFP tree mirrored about xmid.  Levels below the row: L2 (pairs), L1 (root).
set yL2P [expr {$ly0 - 200}]
set yL2N [expr {$yL2P - 200}]
set yL1P [expr {$yL2N - 200}]
set yL1N [expr {$yL1P - 200}]
set yRFPIN [expr {$yL1N - 400}]
proc tree {leaves yl2 yl1 ypin pin} {
    # leaves: 4 x positions; met2 drops to yl2, met3 pairs, met2 to yl1, met3, met2 to pin
    foreach x $leaves { vw metal2 $x [expr {$::yRF - 26}] $yl2 ; v23 $x $yl2 }
    lassign $leaves a b c d
    hw metal3 $yl2 [expr {min($a,$b) - 62}] [expr {max($a,$b) + 62}] 106
    hw metal3 $yl2 [expr {min($c,$d) - 62}] [expr {max($c,$d) + 62}] 106
    set m1 [expr {($a + $b) / 2}]; set m2 [expr {($c + $d) / 2}]
    foreach m [list $m1 $m2] { v23 $m $yl2 ; vw metal2 $m $yl2 $yl1 ; v23 $m $yl1 }
    hw metal3 $yl1 [expr {min($m1,$m2) - 62}] [expr {max($m1,$m2) + 62}] 106
    set m [expr {($m1 + $m2) / 2}]
    v23 $m $yl1 ; vw metal2 $m $yl1 [expr {$ypin - 30}]
    return $m
}
foreach x $RFP_leaf y [lreverse $RFN_leaf] {
    if {abs(($x - $xmid) + ($y - $xmid)) > 0} { error "injection leaves are not mirror images: $x $y" }
}
# total vertical length per path: RFP (yRF-yL2P)+(yL2P-yL1P)+(yL1P-pin) equals RFN's
set xRFP [tree $RFP_leaf $yL2P $yL1P $yRFPIN RFP]
set xRFN [tree [lsort -integer -decreasing $RFN_leaf] $yL2N $yL1N $yRFPIN RFN]

# ---------------------------------------------------------------- bias cell placement
# right of the row, its VSS bar on the array's VSS rail (y = 0); VBN / VBP reach its pin
# stubs from the array's met4 lines through met3 risers left of it; VDD by a met1 jog
if {$have_bias} {
    lassign [dict get $BIAS bb] bbx0 bby0 bbx1 bby1
    set bias_dx [expr {$xrow1 + 600 - $bbx0}]
    box values [expr {$bias_dx + $bbx0}] $bby0 [expr {$bias_dx + $bbx0}] $bby0
    getcell ilfd_bias
    identify XB
    select clear
    select cell XB
    lassign [box values] a b
    select clear
    if {$a != $bias_dx + $bbx0 || $b != $bby0} { error "instance XB placed at $a $b" }
    set bias_x0 [expr {$bias_dx + $bbx0}]
    set bias_x1 [expr {$bias_dx + $bbx1}]
    set bias_y0 $bby0
    set bias_y1 $bby1
    set xr_up [expr {$bias_x0 - 150}]
    foreach p {VBN VBP} y [list [LY VBN] [LY VBP]] {
        if {![dict exists $BIAS pin $p]} { error "ilfd_bias has no pin $p" }
        lassign [dict get $BIAS pin $p] px py side
        set px [expr {$px + $bias_dx}]
        hw metal4 $y $xbias1 [expr {$xr_up + 40}]
        v34 $xr_up $y
        if {$p eq "VBP" && min($y, $py) < [LY VBN]} { error "bias VBP riser would cross the VBN riser" }
        vw metal3 $xr_up $y $py 80
        hw metal3 $py [expr {$xr_up - 40}] [expr {$px + 62}] 106
    }
    # VDD: the array rail continued, down/up to the bias VDD bar at its left end
    set yb_vdd [dict get $BIAS yvdd]
    set xj [expr {$bias_x0 - 400}]
    hw metal1 $yVDD $railR [expr {$xj + 30}] 60
    vw metal1 $xj $yVDD $yb_vdd 60
    hw metal1 $yb_vdd [expr {$xj - 30}] [expr {$bias_dx + [dict get $BIAS xbl] + 10}] 60
}

# ---------------------------------------------------------------- guard ring
set TAPH 41
set gx0 [expr {$xrow0 - 400}]
set gx1 [expr {$xrow1 + 400}]
set gy0 [expr {$yRFPIN - 300}]
set gy1 [expr {$yTRKN + 300}]
if {$have_bias} {
    set gx1 [expr {max($gx1, $bias_x1 + 400)}]
    set gy0 [expr {min($gy0, $bias_y0 - 300)}]
    set gy1 [expr {max($gy1, $bias_y1 + 300)}]
}
proc tapstrip {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2}]; set cy [expr {($y1+$y2)/2}]
    if {$x2 - $x1 >= $y2 - $y1} {
        R psc [expr {$x1+24}] [expr {$cy-17}] [expr {$x2-24}] [expr {$cy+17}]
        R locali [expr {$x1+8}] [expr {$cy-17}] [expr {$x2-8}] [expr {$cy+17}]
        R mcon [expr {$x1+24}] [expr {$cy-17}] [expr {$x2-24}] [expr {$cy+17}]
        R metal1 $x1 [expr {$cy-30}] $x2 [expr {$cy+30}]
    } else {
        R psc [expr {$cx-17}] [expr {$y1+24}] [expr {$cx+17}] [expr {$y2-24}]
        R locali [expr {$cx-17}] [expr {$y1+8}] [expr {$cx+17}] [expr {$y2-8}]
        R mcon [expr {$cx-17}] [expr {$y1+24}] [expr {$cx+17}] [expr {$y2-24}]
        R metal1 [expr {$cx-30}] $y1 [expr {$cx+30}] $y2
    }
}
tapstrip [expr {$gx0-$TAPH}] [expr {$gy0-$TAPH}] [expr {$gx1+$TAPH}] [expr {$gy0+$TAPH}]
tapstrip [expr {$gx0-$TAPH}] [expr {$gy1-$TAPH}] [expr {$gx1+$TAPH}] [expr {$gy1+$TAPH}]
tapstrip [expr {$gx0-$TAPH}] [expr {$gy0-$TAPH}] [expr {$gx0+$TAPH}] [expr {$gy1+$TAPH}]
tapstrip [expr {$gx1-$TAPH}] [expr {$gy0-$TAPH}] [expr {$gx1+$TAPH}] [expr {$gy1+$TAPH}]
# the VSS rail reaches both sides of the ring (drawn above to gx0/gx1)
hw metal1 $yVSS $gx0 $gx1 60

# ---------------------------------------------------------------- pins
proc pin {name layer x y} {
    C $layer $x $y 30 30
    box values [expr {int($x-30)}] [expr {int($y-30)}] [expr {int($x+30)}] [expr {int($y+30)}]
    label $name c $layer
    select clear
}
pin VDD metal1 $xmid $yVDD
pin VSS metal1 $xmid $yVSS
pin RFP metal2 $xRFP $yRFPIN
pin RFN metal2 $xRFN $yRFPIN
foreach n $ring_nets { pin $n metal4 [expr {$xrow0 + 100}] $YT($n) }
# bias monitor pins on the met4 bias lines
pin VBN metal4 [expr {$xbias1 - 40}] [LY VBN]
pin VBP metal4 [expr {$xbias1 - 40}] [LY VBP]
# port numbers in the interface's order; every interface pin must be drawn
set idx 1
foreach p $pin_order {
    if {[catch {goto $p}]} { error "interface pin $p has no label in the layout" }
    select area label
    port make $idx
    select clear
    incr idx
}
foreach p {VDD VSS} { catch {port $p use power} }

# ---------------------------------------------------------------- write
select top cell
set bb [box values]
puts [format "IVDL: ilfd bbox %.3f x %.3f um = %.1f um^2" \
    [expr {([lindex $bb 2]-[lindex $bb 0])*0.005}] [expr {([lindex $bb 3]-[lindex $bb 1])*0.005}] \
    [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])*0.005*0.005}]]
select clear
save ilfd
if {$have_bias} { save ilfd_bias }
puts "IVDL: wrote [file join $outdir ilfd.mag]"
quit -noprompt

# divider_layout.tcl -- Magic Tcl: the whole divider, cell `divider`, from the
# three signed-off block layouts and the wiring drawn here.
#
#   IVDL_OUTDIR=/abs/layoutdir IVDL_BLOCK_DIRS="/abs/ilfd/layout /abs/prescaler/layout" \
#   IVDL_COUNTERS_GDS=/abs/6_final.gds (6_final.def beside it: die, pins, straps) \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc divider_layout.tcl
#
# The .mag files of the ILFD (Lab 2 flow: ilfd, delaycell, ilfd_bias and their
# device cells) and of the prescaler (Lab 3 flow: prescaler, prescaler_fe,
# prescaler_logic and device cells) are copied from IVDL_BLOCK_DIRS.  The
# counters are read from the OpenROAD GDS (their die, pin and strap positions
# from the DEF beside it); only the
# routed cell divider_counters and its via cells are saved here: the
# sky130_fd_sc_hd cells stay the kit's own (found on the magicrc path, as the
# prescaler's logic uses them), never copied.
#
# Floorplan (um, prescaler origin at 0,0):
#   prescaler       as drawn by Lab 3; phase pins P0..P7 / N0..N7 on its left
#                   edge (x 2.9, one converter row each, 21.5 um apart), MC RST
#                   OUT at its bottom edge (y 0)
#   phase bus       left of the prescaler: eight vertical met2 lines, one per
#                   ILFD phase, unshielded at 1.35 um pitch in phase order (a
#                   neighbour 45 deg away costs 1 - cos 45 = 0.29 of its coupling
#                   in effective C, a grounded shield all of it: with two VSS
#                   shields per line the top added 18.9-20.3 fF per tap, now
#                   6.6-9.2 fF; divider_flow.tcl prints it, the test bounds it);
#                   line k carries phase p_k = ILFD tap k (o1p o2p o3p o4p o1n
#                   o2n o3n o4n) to P_k and to N_(k+4 mod 8) (Nk = p(k+4), as the
#                   chain benches wire it) through met3 stubs (the antiphase P and
#                   N stubs of a row jog 1.5 um apart left of the prescaler); every line spans
#                   the two rows it feeds (4 rows apart), so the ILFD docks at
#                   the middle (its taps between rows 3 and 4) and each phase
#                   has the same length of wire: the shorter ones get a tail
#   ILFD            mirrored (taps face the bus), its met4 tap tracks extended
#                   to their bus lines (via3/via2 down to met2)
#   counters        under the prescaler: MC, fck (prescaler OUT -> clk) through
#                   a met3 channel below the prescaler; the wiring expects clk and
#                   s[2:0] on the die's left edge, mc on top, out and rst_n (out
#                   the lower) on the right, and stops with an error otherwise
#   reset inverter  sky130_fd_sc_hd__inv_2 + tapvpwrvgnd_1 (kit cells by
#                   reference): RST (prescaler, active high) -> rst_n (counters)
#   supplies        VDD rail (met3) and VSS rail (met4) along the bottom; the
#                   ILFD's rails, the prescaler's logic straps, the counters'
#                   met4 straps and the inverter row go down to them
#   pins            VDD VSS on the rails; RFP RFN S0 S1 S2 RST OUT on met2 at
#                   the bottom edge (port order of divider.sym)
# Printed: PHASE_LEN k total met2 met3 met4 (um of drawn centre line per phase
# net), LAYOUT_DONE.
set outdir [file normalize $::env(IVDL_OUTDIR)]
cd $outdir
# the blocks' cells, copied from their sign-off folders (IVDL_BLOCK_DIRS); a
# cell name in two blocks must be the same cell (gencell names carry a hash of
# their parameters)
foreach d $::env(IVDL_BLOCK_DIRS) {
    foreach f [glob -directory $d *.mag] {
        set t [file join $outdir [file tail $f]]
        if {[file exists $t]} {
            set a [open $f r]; set ta [read $a]; close $a
            set b [open $t r]; set tb [read $b]; close $b
            regsub -line {^timestamp.*$} $ta "" ta; regsub -line {^timestamp.*$} $tb "" tb
            if {$ta ne $tb} { puts "LAYOUT_ERROR two blocks define different cells [file tail $f]"; quit -noprompt }
            continue
        }
        file copy $f $t
    }
}
foreach f {divider.mag divider_counters.mag} { file delete -force $f }
foreach f [glob -nocomplain VIA_*.mag] { file delete -force $f }

# ---- the counters from the routed GDS: keep the routed cell and its vias
gds read [file normalize $::env(IVDL_COUNTERS_GDS)]
foreach c [cellname list allcells] {
    if {$c eq "divider_counters" || [string match VIA_* $c] || [string match via* $c]} {
        load $c
        save $c
    }
}

load divider -silent
units internal
snap internal
proc U {um} { return [expr {int(round($um * 200.0))}] }
# rectangles and vias in um
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [U $x1] [U $y1] [U $x2] [U $y2]
    paint $layer
}
proc C {layer x y w h} { R $layer [expr {$x-$w/2.0}] [expr {$y-$h/2.0}] [expr {$x+$w/2.0}] [expr {$y+$h/2.0}] }
# via sizes from the kit's Magic rules (as the Lab 2 array uses them): via1
# 0.26, via2 0.28 with 0.045 of met2 in one direction, via3 0.32; met3/met4
# pads large enough for the 0.24 um2 minimum area where they stand alone
proc v12 {x y} { C via1 $x $y 0.26 0.26; C metal1 $x $y 0.32 0.32; C metal2 $x $y 0.32 0.32 }
proc v23v {x y} { C via2 $x $y 0.28 0.28; C metal2 $x $y 0.30 0.73; C metal3 $x $y 0.62 0.53 }
proc v23h {x y} { C via2 $x $y 0.28 0.28; C metal2 $x $y 0.73 0.30; C metal3 $x $y 0.34 0.34 }
proc v34 {x y} { C via3 $x $y 0.32 0.32; C metal3 $x $y 0.62 0.53; C metal4 $x $y 0.40 0.40 }
# wires: vertical / horizontal centre line, full width w
proc vw {layer x y1 y2 {w 0.3}} { R $layer [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2 }
proc hw {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# ---------------------------------------------------------------- blocks
box values 0 0 0 0
getcell prescaler child 0 0 parent 0 0
# ILFD, mirrored: its tap tracks (met4, pins o1p..o4n at their left ends in
# its own coordinates) face the bus.  Its labels and met1 come from ilfd.mag,
# its extent from Magic (placed mirrored at the origin, then where it goes):
# the ring's outer edge 14.3 um left of the prescaler, tap o1p at y 113
proc mag_read {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set labels {}; set m1 {}; set layer ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend m1 [lmap v [list $a $b $c $d] {expr {$v / 200.0}}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l a b c d n]} {
            dict set labels $n [list $l [expr {($a + $c) / 400.0}] [expr {($b + $d) / 400.0}]]
        }
    }
    return [dict create labels $labels m1 $m1]
}
set IL [mag_read [file join $outdir ilfd.mag]]
proc ilab {name} {
    if {![dict exists $::IL labels $name]} { error "ilfd.mag has no label $name" }
    return [lrange [dict get $::IL labels $name] 1 2]
}
# a point (own um) on the ILFD's own met1, or an error: the supply vias below
# land on its rails near their left ends
proc on_m1 {x y what} {
    foreach r [dict get $::IL m1] {
        lassign $r a b c d
        if {$x - 0.16 >= $a - 1e-6 && $x + 0.16 <= $c + 1e-6 && $y >= $b - 1e-6 && $y <= $d + 1e-6} { return }
    }
    # the rail may be drawn as abutting strips: accept the centre point on met1
    foreach r [dict get $::IL m1] {
        lassign $r a b c d
        if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { return }
    }
    error "ILFD layout changed: no met1 of its $what at ($x, $y) (own um); divider_layout.tcl lands a via there"
}
box values 0 0 0 0
getcell ilfd h child 0 0 parent 0 0
select cell ilfd_0
lassign [lmap v [box values] {expr {$v / 200.0}}] IL0 - IR0 -
delete
select clear
lassign [ilab o1p] - ty0
set xI [expr {-14.3 - $IR0}]
set yI [expr {113.0 - $ty0}]
box values 0 0 0 0
getcell ilfd h child 0 0 parent [U $xI] [U $yI]
# counters: the routed die (DIEAREA of the flow's 6_final.def, beside the GDS),
# lower-left at (xc, yc), 8 um under the prescaler; its pins and met4 supply
# straps are read from the same DEF, so the wiring follows a re-routed block
# as long as each pin stays on the edge the wiring expects
proc def_read {def} {
    set fh [open $def r]; set t [read $fh]; close $fh
    regexp {UNITS DISTANCE MICRONS (\d+)} $t -> u
    regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $t -> x0 y0 x1 y1
    set d [dict create w [expr {($x1 - $x0) / double($u)}] h [expr {($y1 - $y0) / double($u)}] pins {} straps {}]
    set i [string first "\nPINS " $t]; set j [string first "\nEND PINS" $t]
    foreach {- n l a b c e px py} [regexp -all -inline {\n\s*- (\S+) \+ NET [^;]*?\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) N ;} [string range $t $i $j]] {
        set r [lmap {v o} [list $a $px $b $py $c $px $e $py] {expr {($v + $o) / double($u)}}]
        dict set d pins $n [list $l {*}$r]
    }
    # met4 straps of the supplies: {x ybottom width}
    set i [string first "\nSPECIALNETS " $t]; set j [string first "\nEND SPECIALNETS" $t]
    regsub -all {\n\s*- } [string range $t $i $j] \x01 sec
    foreach blk [split $sec \x01] {
        if {![regexp {^\s*(VDD|VSS)\s} $blk -> net]} continue
        foreach {- w x ya yb} [regexp -all -inline {met4 (\d+) \+ SHAPE STRIPE \( (\d+) (\d+) \) \( \S+ (\d+) \)} $blk] {
            if {![dict exists $d straps $net]} {
                dict set d straps $net [list [expr {$x / double($u)}] [expr {min($ya, $yb) / double($u)}] [expr {$w / double($u)}]]
            }
        }
    }
    return $d
}
set cdef [def_read [file join [file dirname [file normalize $::env(IVDL_COUNTERS_GDS)]] 6_final.def]]
set CW [dict get $cdef w]; set CH [dict get $cdef h]
# own coordinates of a pin's centre, checked against the edge the wiring expects
proc cpin {name edge} {
    global cdef CW CH
    if {![dict exists $cdef pins $name]} { error "counters DEF has no pin $name" }
    lassign [dict get $cdef pins $name] l x0 y0 x1 y1
    set ok [dict get [dict create left [expr {$x0 <= 0.001}] right [expr {$x1 >= $CW - 0.001}] top [expr {$y1 >= $CH - 0.001}]] $edge]
    if {!$ok} { error "counters pin $name is not on the $edge edge ($x0 $y0 $x1 $y1): divider_layout.tcl wires it there" }
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $l]
}
foreach n {VDD VSS} { if {![dict exists $cdef straps $n]} { error "counters DEF has no met4 $n strap" } }
set xc 4.0; set yc [expr {-8.0 - $CH}]
box values 0 0 0 0
getcell divider_counters child 0 0 parent [U $xc] [U $yc]
select clear

# ---------------------------------------------------------------- phase bus
# prescaler phase pins (own = top coordinates): Pk at y 41.5 + 21.5k, Nk one um above
proc yP {k} { expr {41.5 + 21.5 * $k} }
proc yN {k} { expr {42.5 + 21.5 * $k} }
set xpad 2.9
# ILFD taps: p_k = o1p o2p o3p o4p o1n o2n o3n o4n; y of its pin, x of the pin's
# centre (mirrored), where the met4 extension starts (on the track)
set taps {o1p o2p o3p o4p o1n o2n o3n o4n}
proc ytap {k} { expr {$::yI + [lindex [ilab [lindex $::taps $k]] 1]} }
set xtap_end [expr {$xI - [lindex [ilab o1p] 0]}]
foreach k {0 1 2 3 4 5 6 7} {
    if {abs($xI - [lindex [ilab [lindex $taps $k]] 0] - $xtap_end) > 0.001} { error "ILFD tap pins not in one column" }
}
# slots: lines at -1.1 - 1.35m (m = 0..7), no shields: neighbours are one phase
# step (45 deg) apart, the outer line 1.2 um clear of the ILFD's VSS lead (x -12.2)
# and the inner one 1.55 um of the prescaler's VDD strap (x 0.8); the phases with
# the longer vertical run (p0..p3: 87 um) nearest the prescaler
set pitch 1.35
array set XL {}
foreach k {0 1 2 3 4 5 6 7} m {0 1 2 3 4 5 6 7} { set XL($k) [expr {-1.1 - $pitch * $m}] }
# stubs: P_k and N_k of one converter row are 1 um apart at the pins and carry
# antiphase taps (p_k, p_(k+4)): weighted 1 - cos 180 = 2 in effective C.  They
# run side by side only over the prescaler's edge (x >= xjog); left of it the P
# stub jogs down and the N stub up by djog (met3), 1 + 2 djog um apart along the
# bus.  yPs / yNs: the stub's y on the bus line.
set xjog -0.3; set djog 1.5
proc yPs {k} { expr {[yP $k] - $::djog} }
proc yNs {k} { expr {[yN $k] + $::djog} }
# geometry per phase: drawn lengths before the tail
set len {}
set tops {}
foreach k {0 1 2 3 4 5 6 7} {
    set ya [yPs $k]; set yb [yNs [expr {($k + 4) % 8}]]
    set lo [expr {min($ya, $yb, [ytap $k])}]; set hi [expr {max($ya, $yb, [ytap $k])}]
    set m4 [expr {$XL($k) - $xtap_end}]
    set m3 [expr {2 * ($xpad - $XL($k) + $djog)}]
    set m2 [expr {$hi - $lo}]
    dict set len $k [list $lo $hi $m2 $m3 $m4]
}
set tmax 0
dict for {k v} $len { lassign $v lo hi m2 m3 m4; set tmax [expr {max($tmax, $m2 + $m3 + $m4)}] }
set ytop 0
foreach k {0 1 2 3 4 5 6 7} {
    lassign [dict get $len $k] lo hi m2 m3 m4
    set tail [expr {$tmax - ($m2 + $m3 + $m4)}]
    set x $XL($k)
    # the line, with its tail above the upper stub
    vw metal2 $x $lo [expr {$hi + $tail}]
    set ytop [expr {max($ytop, $hi + $tail)}]
    # ILFD tap: met4 from the track end to the line, via3 + via2 down
    set yt [ytap $k]
    hw metal4 $yt $xtap_end $x
    v34 $x $yt
    v23v $x $yt
    # stubs to P_k and N_(k+4): via2 on the line, met3 to xjog, the jog, met3 to
    # the pin, via2 on the pin track
    foreach y [list [yP $k] [yN [expr {($k + 4) % 8}]]] ys [list [yPs $k] [yNs [expr {($k + 4) % 8}]]] {
        v23v $x $ys
        hw metal3 $ys [expr {$x - 0.15}] [expr {$xjog + 0.15}]
        vw metal3 $xjog $ys $y
        hw metal3 $y [expr {$xjog - 0.15}] $xpad
        v23h $xpad $y
    }
    # the net's name on the line, between its lower pin stub and the ILFD tap
    # (the tests' planter cuts the line there: the lower pin comes off the phase)
    set ylab [expr {(min([yPs $k], [yNs [expr {($k + 4) % 8}]]) + $yt) / 2.0}]
    box values [U $x] [U $ylab] [U $x] [U $ylab]
    label p$k c metal2
    select clear
    puts [format "PHASE_LEN p%d %.3f met2 %.3f met3 %.3f met4 %.3f tail %.3f" $k [expr {$m2 + $tail + $m3 + $m4}] \
              [expr {$m2 + $tail}] $m3 $m4 $tail]
}

# ---------------------------------------------------------------- supplies
set yVDD [expr {$yc - 3.0}]; set yVSS [expr {$yc - 6.0}]; set ybot [expr {$yc - 8.0}]
set xL [expr {$xI + $IL0 - 1.0}]
set xRt [expr {max(76.0, $xc + $CW + 8.0)}]
hw metal3 $yVDD $xL $xRt 2.0
hw metal4 $yVSS $xL $xRt 2.0
proc to_vdd {x} { v23v $x $::yVDD }
proc to_vss {x} { v23v $x $::yVSS; v34 $x $::yVSS }
# prescaler: logic straps (met2, VDD x 0.8, VSS x 2.0) from their lower end (2.22) down
vw metal2 0.8 [expr {$yVDD - 0.4}] 2.5 0.4
vw metal2 2.0 [expr {$yVSS - 0.4}] 2.5 0.4
to_vdd 0.8; to_vss 2.0
# ILFD (mirrored): VDD rail end (own x -7.725..-7.4, y 17.25), VSS rail (own y 0) inside
# the ring; via1 up, met2 out over the ring; VSS lead met2 at x -12.2, VDD lead met3 at -13.4
on_m1 -7.55 [lindex [ilab VDD] 1] "VDD rail"
on_m1 -8.6 [lindex [ilab VSS] 1] "VSS rail"
set xvI [expr {$xI + 7.55}]; set yvI [expr {$yI + [lindex [ilab VDD] 1]}]
set xsI [expr {$xI + 8.6}];  set ysI [expr {$yI + [lindex [ilab VSS] 1]}]
v12 $xvI $yvI
hw metal2 $yvI [expr {$xvI - 0.16}] -13.4 0.3
v23v -13.4 $yvI
vw metal3 -13.4 $yVDD [expr {$yvI + 0.26}] 0.6
v12 $xsI $ysI
hw metal2 $ysI [expr {$xsI - 0.16}] -12.05 0.3
vw metal2 -12.2 [expr {$yVSS - 0.4}] [expr {$ysI + 0.15}] 0.6
to_vss -12.2
# counters: met4 straps (DEF: x, lower end, width; 18.63 / 5.2 / 1.6 VSS and
# 32.2 / 7.92 / 1.6 VDD in the reference) extended down to the rails
lassign [dict get $cdef straps VSS] sx sy sw
R metal4 [expr {$xc + $sx - $sw/2}] [expr {$yVSS - 1.0}] [expr {$xc + $sx + $sw/2}] [expr {$yc + $sy + 0.5}]
lassign [dict get $cdef straps VDD] dx dy dw
R metal4 [expr {$xc + $dx - $dw/2}] [expr {$yVDD - 1.0}] [expr {$xc + $dx + $dw/2}] [expr {$yc + $dy + 0.5}]
foreach o {-0.45 0.45} { C via3 [expr {$xc + $dx + $o}] $yVDD 0.32 0.32 }

# ---------------------------------------------------------------- logic wiring
# prescaler pins (bottom edge, met2 stubs y -0.4..0.4)
set xMC 20.93; set xRST 25.53; set xFCK 30.13
# MC: counters' mc (top edge, met2; own x 24.15 in the reference) -> prescaler MC; met3 at y -3
set xmc [expr {$xc + [lindex [cpin mc top] 0]}]
vw metal2 $xMC -3.0 -0.2
v23v $xMC -3.0
hw metal3 -3.0 $xMC $xmc
v23v $xmc -3.0
vw metal2 $xmc [expr {$yc + $CH - 0.1}] -3.0
R metal2 [expr {$xmc - 0.07}] [expr {$yc + $CH - 0.3}] [expr {$xmc + 0.07}] [expr {$yc + $CH}]
# fck: prescaler OUT -> counters clk (left edge, met3; own y 32.98); met3 at y -5, met2 down at x 3
vw metal2 $xFCK -5.0 -0.2
v23v $xFCK -5.0
hw metal3 -5.0 3.0 $xFCK
v23v 3.0 -5.0
set yclk [expr {$yc + [lindex [cpin clk left] 1]}]
vw metal2 3.0 $yclk -5.0
v23v 3.0 $yclk
hw metal3 $yclk 3.0 [expr {$xc + 0.4}]
# S0..S2: counters' left edge (met3; own y 22.1 20.74 23.46) -> met2 down to the
# bottom edge; the lowest pin takes the line nearest the block, so no stub
# crosses another line's via
set pinx {}
set sl [lsort -real -index 1 [lmap i {0 1 2} {list S$i [lindex [cpin s\[$i\] left] 1]}]]
foreach e $sl x {-0.5 -1.3 -2.1} {
    lassign $e name own
    set y [expr {$yc + $own}]
    hw metal3 $y $x [expr {$xc + 0.4}]
    v23v $x $y
    vw metal2 $x $ybot $y
    dict set pinx $name $x
}
# reset inverter row (tap + inv_2, kit cells), right of the counters, its output
# (Y contact 2.0 um above the row) level with rst_n (right edge, own y 18.02)
set yrst [expr {$yc + [lindex [cpin rst_n right] 1]}]
set xt [expr {$xc + $CW + 2.0}]; set yr [expr {$yrst - 2.0}]
box values 0 0 0 0
getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent [U $xt] [U $yr]
getcell sky130_fd_sc_hd__inv_2 child 0 0 parent [U [expr {$xt + 0.46}]] [U $yr]
select clear
set xi [expr {$xt + 0.46}]
# A (li 0.105..0.435 x 1.075..1.325): mcon, met1, via1 -> met2 right to the RST line
set xA [expr {$xi + 0.27}]; set yA [expr {$yr + 1.2}]
C mcon $xA $yA 0.17 0.17
C metal1 $xA $yA 0.29 0.35
v12 $xA $yA
set xRl [expr {$xt + 2.3}]
hw metal2 $yA [expr {$xA - 0.16}] $xRl 0.3
# Y (li column 0.605..0.855, up to y 2.465): mcon, met1, via1, via2 -> met3 left to rst_n
set xY [expr {$xi + 0.73}]; set yY [expr {$yr + 2.0}]
C mcon $xY $yY 0.17 0.17
C metal1 $xY $yY 0.29 0.35
v12 $xY $yY
C metal2 $xY $yY 0.32 0.5
v23h $xY $yY
hw metal3 $yY [expr {$xc + $CW - 0.4}] $xY
# RST: the line at x 58.3 from the bottom edge up to y -2, met3 left to the prescaler's RST
vw metal2 $xRl $ybot -2.0
v23v $xRl -2.0
hw metal3 -2.0 $xRST $xRl
v23v $xRST -2.0
vw metal2 $xRST -2.0 -0.2
dict set pinx RST $xRl
# OUT: counters' out (right edge, met3; own y 16.66) -> met3 right, met2 down
set yout [expr {$yc + [lindex [cpin out right] 1]}]
if {$yout > $yrst - 0.8} { error "counters out (y $yout) not below rst_n (y $yrst): divider_layout.tcl wires out under the reset inverter" }
set xo [expr {$xc + $CW + 0.6}]
hw metal3 $yout [expr {$xc + $CW - 0.4}] $xo
v23v $xo $yout
vw metal2 $xo $ybot $yout
dict set pinx OUT $xo
# inverter row supplies: VPWR (met1, y yr+2.72) and VGND (y yr) extended left, leads down
set xp [expr {$xc + $CW + 1.2}]; set xg [expr {$xc + $CW + 1.8}]
hw metal1 [expr {$yr + 2.72}] [expr {$xp - 0.2}] $xt 0.48
hw metal1 $yr [expr {$xg - 0.2}] $xt 0.48
v12 $xp [expr {$yr + 2.72}]
vw metal2 $xp [expr {$yVDD - 0.4}] [expr {$yr + 2.72}] 0.3
to_vdd $xp
v12 $xg $yr
vw metal2 $xg [expr {$yVSS - 0.4}] $yr 0.3
to_vss $xg
# RF: ILFD pins (met2; own x 39.15 RFP, 27.6 RFN at y -6.2), mirrored, straight down
foreach name {RFP RFN} {
    lassign [ilab $name] ox oy
    set x [expr {$xI - $ox}]
    vw metal2 $x $ybot [expr {$yI + $oy}]
    puts [format "RF_LEN %s %.3f met2 (from the ILFD pin down to the bottom edge)" $name [expr {$yI + $oy - $ybot}]]
    dict set pinx $name $x
}

# internal nets named as in divider.spice (on this cell's own wiring)
foreach {name x y layer} [list MC [expr {($xMC + $xmc) / 2}] -3.0 metal3 FCK 10.0 -5.0 metal3 \
                              RSTN [expr {$xc + $CW + 1.0}] $yY metal3] {
    box values [U $x] [U $y] [U $x] [U $y]
    label $name c $layer
    select clear
}

# ---------------------------------------------------------------- pins
# order of divider.sym: VDD VSS RFP RFN S0 S1 S2 RST OUT
set idx 0
proc pin {name layer x y w h} {
    global idx
    C $layer $x $y $w $h
    box values [U [expr {$x - $w/2.0}]] [U [expr {$y - $h/2.0}]] [U [expr {$x + $w/2.0}]] [U [expr {$y + $h/2.0}]]
    label $name c $layer
    port make [incr idx]
    select clear
}
pin VDD metal3 [expr {$xL + 1.0}] $yVDD 2.0 2.0
pin VSS metal4 [expr {$xL + 1.0}] $yVSS 2.0 2.0
foreach n {RFP RFN S0 S1 S2 RST OUT} {
    pin $n metal2 [dict get $pinx $n] [expr {$ybot + 0.3}] 0.3 0.6
}
save divider
select top cell
puts "DIVIDER_BBOX [lmap v [box values] {expr {$v / 200.0}}]"
puts "LAYOUT_DONE"
quit -noprompt

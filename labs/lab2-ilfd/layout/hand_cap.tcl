# hand_cap.tcl -- an independent hand count of one net's wiring capacitance, to check
# the extractor (issue 14, item 3): the ILFD ring node o1p against its total C in the
# C-only netlist of the flat extraction (lib/rcx.tcl: ivdl::rcx::net_caps).
#
#   tclsh labs/lab2-ilfd/layout/hand_cap.tcl ?-magdir DIR? ?-cell ilfd? ?-net o1p?
#         ?-conly FILE? ?-refnet NET? ?-work DIR? ?-tol 0.15?
#
# Defaults: the .mag files of `flow.tcl signoff` (build/lab2/signoff/magic/check), the
# C-only netlist beside them (../rc/CELL_rc_conly.spice), -refnet = -net (the net whose
# C-only figure is compared; another one only to prove the check can fail).  Prints one
# HAND_CAP line per layer, HAND_CAP_TOTAL, and "HAND_CAP PASS|FAIL"; exit 0 within tol,
# 1 outside, 2 on an error (HAND_CAP ERROR).  Writes only in -work (default
# MAGDIR/../handcap_NET).
#
# Geometry (hand_cap_magic.tcl, Magic in batch with the kit's magicrc): the cell
# flattened, `goto` the net's label, `select net`, `select save` -> hc_net.mag; the
# selection deleted -> hc_other.mag (every other conductor).  Each layer's area and
# perimeter is that of the union of the rectangles of its types.
# Coefficients: the extract section of the kit's tech file, for the style Magic runs
# (ngspice(), `units microns`: aF/um^2 and aF/um): defaultareacap, defaultperimeter,
# defaultsidewall (k, offset), defaultoverlap, sidehalo, height; a layer's types are
# Magic's own expansion of the statement's type list (`tech layers allm1`).
#
# What is counted, and why.  The C-only figure is the node's whole C: to the substrate
# (VSS) and the n-well (VDD) under it, and every coupling to other nets (for o1p:
# 7.5 fF to o2p alone, its neighbour track).  The plain count, area*Ca + perimeter*Cp of
# each layer to the substrate as if the wire were alone, gives 15.3 of 23.9 fF (0.64):
# it misses the coupling to the neighbours, and it gives every edge its whole fringe to
# the substrate although a close neighbour takes most of it.  Adding the neighbours'
# sidewall C to the plain count would count those field lines twice (about 1.3x).  So
# the hand count is the node's total C, each part once:
#   sub     area with nothing under it (down to the wells): area C to the substrate/well
#   below   area over another net's conductor: the tech's overlap C (the nearest
#           conductor under each part takes it; under this net's own wire: nothing)
#   above   area under another net's conductor (nearest above, nothing between)
#   side    each part of the outline facing another net's wire of the same layer within
#           sidehalo at distance s: k*length/(s+offset) (the tech's sidewall law)
#   fringe  the perimeter C to the substrate, times (2/pi)*atan(s/h) where something of
#           the same layer (any net) faces the edge at s, h the layer's height above the
#           substrate (tech `height`): the charge a line edge at height h induces on a
#           ground plane falls off as h/(x^2+h^2), the neighbour takes what would land
#           beyond s.  At s = sidehalo (8 um) this plus the sidewall C is within a few %
#           of the whole fringe, so the cut at the halo does not jump.
# Not counted: fringe to conductors of other layers beside or above an edge (Magic's
# sideoverlap; it mostly replaces fringe that is counted to the substrate here), and the
# diffusion of the net's drains and its gate area (the device models carry those; the
# tech file gives them no parasitic C, so the extraction does not count them either).
# Result on the reference ILFD: o1p 23.3 fF by hand vs 23.9 fF C-only (0.975);
# the other phases, RF and bias nets 0.89..0.98 (the hand count a little low: the
# cross-layer fringe it leaves out).
set ::ivdl_hc_here [file dirname [file normalize [info script]]]
lappend auto_path [file join $::ivdl_hc_here .. .. .. lib]
package require ivdl

namespace eval ivdl::handcap {
    variable here $::ivdl_hc_here
}

# The extract section of a Magic tech file: the statements that apply to one style
# (name and variant, e.g. ngspice and "()").  Returns a dict:
#   units   microns | lambda
#   stmts   {{keyword arg ...} ...} in file order
proc ivdl::handcap::tech_extract {techfile style variant} {
    set fh [open $techfile r]; set t [read $fh]; close $fh
    set in 0; set cur ""; set vars {*}; set units lambda; set stmts {}
    set styles {}
    foreach line [split $t \n] {
        regsub {#.*$} $line "" line
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [lindex $w 0]
        if {!$in} { if {$k eq "extract" && [llength $w] == 1} { set in 1 }; continue }
        if {$k eq "end"} break
        switch -- $k {
            style {
                set cur [lindex $w 1]; lappend styles $cur
                set vars {*}
                continue
            }
            variants { set vars [split [lindex $w 1] ,]; continue }
        }
        if {$cur ne $style} continue
        if {$vars ne "*" && $variant ne "*" && $variant ni $vars} continue
        if {$k eq "units"} { set units [lindex $w 1]; continue }
        lappend stmts $w
    }
    if {$style ni $styles} { error "extract style $style not in [file tail $techfile] (styles: $styles)" }
    return [dict create units $units stmts $stmts]
}

# Run Magic on MAGDIR/CELL.mag: flatten, select NET, save its geometry (hand_cap_magic.tcl).
proc ivdl::handcap::magic_net {work magdir cell net aliases} {
    variable here
    lassign [ivdl::eda::magic $work [file join $here hand_cap_magic.tcl] \
                 [dict create HC_MAGDIR [file normalize $magdir] HC_CELL $cell HC_NET $net \
                      HC_OUTDIR [file normalize $work] HC_ALIASES $aliases] 300] code text
    if {[regexp -line {^HC_ERROR (.*)$} $text -> why]} { error "Magic: $why" }
    if {![regexp -line {^HC_DONE} $text]} { error "Magic did not finish (exit $code, see [file join $work magic.log])" }
    set d [dict create]
    regexp -line {^HC_SCALE (\S+)} $text -> s; dict set d scale $s
    regexp -line {^HC_LAMBDA (\S+)} $text -> s; dict set d lambda $s
    regexp -line {^HC_LABEL (.*)$} $text -> s; dict set d label $s
    set st ""
    regexp {The current style is "([^"(]+)\(([^)]*)\)"} $text -> sn sv
    dict set d style [list $sn ($sv)]
    dict set d canon {}
    foreach {- a b} [regexp -all -inline -line {^HC_CANON (\S+) (\S+)$} $text] { dict set d canon $a $b }
    dict set d alias {}
    foreach {- a b} [regexp -all -inline -line {^HC_ALIAS (\S+): ?(.*)$} $text] { dict set d alias $a $b }
    return $d
}

# Rectangles of a .mag file: dict type -> {{x1 y1 x2 y2} ...}; labels {{type x1 y1 x2 y2 text}}
proc ivdl::handcap::read_mag {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    set rects [dict create]; set labels {}; set ty ""
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>$} $line -> ty]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$ty ni {checkpaint}} { dict lappend rects $ty [list $a $b $c $e] }
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \S+ (.*)$} $line -> lt a b c e txt]} {
            lappend labels [list $lt $a $b $c $e $txt]
        }
    }
    return [dict create rects $rects labels $labels]
}

# The grid over the distinct x and y edges of rectangles: {xs ys cells}, cells a
# flat list {i,j 1 ...} of the grid cells inside the union (for `array set`).
proc ivdl::handcap::grid {rects} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r a b c e; lappend xs $a $c; lappend ys $b $e }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xi {}; set i 0; foreach x $xs { dict set xi $x $i; incr i }
    set yi {}; set i 0; foreach y $ys { dict set yi $y $i; incr i }
    array set in {}
    foreach r $rects {
        lassign $r a b c e
        for {set i [dict get $xi $a]} {$i < [dict get $xi $c]} {incr i} {
            for {set j [dict get $yi $b]} {$j < [dict get $yi $e]} {incr j} { set in($i,$j) 1 }
        }
    }
    return [list $xs $ys [array get in]]
}

# Area and perimeter of the union of rectangles (coordinate units): a grid over the
# distinct x and y edges, each cell in or out; the perimeter is every cell side
# between an inside cell and an outside one.
proc ivdl::handcap::union_ap {rects} {
    if {![llength $rects]} { return {0 0} }
    lassign [grid $rects] xs ys cells
    array set in $cells
    set area 0; set per 0
    foreach k [array names in] {
        lassign [split $k ,] i j
        set w [expr {[lindex $xs [expr {$i+1}]] - [lindex $xs $i]}]
        set h [expr {[lindex $ys [expr {$j+1}]] - [lindex $ys $j]}]
        incr area [expr {$w * $h}]
        if {![info exists in([expr {$i-1}],$j)]} { incr per $h }
        if {![info exists in([expr {$i+1}],$j)]} { incr per $h }
        if {![info exists in($i,[expr {$j-1}])]} { incr per $w }
        if {![info exists in($i,[expr {$j+1}])]} { incr per $w }
    }
    return [list $area $per]
}


# ---- rectangles {x1 y1 x2 y2}
proc ivdl::handcap::rect_and {a b} {
    lassign $a a1 b1 c1 d1; lassign $b a2 b2 c2 d2
    set x1 [expr {max($a1,$a2)}]; set y1 [expr {max($b1,$b2)}]
    set x2 [expr {min($c1,$c2)}]; set y2 [expr {min($d1,$d2)}]
    if {$x1 >= $x2 || $y1 >= $y2} { return "" }
    return [list $x1 $y1 $x2 $y2]
}
# a minus b: up to four rectangles
proc ivdl::handcap::rect_minus {a b} {
    set i [rect_and $a $b]
    if {$i eq ""} { return [list $a] }
    lassign $a x1 y1 x2 y2; lassign $i u1 v1 u2 v2
    set out {}
    if {$v1 > $y1} { lappend out [list $x1 $y1 $x2 $v1] }
    if {$v2 < $y2} { lappend out [list $x1 $v2 $x2 $y2] }
    if {$u1 > $x1} { lappend out [list $x1 $v1 $u1 $v2] }
    if {$u2 < $x2} { lappend out [list $u2 $v1 $x2 $v2] }
    return $out
}
proc ivdl::handcap::rect_area {r} { lassign $r a b c d; expr {($c-$a)*($d-$b)} }

# The boundary of the union of rectangles as merged edge segments
# {dir coord lo hi}: dir E/W (a vertical edge at x=coord from y=lo to hi, the outside
# towards +x / -x) or N/S (horizontal edge at y=coord, the outside towards +y / -y).
proc ivdl::handcap::union_edges {rects} {
    if {![llength $rects]} { return {} }
    lassign [grid $rects] xs ys cells
    array set in $cells
    set seg [dict create]
    foreach k [array names in] {
        lassign [split $k ,] i j
        set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]
        set y0 [lindex $ys $j]; set y1 [lindex $ys [expr {$j+1}]]
        if {![info exists in([expr {$i-1}],$j)]} { dict lappend seg [list W $x0] [list $y0 $y1] }
        if {![info exists in([expr {$i+1}],$j)]} { dict lappend seg [list E $x1] [list $y0 $y1] }
        if {![info exists in($i,[expr {$j-1}])]} { dict lappend seg [list S $y0] [list $x0 $x1] }
        if {![info exists in($i,[expr {$j+1}])]} { dict lappend seg [list N $y1] [list $x0 $x1] }
    }
    set out {}
    dict for {key ivs} $seg {
        set ivs [lsort -integer -index 0 $ivs]
        lassign [lindex $ivs 0] lo hi
        foreach iv [lrange $ivs 1 end] {
            lassign $iv a b
            if {$a <= $hi} { set hi [expr {max($hi,$b)}] } else { lappend out [list {*}$key $lo $hi]; set lo $a; set hi $b }
        }
        lappend out [list {*}$key $lo $hi]
    }
    return $out
}

# Intervals {{lo hi} ...} minus [a,b]
proc ivdl::handcap::iv_minus {ivs a b} {
    set out {}
    foreach iv $ivs {
        lassign $iv lo hi
        if {$b <= $lo || $a >= $hi} { lappend out $iv; continue }
        if {$a > $lo} { lappend out [list $lo $a] }
        if {$b < $hi} { lappend out [list $b $hi] }
    }
    return $out
}
proc ivdl::handcap::iv_len {ivs} { set s 0; foreach iv $ivs { incr s [expr {[lindex $iv 1]-[lindex $iv 0]}] }; return $s }

# What faces an edge {dir coord lo hi} from outside, nearest first, within halo
# (coordinate units), among rects {{x1 y1 x2 y2 own} ...}: {{distance length own} ...}
# and the length that nothing faces.  A nearer rect hides a farther one.
proc ivdl::handcap::facing {edge rects halo} {
    lassign $edge dir c lo hi
    set cand {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2 own
        switch -- $dir {
            E { set s [expr {$x1 - $c}]; set a $y1; set b $y2 }
            W { set s [expr {$c - $x2}]; set a $y1; set b $y2 }
            N { set s [expr {$y1 - $c}]; set a $x1; set b $x2 }
            S { set s [expr {$c - $y2}]; set a $x1; set b $x2 }
        }
        if {$s < 0 || $s > $halo || $b <= $lo || $a >= $hi} continue
        lappend cand [list $s $a $b $own]
    }
    set free [list [list $lo $hi]]
    set out {}
    foreach cd [lsort -integer -index 0 $cand] {
        lassign $cd s a b own
        set before [iv_len $free]
        set free [iv_minus $free $a $b]
        set got [expr {$before - [iv_len $free]}]
        if {$got > 0} { lappend out [list $s $got $own] }
        if {![llength $free]} break
    }
    return [list $out [iv_len $free]]
}

# A bin index of rectangles (any list whose first four items are x1 y1 x2 y2): the
# rectangles near a box without scanning all of them.
proc ivdl::handcap::index {rects bin} {
    set ix [dict create]
    set i 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set bx [expr {$x1 / $bin}]} {$bx <= ($x2 - 1) / $bin} {incr bx} {
            for {set by [expr {$y1 / $bin}]} {$by <= ($y2 - 1) / $bin} {incr by} { dict lappend ix $bx,$by $i }
        }
        incr i
    }
    return [list $bin $rects $ix]
}
# the rectangles of an index that touch or come within grow of box {x1 y1 x2 y2}
proc ivdl::handcap::near {index box {grow 0}} {
    lassign $index bin rects ix
    lassign $box x1 y1 x2 y2
    set seen [dict create]
    for {set bx [expr {($x1 - $grow) / $bin}]} {$bx <= ($x2 + $grow) / $bin} {incr bx} {
        for {set by [expr {($y1 - $grow) / $bin}]} {$by <= ($y2 + $grow) / $bin} {incr by} {
            if {[dict exists $ix $bx,$by]} { foreach i [dict get $ix $bx,$by] { dict set seen $i 1 } }
        }
    }
    return [lmap i [dict keys $seen] { lindex $rects $i }]
}

# The type lists of the cap statements, for Magic to expand (HC_ALIASES).
proc ivdl::handcap::type_tokens {te} {
    set toks {}
    foreach s [dict get $te stmts] {
        switch -- [lindex $s 0] {
            defaultareacap - defaultperimeter - defaultsidewall - height { lappend toks [lindex $s 1] }
            defaultoverlap - defaultsideoverlap { lappend toks [lindex $s 1] [lindex $s 3] }
        }
    }
    return [lsort -unique $toks]
}

# The capacitance model of the tech's extract section, in microns and aF:
#   layers   {token {plane P types {...} area aF/um2 perim aF/um side {k offset} bottom um}}
#   overlap  {{top plane types bottomplane bottomtypes aF/um2} ...}
#   planes   {plane ...} bottom first (planeorder)
#   sidehalo um
# Lambda-based tech files (no `units microns`): areas per lambda^2, lengths per lambda,
# converted with um_per_lambda.
proc ivdl::handcap::model {te alias lambda_um} {
    set ex {{tok} { upvar alias alias; if {![dict exists $alias $tok] || [dict get $alias $tok] eq ""} { error "Magic did not expand the type list $tok" }; dict get $alias $tok }}
    set micron [expr {[dict get $te units] eq "microns"}]
    set fa [expr {$micron ? 1.0 : 1.0 / ($lambda_um * $lambda_um)}]
    set fl [expr {$micron ? 1.0 : 1.0 / $lambda_um}]
    set m [dict create layers {} overlap {} planes {} sidehalo 0]
    set order {}
    set pend [dict create]
    foreach s [dict get $te stmts] {
        set k [lindex $s 0]
        switch -- $k {
            planeorder { lappend order [list [lindex $s 1] [lindex $s 2]] }
            sidehalo { dict set m sidehalo [expr {[lindex $s 1] / $fl}] }
            defaultareacap {
                # the short form (types plane value): a conductor's area C to substrate;
                # the long form names the plane it shields (nwell over dnwell): not a net's wiring
                if {[llength $s] != 4} continue
                lassign $s - tok plane v
                set L [dict create plane $plane types [apply $ex $tok] area 0.0 perim 0.0 side {} bottom ""]
                if {[dict exists $pend $tok]} { set L [dict merge $L [dict get $pend $tok]] }
                dict set L area [expr {$v * $fa}]
                dict set m layers $tok $L
            }
            defaultperimeter - defaultsidewall {
                if {[llength $s] < 4} continue
                set tok [lindex $s 1]
                if {$k eq "defaultperimeter"} {
                    set kv [list perim [expr {[lindex $s 3] * $fl}]]
                } else {
                    set off [expr {[llength $s] > 4 ? [lindex $s 4] : 0.0}]
                    # k * length / (s + offset): k in aF per um of length times um of distance
                    set kv [list side [list [lindex $s 3] [expr {$off / $fl}]]]
                }
                # the statements of one layer come in any order
                if {[dict exists $m layers $tok]} { dict set m layers $tok {*}$kv } else { dict set pend $tok {*}$kv }
            }
            defaultoverlap {
                lassign $s - tt tp bt bp v
                dict lappend m overlap [list $tt $tp [apply $ex $tt] $bp [apply $ex $bt] [expr {$v * $fa}]]
            }
            areacap - perimc - overlap - sidewall - sideoverlap {
                error "the extract style uses `$k` statements, which this hand count does not read"
            }
        }
    }
    dict set m planes [lmap p [lsort -integer -index 1 $order] {lindex $p 0}]
    # each conductor's height above the substrate (bottom of the layer, um): `height types bottom thickness`
    dict for {tok L} [dict get $m layers] {
        foreach s [dict get $te stmts] {
            if {[lindex $s 0] ne "height"} continue
            set ht [apply $ex [lindex $s 1]]
            if {[llength [lmap t [dict get $L types] { if {$t ni $ht} continue; set t }]]} {
                dict set m layers $tok bottom [expr {[lindex $s 2] / $fl}]; break
            }
        }
        if {[dict get $m layers $tok bottom] eq ""} { error "no height for $tok in the tech file" }
    }
    return $m
}

# The parts of REM (rectangles of the piece PC) that conductors of another plane cover:
# each rectangle near PC in INDEX whose type has an overlap C in COV takes what it covers
# of what is still uncovered.  Returns {rest hits}: the rectangles left uncovered, and
# one {area own C_per_area} per covered part (own: the conductor is on this net).
proc ivdl::handcap::cover {rem index cov pc} {
    set hits {}
    foreach r [near $index [lrange $pc 0 3]] {
        if {![dict exists $cov [lindex $r 5]]} continue
        set v [dict get $cov [lindex $r 5]]
        set rr [lrange $r 0 3]
        set next {}
        foreach p $rem {
            set i [rect_and $p $rr]
            if {$i eq ""} { lappend next $p; continue }
            lappend hits [list [rect_area $i] [lindex $r 4] $v]
            lappend next {*}[rect_minus $p $rr]
        }
        set rem $next
    }
    return [list $rem $hits]
}

# The hand count.  net, other: read_mag dicts; canon: short name -> canonical type;
# scale: um per coordinate unit; m: model.  Returns a dict per layer token:
#   area perim (um2, um; the layer's union), plain (fF: area*Ca + perim*Cp)
#   c_sub c_below c_above c_fringe c_side (fF; see the header of this file), c (their sum)
proc ivdl::handcap::count {net other canon scale m} {
    set planes [dict get $m planes]
    # typed rectangles per plane: {x1 y1 x2 y2 own type}
    set onplane [dict create]
    dict for {tok L} [dict get $m layers] { }
    set ptypes [dict create]
    dict for {tok L} [dict get $m layers] { foreach t [dict get $L types] { dict lappend ptypes [dict get $L plane] $t } }
    foreach ov [dict get $m overlap] { lassign $ov - tp tt bp bt; foreach t $tt { dict lappend ptypes $tp $t }; foreach t $bt { dict lappend ptypes $bp $t } }
    foreach {src own} [list $net 1 $other 0] {
        dict for {ty rs} [dict get $src rects] {
            set ct [expr {[dict exists $canon $ty] ? [dict get $canon $ty] : $ty}]
            dict for {p ts} $ptypes {
                if {$ct ni $ts} continue
                foreach r $rs { dict lappend onplane $p [list {*}$r $own $ct] }
            }
        }
    }
    set halo [expr {[dict get $m sidehalo] / $scale}]
    # bins of about 2 um
    set idx [dict create]
    dict for {p rs} $onplane { dict set idx $p [index $rs [expr {max(1, int(round(2.0 / $scale)))}]] }
    set a2 [expr {$scale * $scale}]
    set res [dict create]
    dict for {tok L} [dict get $m layers] {
        set P [dict get $L plane]
        set types [dict get $L types]
        set pi [lsearch $planes $P]
        set own {}; set pieces {}
        foreach r [expr {[dict exists $onplane $P] ? [dict get $onplane $P] : {}}] {
            if {![lindex $r 4] || [lindex $r 5] ni $types} continue
            lappend own [lrange $r 0 3]
            # the .mag files write a contact on its own, over the wire it lands on (a
            # local-interconnect contact stacked on a diffusion contact): the pieces of
            # the layer are made disjoint, so that no area is counted twice
            set new [list [lrange $r 0 3]]
            foreach pc $pieces {
                set next {}
                foreach n $new { lappend next {*}[rect_minus $n [lrange $pc 0 3]] }
                set new $next
            }
            foreach n $new { lappend pieces [list {*}$n {*}[lrange $r 4 5]] }
        }
        lassign [union_ap $own] ua up
        set area [expr {$ua * $a2}]; set perim [expr {$up * $scale}]
        set d [dict create area $area perim $perim \
                   plain [expr {($area * [dict get $L area] + $perim * [dict get $L perim]) / 1000.0}] \
                   c 0.0 c_sub 0.0 c_below 0.0 c_above 0.0 c_fringe 0.0 c_side 0.0 a_sub 0.0 a_own 0.0 a_below 0.0 a_above 0.0 \
                   p_free 0.0 p_own 0.0 p_other 0.0]
        if {![llength $own]} { dict set res $tok $d; continue }
        # area: down through the planes below, the first conductor under each part of the
        # layer takes it (overlap C when on another net, none when on this net); what
        # reaches the bottom sees the substrate (area C)
        set as 0.0
        foreach pc $pieces {
            set rem [list [lrange $pc 0 3]]
            for {set q [expr {$pi - 1}]} {$q >= 0 && [llength $rem]} {incr q -1} {
                set Q [lindex $planes $q]
                set cov [dict create]
                foreach ov [dict get $m overlap] {
                    lassign $ov ttok tp - bp bt v
                    if {$ttok ne $tok || $bp ne $Q} continue
                    foreach t $bt { if {![dict exists $cov $t]} { dict set cov $t $v } }
                }
                if {![dict size $cov] || ![dict exists $idx $Q]} continue
                lassign [cover $rem [dict get $idx $Q] $cov $pc] rem hits
                foreach h $hits {
                    lassign $h a mine v
                    set a [expr {$a * $a2}]
                    if {$mine} { dict set d a_own [expr {[dict get $d a_own] + $a}] } else {
                        dict set d a_below [expr {[dict get $d a_below] + $a}]
                        dict set d c_below [expr {[dict get $d c_below] + $a * $v / 1000.0}]
                    }
                }
            }
            foreach p $rem { set as [expr {$as + [rect_area $p] * $a2}] }
        }
        dict set d a_sub $as
        dict set d c_sub [expr {$as * [dict get $L area] / 1000.0}]
        # area seen from above: up through the planes above, the first conductor over each
        # part takes it (overlap C of that layer over this one when on another net)
        foreach pc $pieces {
            set rem [list [lrange $pc 0 3]]
            set pt [lindex $pc 5]
            for {set q [expr {$pi + 1}]} {$q < [llength $planes] && [llength $rem]} {incr q} {
                set Q [lindex $planes $q]
                set cov [dict create]
                foreach ov [dict get $m overlap] {
                    lassign $ov - tp tt bp bt v
                    if {$tp ne $Q || $bp ne $P || $pt ni $bt} continue
                    foreach t $tt { if {![dict exists $cov $t]} { dict set cov $t $v } }
                }
                if {![dict size $cov] || ![dict exists $idx $Q]} continue
                lassign [cover $rem [dict get $idx $Q] $cov $pc] rem hits
                foreach h $hits {
                    lassign $h a mine v
                    if {$mine} continue
                    set a [expr {$a * $a2}]
                    dict set d a_above [expr {[dict get $d a_above] + $a}]
                    dict set d c_above [expr {[dict get $d c_above] + $a * $v / 1000.0}]
                }
            }
        }
        # edges: the nearest conductor of the same layer facing each part of the layer's
        # outline, within the tech's sidehalo.  Another net there couples by the tech's
        # sidewall law k*length/(s+offset); this net's own wire there couples nothing.
        # Either way the neighbour at s takes the fringe field lines that would have reached
        # the substrate beyond s: the substrate keeps the fraction (2/pi)*atan(s/h) of the
        # perimeter C (h: the layer's height above the substrate; the charge a line edge at
        # height h induces on a ground plane falls off as h/(x^2+h^2)).  Nothing facing:
        # the whole perimeter C.
        lassign [dict get $L side] k off
        set h [dict get $L bottom]
        set cp [dict get $L perim]
        set pi2 [expr {2.0 / acos(-1)}]
        foreach e [union_edges $own] {
            lassign $e dir c lo hi
            set box [expr {$dir in {E W} ? [list $c $lo $c $hi] : [list $lo $c $hi $c]}]
            set same [lmap r [near [dict get $idx $P] $box [expr {int(ceil($halo))}]] {
                if {[lindex $r 5] ni $types} continue; lrange $r 0 4 }]
            lassign [facing $e $same $halo] hits free
            set fl [expr {$free * $scale}]
            dict set d p_free [expr {[dict get $d p_free] + $fl}]
            set cf [expr {$fl * $cp}]
            set cs 0.0
            foreach hit $hits {
                lassign $hit s len o
                set s [expr {$s * $scale}]; set len [expr {$len * $scale}]
                set cf [expr {$cf + $len * $cp * $pi2 * atan($s / $h)}]
                if {$o} { dict set d p_own [expr {[dict get $d p_own] + $len}]; continue }
                dict set d p_other [expr {[dict get $d p_other] + $len}]
                if {$k ne ""} { set cs [expr {$cs + $k * $len / ($s + $off)}] }
            }
            dict set d c_fringe [expr {[dict get $d c_fringe] + $cf / 1000.0}]
            dict set d c_side [expr {[dict get $d c_side] + $cs / 1000.0}]
        }
        dict set d c [expr {[dict get $d c_sub] + [dict get $d c_below] + [dict get $d c_above] + [dict get $d c_fringe] + [dict get $d c_side]}]
        dict set res $tok $d
    }
    return $res
}

# Run the hand count of NET and compare it with the C-only figure.  Options (see the
# header): magdir cell net conly refnet work tol.  Returns a dict:
#   layers (count's dict), hand plain conly (fF), ratio, ok, coupling {net fF ...}
#   (the C-only figure split by the other end of each capacitor)
proc ivdl::handcap::run {args} {
    set o [dict create magdir [file join [ivdl::top] build lab2 signoff magic check] cell ilfd net o1p \
               conly "" refnet "" work "" tol 0.15 tech [ivdl::pdk libs.tech magic sky130A.tech]]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $o $k]} { error "hand_cap: unknown option -$k" }
        dict set o $k $v
    }
    set magdir [file normalize [dict get $o magdir]]
    set net [dict get $o net]
    set refnet [expr {[dict get $o refnet] eq "" ? $net : [dict get $o refnet]}]
    set conly [dict get $o conly]
    if {$conly eq ""} { set conly [file join [file dirname $magdir] rc [dict get $o cell]_rc_conly.spice] }
    set work [dict get $o work]
    if {$work eq ""} { set work [file join [file dirname $magdir] handcap_$net] }
    set work [file normalize $work]
    file delete -force $work
    file mkdir $work
    # the tech file's statements for every style first (only to know which type lists
    # Magic must expand); then those of the style Magic runs
    set tf [dict get $o tech]
    set toks {}
    set fh [open $tf r]; set tt [read $fh]; close $fh
    foreach {- st} [regexp -all -inline -line {^\s*style\s+(\S+)} $tt] {
        catch { lappend toks {*}[type_tokens [tech_extract $tf $st *]] }
    }
    set g [magic_net $work $magdir [dict get $o cell] $net [lsort -unique $toks]]
    lassign [dict get $g style] sn sv
    if {$sn eq ""} { error "Magic did not report its extract style" }
    set te [tech_extract $tf $sn $sv]
    set m [model $te [dict get $g alias] [dict get $g lambda]]
    set nm [read_mag [file join $work hc_net.mag]]
    set om [read_mag [file join $work hc_other.mag]]
    # the saved cells' coordinates are Magic's internal units: the net's label must sit
    # where Magic's `goto` put the box
    set lab [lsearch -inline -index 5 [dict get $nm labels] $net]
    if {$lab eq "" || [lrange $lab 1 4] ne [dict get $g label]} {
        error "the label $net in hc_net.mag ([lrange $lab 1 4]) is not where Magic found it ([dict get $g label])"
    }
    set layers [count $nm $om [dict get $g canon] [dict get $g scale] $m]
    set hand 0.0; set plain 0.0
    dict for {tok x} $layers { set hand [expr {$hand + [dict get $x c]}]; set plain [expr {$plain + [dict get $x plain]}] }
    if {$hand <= 0} { error "no wiring of $net measured" }
    set caps [ivdl::rcx::net_caps [ivdl::rcx::parse $conly]]
    if {![dict exists $caps $refnet]} { error "net $refnet has no capacitance in [file tail $conly]" }
    set c [dict get $caps $refnet]
    set coup [dict create]
    foreach cc [dict get [ivdl::rcx::parse $conly] caps] {
        lassign $cc a b ff
        set a [ivdl::rcx::net_of $a]; set b [ivdl::rcx::net_of $b]
        if {$a eq $b || $refnet ni [list $a $b]} continue
        set other [expr {$a eq $refnet ? $b : $a}]
        dict set coup $other [expr {([dict exists $coup $other] ? [dict get $coup $other] : 0.0) + $ff}]
    }
    set ratio [expr {$hand / $c}]
    return [dict create layers $layers hand $hand plain $plain conly $c ratio $ratio \
                ok [expr {abs($ratio - 1.0) <= [dict get $o tol]}] coupling $coup net $net refnet $refnet \
                conly_file $conly tol [dict get $o tol] work $work]
}

# The report: one line per layer, the totals, the verdict line.
proc ivdl::handcap::report {r} {
    puts [format "HAND_CAP %-7s %9s %9s %8s | %7s %7s %7s %7s %7s | %7s" layer "area_um2" "perim_um" "plain" \
              sub below above fringe side "C_fF"]
    dict for {tok x} [dict get $r layers] {
        if {[dict get $x area] == 0} continue
        puts [format "HAND_CAP %-7s %9.3f %9.2f %8.3f | %7.3f %7.3f %7.3f %7.3f %7.3f | %7.3f" $tok \
                  {*}[lmap k {area perim plain c_sub c_below c_above c_fringe c_side c} {dict get $x $k}]]
    }
    set sums {}
    foreach k {c_sub c_below c_above c_fringe c_side} {
        set s 0.0; dict for {tok x} [dict get $r layers] { set s [expr {$s + [dict get $x $k]}] }
        lappend sums $s
    }
    puts [format "HAND_CAP %-7s %9s %9s %8.3f | %7.3f %7.3f %7.3f %7.3f %7.3f | %7.3f" total "" "" [dict get $r plain] {*}$sums [dict get $r hand]]
    set cp [lsort -real -decreasing -stride 2 -index 1 [dict get $r coupling]]
    puts "HAND_CAP C-only [dict get $r refnet] by the other end (fF): [join [lmap {n v} [lrange $cp 0 19] {format {%s %.2f} $n $v}] {, }]"
    puts [format "HAND_CAP plain count (area and perimeter to substrate, as if alone): %.2f fF = %.2f x C-only" \
              [dict get $r plain] [expr {[dict get $r plain] / [dict get $r conly]}]]
    puts [format "HAND_CAP_TOTAL net %s hand %.2f fF, C-only (%s, %s) %.2f fF, ratio %.3f" [dict get $r net] [dict get $r hand] \
              [file tail [dict get $r conly_file]] [dict get $r refnet] [dict get $r conly] [dict get $r ratio]]
    puts [format "HAND_CAP %s hand count within %.0f %% of the C-only figure" [expr {[dict get $r ok] ? "PASS" : "FAIL"}] \
              [expr {100 * [dict get $r tol]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] % 2} { puts stderr "usage: tclsh hand_cap.tcl ?-magdir DIR? ?-cell C? ?-net N? ?-conly FILE? ?-refnet N? ?-work DIR? ?-tol 0.15?"; exit 2 }
    if {[catch {ivdl::handcap::run {*}$::argv} r]} { puts "HAND_CAP ERROR $r"; exit 2 }
    ivdl::handcap::report $r
    exit [expr {[dict get $r ok] ? 0 : 1}]
}

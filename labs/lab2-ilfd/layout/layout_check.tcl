# layout_check.tcl -- proves that the ILFD array has its dummies and its guard ring
# (brief, use case 2: "A layout check confirms the dummies and the guard ring are present").
#
#   IVDL_MAGDIR=/abs/dir IVDL_CELL=ilfd IVDL_LVS_SPICE=/abs/ilfd_lvs.spice \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab2-ilfd/layout/layout_check.tcl
#
# IVDL_MAGDIR holds the array's .mag files (only read); IVDL_LVS_SPICE is the array's
# hierarchical extraction (ext2spice hierarchy on), where every leaf instance is one
# X line with its nets.  Optional: IVDL_LEAF (default delaycell).
#
# Checks (one "LAYOUT_CHECK PASS|FAIL what" line each; the last line is
# "LAYOUT_CHECK_VERDICT match|mismatch"):
#   dummies  the leaf instances sorted by x: the two outermost are dummies, tied as
#            designed (OUTP OUTN VBP on VDD; INP INN CPP CPN RFP RFN VBN on VSS), and
#            the cells between them are exactly 4 cells forming one ring (each cell's
#            INP/INN are the OUTP/OUTN of another inner cell, straight or crossed,
#            and following them visits all 4), with their CPP/CPN on their own outputs
#   ring     the p-tap (psubdiff) painted in the array cell itself encloses every
#            subcell: a flood fill from the first ring cell, over the plane with the
#            p-tap as walls, never reaches the outside and reaches every subcell
#   vss      that p-tap ring is on the same net as the VSS port (Magic `select net`)

set magdir [file normalize $::env(IVDL_MAGDIR)]
set cell   $::env(IVDL_CELL)
set lvs    [file normalize $::env(IVDL_LVS_SPICE)]
set leaf   [expr {[info exists ::env(IVDL_LEAF)] && $::env(IVDL_LEAF) ne "" ? $::env(IVDL_LEAF) : "delaycell"}]
set leafpins {VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP}
set dummy_ties {OUTP VDD OUTN VDD VBP VDD INP VSS INN VSS CPP VSS CPN VSS RFP VSS RFN VSS VBN VSS VDD VDD VSS VSS}

set ::fails 0
proc result {ok what} {
    if {!$ok} { incr ::fails }
    puts "LAYOUT_CHECK [expr {$ok ? "PASS" : "FAIL"}] $what"
}

# ---------------------------------------------------------------- the .mag of the array
set fh [open [file join $magdir $cell.mag] r]; set mag [read $fh]; close $fh
set f 1
if {[regexp -line {^magscale (\d+) (\d+)} $mag -> ma mb]} { set f [expr {2*$ma/$mb}] }
set taps {}
set uses {}
set layer ""
set cur ""
foreach line [split $mag \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { set cur ""; continue }
    if {[regexp {^use (\S+) +(\S+)} $line -> cname iname]} { set cur [list $cname $iname]; set layer ""; continue }
    if {$cur ne "" && [regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d e g]} {
        lappend cur [list $a $b $c $d $e $g]; continue
    }
    if {$cur ne "" && [regexp {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        # instance bbox in the parent = transform applied to the child's box
        lassign [lindex $cur 2] a b c d e g
        set xs {}; set ys {}
        foreach {x y} [list $x0 $y0 $x1 $y1 $x0 $y1 $x1 $y0] {
            lappend xs [expr {($a*$x + $b*$y + $c)*$f}]
            lappend ys [expr {($d*$x + $e*$y + $g)*$f}]
        }
        lappend uses [dict create cell [lindex $cur 0] name [lindex $cur 1] \
            bb [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]]
        set cur ""; continue
    }
    if {$layer in {psubdiff psubdiffcont} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
        lappend taps [list [expr {$a*$f}] [expr {$b*$f}] [expr {$c*$f}] [expr {$d*$f}]]
    }
}
# own subcells (not kit device cells placed directly in the array)
set subs {}
foreach u $uses { if {![string match sky130_fd_pr__* [dict get $u cell]]} { lappend subs $u } }
set leaves {}
foreach u $subs { if {[dict get $u cell] eq $leaf} { lappend leaves $u } }
set leaves [lsort -real -command {apply {{a b} {
    expr {[lindex [dict get $a bb] 0] - [lindex [dict get $b bb] 0]}}}} $leaves]
puts "LAYOUT_CHECK_INFO [llength $leaves] $leaf instances by x: [lmap u $leaves {dict get $u name}]"

# ---------------------------------------------------------------- nets of each instance
set fh [open $lvs r]; set net [read $fh]; close $fh
regsub -all {\n\+} $net " " net
set conn {}
set in_top 0
foreach line [split $net \n] {
    if {[regexp -nocase "^\\.subckt $cell\\M" $line]} { set in_top 1; continue }
    if {[regexp -nocase {^\.ends} $line]} { set in_top 0; continue }
    if {$in_top && [regexp {^X(\S+)\s+(.*)$} $line -> iname rest]} {
        set w [regexp -all -inline {\S+} $rest]
        if {[lindex $w end] eq $leaf} { dict set conn $iname [lrange $w 0 end-1] }
    }
}
proc pinnet {iname pin} {
    if {![dict exists $::conn $iname]} { return "" }
    return [lindex [dict get $::conn $iname] [lsearch -exact $::leafpins $pin]]
}

# ---------------------------------------------------------------- dummies and the ring
set ok 1
set why {}
if {[llength $leaves] < 6} {
    set ok 0; lappend why "[llength $leaves] leaf instances (4 ring cells + 2 dummies needed)"
} else {
    foreach end [list [lindex $leaves 0] [lindex $leaves end]] side {left right} {
        set n [dict get $end name]
        if {![dict exists $conn $n]} { set ok 0; lappend why "$side end $n not in the extracted netlist"; continue }
        foreach {p want} $dummy_ties {
            if {[pinnet $n $p] ne $want} {
                set ok 0; lappend why "$side end $n is not a dummy: $p on [pinnet $n $p], not $want"
            }
        }
    }
    set inner [lrange $leaves 1 end-1]
    set names [lmap u $inner {dict get $u name}]
    if {[llength $inner] != 4} { set ok 0; lappend why "[llength $inner] cells between the dummies (4 expected)" }
    set outs {}
    foreach n $names {
        set op [pinnet $n OUTP]; set on [pinnet $n OUTN]
        if {$op in {VDD VSS ""} || $on in {VDD VSS ""} || $op eq $on} { set ok 0; lappend why "$n outputs $op/$on are not ring nodes"; continue }
        if {[pinnet $n CPP] ne $op || [pinnet $n CPN] ne $on} { set ok 0; lappend why "$n latch pair not on its own outputs" }
        dict set outs $n [list $op $on]
    }
    # follow the ring: cell -> the cell whose outputs drive its inputs
    if {$ok} {
        set drv {}
        foreach n $names {
            set ip [pinnet $n INP]; set in [pinnet $n INN]
            foreach m $names {
                lassign [dict get $outs $m] op on
                if {($ip eq $op && $in eq $on) || ($ip eq $on && $in eq $op)} { dict set drv $n $m }
            }
            if {![dict exists $drv $n]} { set ok 0; lappend why "$n inputs $ip/$in are driven by no ring cell" }
        }
        if {$ok} {
            set visited {}; set n [lindex $names 0]
            for {set k 0} {$k < 4} {incr k} { lappend visited $n; set n [dict get $drv $n] }
            if {[llength [lsort -unique $visited]] != 4 || $n ne [lindex $names 0]} {
                set ok 0; lappend why "the inner cells do not form one 4-stage ring ($visited)"
            }
        }
    }
}
result $ok "dummies: [expr {$ok ? "[dict get [lindex $leaves 0] name] and [dict get [lindex $leaves end] name] tied off at the ends of the 4-cell ring" : [join $why "; "]}]"

# ---------------------------------------------------------------- guard ring closure
# flood fill on the plane cut by every tap rectangle edge and every subcell box
proc inside {x y r} { lassign $r a b c d; expr {$x > $a && $x < $c && $y > $b && $y < $d} }
set ringok 1
set ringwhy ""
if {![llength $subs]} {
    set ringok 0; set ringwhy "no subcells"
} elseif {![llength $taps]} {
    set ringok 0; set ringwhy "no p-tap painted in $cell (guard ring missing)"
} else {
    set xs {}; set ys {}
    foreach r [concat $taps [lmap u $subs {dict get $u bb}]] {
        lassign $r a b c d; lappend xs $a $c; lappend ys $b $d
    }
    set X0 [expr {[tcl::mathfunc::min {*}$xs] - 100}]; set X1 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
    set Y0 [expr {[tcl::mathfunc::min {*}$ys] - 100}]; set Y1 [expr {[tcl::mathfunc::max {*}$ys] + 100}]
    set xs [lsort -integer -unique [concat $xs $X0 $X1]]
    set ys [lsort -integer -unique [concat $ys $Y0 $Y1]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    # blocked grid cells (centre inside a tap rectangle)
    array set wall {}
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach r $taps { if {[inside $cx $cy $r]} { set wall($i,$j) 1; break } }
        }
    }
    proc cellof {v list} {
        set k 0
        while {$k < [llength $list] - 2 && [lindex $list $k+1] <= $v} { incr k }
        return $k
    }
    lassign [dict get [lindex $subs 0] bb] a b c d
    set start [list [cellof [expr {($a+$c)/2}] $xs] [cellof [expr {($b+$d)/2}] $ys]]
    array set seen {}
    set todo [list $start]; set seen([join $start ,]) 1
    set escaped 0
    while {[llength $todo]} {
        set todo [lassign $todo p]
        lassign $p i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { set escaped 1; break }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set q [list [expr {$i+$di}] [expr {$j+$dj}]]
            set k [join $q ,]
            if {[info exists seen($k)] || [info exists wall($k)]} continue
            set seen($k) 1
            lappend todo $q
        }
    }
    if {$escaped} {
        set ringok 0; set ringwhy "the p-tap ring is open: the inside of the array reaches the outside"
    } else {
        foreach u $subs {
            lassign [dict get $u bb] a b c d
            set k "[cellof [expr {($a+$c)/2}] $xs],[cellof [expr {($b+$d)/2}] $ys]"
            if {![info exists seen($k)]} { set ringok 0; set ringwhy "[dict get $u name] is not inside the ring" }
        }
    }
}
result $ringok "guard ring: [expr {$ringok ? "closed p-tap ring around all [llength $subs] subcells" : $ringwhy}]"

# ---------------------------------------------------------------- ring on VSS
set vssok 0
set vsswhy "no ring"
if {$ringok} {
    cd $magdir
    load $cell
    units internal
    select clear
    # a point on the outermost tap rectangle (the ring itself, not a cell's own tap)
    set best ""
    foreach r $taps {
        lassign $r a b c d
        if {$best eq "" || $a < [lindex $best 0]} { set best $r }
    }
    lassign $best a b c d
    set x [expr {($a + $c) / 2}]; set y [expr {($b + $d) / 2}]
    box values $x $y [expr {$x+1}] [expr {$y+1}]
    select net
    set labs [lsort -unique [lmap l [lindex [what -list] 1] {lindex $l 0}]]
    select clear
    if {"VSS" in $labs} { set vssok 1; set vsswhy "" } else { set vsswhy "ring net carries labels {$labs}, not VSS" }
}
result $vssok "guard ring on VSS[expr {$vssok ? "" : ": $vsswhy"}]"
puts "LAYOUT_CHECK_VERDICT [expr {$::fails ? "mismatch" : "match"}]"
quit -noprompt

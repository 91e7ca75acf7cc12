# layout_delaycell.tcl -- Magic Tcl generator for the leaf cell `delaycell`
# (ring-array ILFD delay cell, lab 1 reference).
#
# Run (from anywhere):
#   IVDL_SIZES=/abs/sizes.tcl IVDL_OUTDIR=/abs/outdir \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         labs/lab1-delaycell/reference/layout_delaycell.tcl
#
# Inputs (environment):
#   IVDL_SIZES   sizes file (default: sizes.tcl beside this script). Either a
#                bare Tcl dict, or a Tcl script that sets a variable holding
#                the dict. Keys M1..M8 MB1 MB2 MT1 MT2 -> {w <TOTAL um> l <um>
#                nf <fingers>}; other keys are ignored.
#   IVDL_OUTDIR  output directory (default: <repo>/build/lab1/layout); receives
#                delaycell.mag, the device cells (sky130_fd_pr__*.mag) and
#                delaycell.gds. Nothing is written into the source tree.
#
# Floorplan (x mirror-symmetric about x=0: left half = OUTN, right = OUTP):
#   top    n-tap strip + VDD rail (met1)
#          PMOS row   M7 M5 | M6 M8        (VBP on met2 track)
#          n-tap strip / nwell edge / p-tap strip, OUTN | OUTP met1 bars
#          pair row   M3 M1 | M2 M4        (INP,CPP to left edge, INN,CPN right; met2)
#          T2L T1 T2R met1 bars, T2 met2 track
#          tail bars (T1 centre, T2 outer), T2 met2 track, T1 met1 stub at x=0
#          tail row   MB2 MT1 | MB1 MT2     (RFN left edge, RFP right edge, VBN; met2)
#   bottom p-tap strip + VSS rail (met1)
#   p-tap ring around the NMOS area, n-tap ring (in nwell) around the PMOS row.
# Devices are kit gencells (guard 0, viagate 0); gates are tied by li bars over
# the poly contacts and a met1 "connector" on the device's outer side.
# All coordinates are Magic internal units (1 = 0.005 um).

set ivdl_here [file dirname [file normalize [info script]]]
set ivdl_repo [file normalize [file join $ivdl_here .. .. ..]]

if {[info exists ::env(IVDL_SIZES)] && $::env(IVDL_SIZES) ne ""} {
    set sizesfile [file normalize $::env(IVDL_SIZES)]
} else {
    set sizesfile [file join $ivdl_here sizes.tcl]
}
if {[info exists ::env(IVDL_OUTDIR)] && $::env(IVDL_OUTDIR) ne ""} {
    set outdir [file normalize $::env(IVDL_OUTDIR)]
} else {
    set outdir [file join $ivdl_repo build lab1 layout]
}
file mkdir $outdir

set devnames {M1 M2 M3 M4 M5 M6 M7 M8 MB1 MB2 MT1 MT2}

# ---------------------------------------------------------------- sizes
proc ivdl_find_sizes {d} {
    if {[catch {dict size $d}]} {return ""}
    set out {}
    dict for {k v} $d {
        set K [string toupper $k]
        if {[lsearch -exact $::devnames $K] >= 0} {dict set out $K $v}
    }
    if {[dict size $out] == 12} {return $out}
    return ""
}
proc ivdl_read_sizes {fn} {
    set fh [open $fn r]; set txt [read $fh]; close $fh
    # 1) the file is a bare dict (comments allowed)
    set body ""
    foreach line [split $txt \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line\n
    }
    set s [ivdl_find_sizes $body]
    if {$s ne ""} {return $s}
    # 2) the file is a script: run it in a child interpreter, look at its vars
    set ip [interp create]
    if {[catch {$ip eval [list source $fn]} err]} {
        interp delete $ip
        error "cannot read sizes file $fn: $err"
    }
    foreach v [$ip eval {info globals}] {
        if {[catch {$ip eval [list set ::$v]} val]} continue
        set s [ivdl_find_sizes $val]
        if {$s ne ""} {interp delete $ip; return $s}
    }
    interp delete $ip
    error "no dict with keys $::devnames in $fn"
}
set sizes [ivdl_read_sizes $sizesfile]
puts "IVDL: sizes from $sizesfile"

# ---------------------------------------------------------------- start
cd $outdir
foreach f [glob -nocomplain [file join $outdir *.mag]] {file delete $f}
foreach f [glob -nocomplain [file join $outdir delaycell.gds]] {file delete $f}
load delaycell -silent
units internal
snap internal
select clear
box values 0 0 0 0

proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [expr {int(round($x1))}] [expr {int(round($y1))}] \
        [expr {int(round($x2))}] [expr {int(round($y2))}]
    paint $layer
}
# centred square / rect
proc C {layer x y hw hh} { R $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }
proc via1at {x y} { C via1 $x $y 26 26 ; C metal1 $x $y 26 32 ; C metal2 $x $y 32 26 }
proc mconat {x y} { C mcon $x $y 17 17 }
proc snap5 {v} { return [expr {round($v / 0.005) * 0.005}] }

# ---------------------------------------------------------------- devices
# parse a .mag file -> dict layer -> list of rects
proc ivdl_parse_mag {fn} {
    set fh [open $fn r]; set txt [read $fh]; close $fh
    set d {}; set layer ""
    # file units: lambda (0.01 um) unless "magscale a b" -> internal = 2a/b
    set f 2
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> ma mb]} {set f [expr {2*$ma/$mb}]}
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$layer ne "checkpaint"} {dict lappend d $layer [list [expr {$a*$f}] [expr {$b*$f}] [expr {$c*$f}] [expr {$e*$f}]]}
        }
    }
    return $d
}

# Place device NAME (gencell) with its centre at the origin and learn its
# geometry from the generated cell (strip and gate-contact positions, relative
# to the device centre). side L/R = side of the gate connector.
proc gen_dev {name type side} {
    global sizes
    set p [dict get $sizes $name]
    set nf [expr {int([dict get $p nf])}]
    set wf [snap5 [expr {double([dict get $p w]) / $nf}]]
    set l  [snap5 [dict get $p l]]
    box values 0 0 0 0
    # ivdl_dev makes the gencell hash unique per device: regenerating an
    # identical gencell in batch mode fails ("exact copy of itself").
    magic::gencell sky130::sky130_fd_pr__${type} X$name ivdl_dev $name \
        w $wf l $l nf $nf m 1 guard 0 topc 1 botc 1 viagate 0 viasrc 100 viadrn 100
    set child [instance list celldef X$name]
    writeall force $child
    select clear
    set g [ivdl_parse_mag [file join [pwd] $child.mag]]
    set bb {1e9 1e9 -1e9 -1e9}
    dict for {ly rs} $g {
        foreach r $rs {
            lassign $r a b c e
            lassign $bb A B Cc E
            set bb [list [expr {min($A,$a)}] [expr {min($B,$b)}] [expr {max($Cc,$c)}] [expr {max($E,$e)}]]
        }
    }
    set strips {}
    foreach r [dict get $g viali] {
        lassign $r a b c e
        lappend strips [list [expr {($a+$c)/2}] $b $e]
    }
    set strips [lsort -integer -index 0 $strips]
    set ptop {}; set pbot {}
    foreach r [dict get $g polycont] {
        if {[lindex $r 1] > 0} {lappend ptop $r} else {lappend pbot $r}
    }
    set dl 1e9; set dr -1e9
    foreach ly {ndiff pdiff ndiffc pdiffc} {
        if {![dict exists $g $ly]} continue
        foreach r [dict get $g $ly] {
            set dl [expr {min($dl, [lindex $r 0])}]
            set dr [expr {max($dr, [lindex $r 2])}]
        }
    }
    set ns [llength $strips]
    set A {}; set B {}
    for {set k 0} {$k < $ns} {incr k} {
        set kk [expr {$side eq "L" ? $k : $ns - 1 - $k}]
        if {$kk % 2 == 0} {lappend A [lindex $strips $k 0]} else {lappend B [lindex $strips $k 0]}
    }
    set x0 [lindex $strips 0 0]; set xN [lindex $strips end 0]
    if {$side eq "L"} {set xc [expr {$x0 - 79}]} else {set xc [expr {$xN + 79}]}
    set yt [expr {([lindex $ptop 0 1] + [lindex $ptop 0 3]) / 2}]
    set yb [expr {([lindex $pbot 0 1] + [lindex $pbot 0 3]) / 2}]
    set sy0 [expr {[lindex $strips 0 1] - 12}]; set sy1 [expr {[lindex $strips 0 2] + 12}]
    if {$side eq "L"} {set fl [expr {$xc - 26}]; set fr $dr} else {set fl $dl; set fr [expr {$xc + 26}]}
    return [dict create name $name side $side bb $bb A $A B $B xc $xc yt $yt yb $yb \
        ptop $ptop pbot $pbot sy0 $sy0 sy1 $sy1 fl $fl fr $fr child $child cx 0 cy 0]
}

# Move device to centre (cx, cy), draw its gate li bars + met1 connector and
# return the geometry in absolute coordinates.
proc put_dev {g cx cy} {
    set name [dict get $g name]
    lassign [dict get $g bb] bx0 by0
    select cell X$name
    move to [expr {$cx + $bx0}] [expr {$cy + $by0}]
    select clear
    set xc [expr {$cx + [dict get $g xc]}]
    foreach key {ptop pbot} ykey {yt yb} {
        set y [expr {$cy + [dict get $g $ykey]}]
        set lo 1e9; set hi -1e9
        foreach r [dict get $g $key] {
            set lo [expr {min($lo, $cx + [lindex $r 0])}]
            set hi [expr {max($hi, $cx + [lindex $r 2])}]
        }
        set lo [expr {min($lo - 16, $xc - 17)}]
        set hi [expr {max($hi + 16, $xc + 17)}]
        R locali $lo [expr {$y-17}] $hi [expr {$y+17}]
        mconat $xc $y
    }
    set yt [expr {$cy + [dict get $g yt]}]; set yb [expr {$cy + [dict get $g yb]}]
    R metal1 [expr {$xc-26}] [expr {$yb-29}] [expr {$xc+26}] [expr {$yt+29}]
    set A {}; foreach x [dict get $g A] {lappend A [expr {$cx + $x}]}
    set B {}; foreach x [dict get $g B] {lappend B [expr {$cx + $x}]}
    return [dict create name $name cx $cx cy $cy A $A B $B xc $xc yt $yt yb $yb \
        sy0 [expr {$cy + [dict get $g sy0]}] sy1 [expr {$cy + [dict get $g sy1]}]]
}

# ---------------------------------------------------------------- rows
set G  80     ;# gap between device footprints in a row (0.40 um)
set GC 100    ;# centre gap (0.50 um)

# row spec: left half (outer->inner) and right half (inner->outer)
set rows {
    P  pfet_01v8 {M7 M5} {M6 M8}
    N  nfet_01v8 {M3 M1} {M2 M4}
    T  nfet_01v8 {MB2 MT1} {MB1 MT2}
}
array set GEO {}
foreach {rn type left right} $rows {
    foreach n $left  { set GEO($n) [gen_dev $n $type L] }
    foreach n $right { set GEO($n) [gen_dev $n $type R] }
}
foreach n $devnames { puts "IVDL_GEO $n [dict remove $GEO($n) ptop pbot]" }
array set XC {}
set xmaxall 0
foreach {rn type left right} $rows {
    set edge [expr {-$GC/2}]
    foreach n [lreverse $left] {
        set XC($n) [expr {$edge - [dict get $GEO($n) fr]}]
        set edge [expr {$XC($n) + [dict get $GEO($n) fl] - $G}]
    }
    set xmaxall [expr {max($xmaxall, -($edge + $G))}]
    set edge [expr {$GC/2}]
    foreach n $right {
        set XC($n) [expr {$edge - [dict get $GEO($n) fl]}]
        set edge [expr {$XC($n) + [dict get $GEO($n) fr] + $G}]
    }
    set xmaxall [expr {max($xmaxall, $edge - $G)}]
}
proc row_half {names} {
    set h 0
    foreach n $names {
        set h [expr {max($h, [dict get $::GEO($n) yt] + 29, -[dict get $::GEO($n) yb] + 29)}]
    }
    return $h
}
foreach n $devnames { puts "IVDL_XC $n $XC($n)" }
set hP [row_half {M7 M5 M6 M8}]
set hN [row_half {M3 M1 M2 M4}]
set hT [row_half {MB2 MT1 MB1 MT2}]

# ---------------------------------------------------------------- y plan
set TAPH 41      ;# half height of a tap diffusion strip (0.41 um)
set BARH 30      ;# half height of met1 bars / met2 tracks (0.30 um)
set yVSS 0
set yT   [expr {$yVSS + $TAPH + 80 + $hT + 10}]
set y2   [expr {$yT + $hT + 40 + $BARH}]
set y1   [expr {$y2 + 2*$BARH + 60}]
set yN   [expr {$y1 + $BARH + 40 + $hN}]
set yPT  [expr {$yN + $hN + 80 + 17}]       ;# p-tap strip (band) centre
set yNWb [expr {$yPT + $TAPH + 80}]         ;# nwell bottom edge
set yNT  [expr {$yNWb + 36 + $TAPH}]        ;# n-tap strip (band) centre
set yOUT [expr {($yPT + $yNT) / 2.0}]       ;# OUTN/OUTP bars
set yP   [expr {$yNT + $TAPH + 80 + $hP}]
set yVDD [expr {$yP + $hP + 80 + 17 + 24}]

array set D {}
foreach {rn type left right} $rows {
    set yy [set y$rn]
    foreach n [concat $left $right] { set D($n) [put_dev $GEO($n) $XC($n) $yy] }
}

# ---------------------------------------------------------------- rings
set XR  [expr {$xmaxall + 140}]            ;# tap column centre
set XE  [expr {$XR + $TAPH + 36}]          ;# cell edge (nwell edge)
proc tapstrip {kind x1 y1 x2 y2} {
    # kind p|n ; rectangle is the diffusion; contact inset 0.12 at the ends
    if {$kind eq "p"} {set df psd; set ct psc} else {set df nsd; set ct nsc}
    R $df $x1 $y1 $x2 $y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        R $ct [expr {$x1+24}] [expr {$cy-17}] [expr {$x2-24}] [expr {$cy+17}]
        R locali [expr {$x1+8}] [expr {$cy-17}] [expr {$x2-8}] [expr {$cy+17}]
    } else {
        R $ct [expr {$cx-17}] [expr {$y1+24}] [expr {$cx+17}] [expr {$y2-24}]
        R locali [expr {$cx-17}] [expr {$y1+8}] [expr {$cx+17}] [expr {$y2-8}]
    }
}
# TODO (student): the p-tap ring (VSS) around the NMOS area and the n-tap ring
# (VDD) inside the nwell around the PMOS row, drawn with tapstrip (4 strips each,
# bands at yVSS/yPT and yNT/yVDD, columns at +-XR). Without them the lone leaf
# fails Magic's drc(full) tap rules and the bodies float.
R nwell [expr {-$XE}] $yNWb $XE [expr {$yVDD+$TAPH+36}]
# supply rails with mcons onto the tap strips
R metal1 [expr {-$XR-$TAPH}] [expr {$yVSS-$BARH}] [expr {$XR+$TAPH}] [expr {$yVSS+$BARH}]
R mcon   [expr {-$XR+24}] [expr {$yVSS-17}] [expr {$XR-24}] [expr {$yVSS+17}]
R metal1 [expr {-$XR-$TAPH}] [expr {$yVDD-$BARH}] [expr {$XR+$TAPH}] [expr {$yVDD+$BARH}]
R mcon   [expr {-$XR+24}] [expr {$yVDD-17}] [expr {$XR-24}] [expr {$yVDD+17}]

# ---------------------------------------------------------------- wiring helpers
# vertical met1 extension of strips to y
proc ext_strips {xs yfrom yto} {
    foreach x $xs { R metal1 [expr {$x-23}] $yfrom [expr {$x+23}] $yto }
}
proc hbar {layer xs y {minw 80}} {
    set lo [expr {min([tcl::mathfunc::min {*}$xs] - 23, ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0 - $minw/2)}]
    set hi [expr {max([tcl::mathfunc::max {*}$xs] + 23, ([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0 + $minw/2)}]
    R $layer $lo [expr {$y-$::BARH}] $hi [expr {$y+$::BARH}]
    return [list $lo $hi]
}
proc dv {n k} { return [dict get $::D($n) $k] }

# PMOS: B strips up to VDD, A strips down to OUT bars
foreach n {M5 M6 M7 M8} {
    ext_strips [dv $n B] [dv $n sy1] $yVDD
    ext_strips [dv $n A] $yOUT [dv $n sy0]
}
# pair row: A strips up to OUT bars, B down to y1 bars
foreach n {M1 M2 M3 M4} {
    ext_strips [dv $n A] [dv $n sy1] $yOUT
    ext_strips [dv $n B] $y1 [dv $n sy0]
}
# tails: A strips up to y2 bars, B down to VSS
foreach n {MB1 MB2 MT1 MT2} {
    ext_strips [dv $n A] [dv $n sy1] $y2
    ext_strips [dv $n B] $yVSS [dv $n sy0]
}
# OUT bars (include the diode connectors of M5/M6)
set outn [concat [dv M7 A] [dv M5 A] [dv M3 A] [dv M1 A] [dv M5 xc]]
set outp [concat [dv M8 A] [dv M6 A] [dv M4 A] [dv M2 A] [dv M6 xc]]
lassign [hbar metal1 $outn $yOUT] outnL outnR
lassign [hbar metal1 $outp $yOUT] outpL outpR
foreach n {M5 M6} {
    R metal1 [expr {[dv $n xc]-26}] $yOUT [expr {[dv $n xc]+26}] [dv $n yb]
}
# T bars
lassign [hbar metal1 [concat [dv M1 B] [dv M2 B]] $y1] t1L t1R
lassign [hbar metal1 [dv M3 B] $y1] t2lL t2lR
lassign [hbar metal1 [dv M4 B] $y1] t2rL t2rR
lassign [hbar metal1 [concat [dv MT1 A] [dv MB1 A]] $y2] tt1L tt1R
lassign [hbar metal1 [dv MB2 A] $y2] tb2L tb2R
lassign [hbar metal1 [dv MT2 A] $y2] tt2L tt2R
# T1: met1 stub at x=0 joining the centre bars
R metal1 -26 $y2 26 $y1
# T2: met2 tracks over y1 and y2 bars, joined by met2 verticals at both sides
set xT2 [expr {$xmaxall + 40}]
R metal2 [expr {-$xT2-30}] [expr {$y1-$BARH}] [expr {$xT2+30}] [expr {$y1+$BARH}]
R metal2 [expr {-$xT2-30}] [expr {$y2-$BARH}] [expr {$xT2+30}] [expr {$y2+$BARH}]
R metal2 [expr {-$xT2-30}] [expr {$y2-$BARH}] [expr {-$xT2+30}] [expr {$y1+$BARH}]
R metal2 [expr {$xT2-30}]  [expr {$y2-$BARH}] [expr {$xT2+30}]  [expr {$y1+$BARH}]
foreach {lo hi y} [list $t2lL $t2lR $y1 $t2rL $t2rR $y1 $tb2L $tb2R $y2 $tt2L $tt2R $y2] {
    via1at [expr {($lo+$hi)/2.0}] $y
}

# ---------------------------------------------------------------- gate tracks (met2)
set XEDGE $XE
proc gtrack {y x1 x2} { R metal2 $x1 [expr {$y-26}] $x2 [expr {$y+26}] }
# pair row: inner devices' gates on track +60, outer on -60
set yI [expr {$yN + 60}]; set yO [expr {$yN - 60}]
via1at [dv M1 xc] $yI ; gtrack $yI [expr {-$XEDGE}] [expr {[dv M1 xc]+32}]
via1at [dv M3 xc] $yO ; gtrack $yO [expr {-$XEDGE}] [expr {[dv M3 xc]+32}]
via1at [dv M2 xc] $yI ; gtrack $yI [expr {[dv M2 xc]-32}] $XEDGE
via1at [dv M4 xc] $yO ; gtrack $yO [expr {[dv M4 xc]-32}] $XEDGE
# tail row: VBN on +60 (MT1 <-> MT2), RFN / RFP on -60 to the edges
set yVBN [expr {$yT + 60}]; set yRF [expr {$yT - 60}]
via1at [dv MT1 xc] $yVBN ; via1at [dv MT2 xc] $yVBN
gtrack $yVBN [expr {[dv MT1 xc]-32}] [expr {[dv MT2 xc]+32}]
via1at [dv MB2 xc] $yRF ; gtrack $yRF [expr {-$XEDGE}] [expr {[dv MB2 xc]+32}]
via1at [dv MB1 xc] $yRF ; gtrack $yRF [expr {[dv MB1 xc]-32}] $XEDGE
# PMOS row: VBP (M7 <-> M8)
set yVBP $yP
via1at [dv M7 xc] $yVBP ; via1at [dv M8 xc] $yVBP
gtrack $yVBP [expr {[dv M7 xc]-32}] [expr {[dv M8 xc]+32}]

# ---------------------------------------------------------------- ports
proc pin {name layer x y idx} {
    # label on a small patch of the same layer, painted in this cell
    C $layer $x $y 13 13
    box values [expr {int($x-13)}] [expr {int($y-13)}] [expr {int($x+13)}] [expr {int($y+13)}]
    label $name c $layer
    select area label
    port make $idx
    select clear
}
# TODO (student): label and make the 12 ports with pin, in the subckt order
# VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP (indices 1..12); supplies
# on metal1 rails at x=0, signals on metal2 at the cell edges (see the y plan).
foreach p {VDD VSS} {
    # supply ports are "inout" power
    catch {port $p use power}
}

# ---------------------------------------------------------------- write
select top cell
set bb [box values]
puts [format "IVDL: delaycell bbox %.3f x %.3f um = %.1f um^2" \
    [expr {([lindex $bb 2]-[lindex $bb 0])*0.005}] [expr {([lindex $bb 3]-[lindex $bb 1])*0.005}] \
    [expr {([lindex $bb 2]-[lindex $bb 0])*([lindex $bb 3]-[lindex $bb 1])*0.005*0.005}]]
select clear
catch {cellname delete (UNNAMED)}
writeall force
gds write [file join $outdir delaycell.gds]
puts "IVDL: wrote [file join $outdir delaycell.mag] and delaycell.gds"
quit -noprompt

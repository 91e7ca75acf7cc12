# analog_frontend.tcl -- Magic Tcl: the analog front end of the prescaler as
# the cell prescaler_fe: the 8:1 transmission-gate mux of the CML phases
# (32 devices), the bias and the CML-to-CMOS converter (7 devices), all kit
# gencells (guard ring each) wired by this script.  Sizes come from the
# reference netlist (reference/prescaler.spice, or IVDL_NETLIST), so the
# layout follows the schematic and LVS compares sizes.
#
#   IVDL_OUTDIR=/abs/dir [IVDL_NETLIST=/abs/prescaler.spice] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc analog_frontend.tcl
#
# Floorplan (x in top-level um from floorplan.tcl; y from 0 = bottom of the cell):
#   y 0.5    VSS bus (met2)              y 1.5   MXP bus (met2, bottom)
#   mux column k (device centre x_cx(k)), top to bottom:
#     R1 XTPPk pfet (MXP, SELBk, Pk)  gate down  \ one nwell strip over R1, R2
#     R2 XTNPk pfet (MXN, SELBk, Nk)  gate up    /
#     R3 XTNNk nfet (MXN, SELk,  Nk)  gate down
#     R4 XTPNk nfet (MXP, SELk,  Pk)  gate up
#   R1/R2 gates joined in met1 (SELB), R3/R4 gates (SEL); R2/R3 strips joined
#   (Nk, MXN); R1 and R4 drains go up/down to the MXP buses.  Each column has
#   four met3 lanes on its right (P, N up to the phase pins; SELB, SEL down to
#   the logic) and two on its left (VDD, VSS of the guard rings).  met2 jogs
#   take each terminal to its lane.
#   converter right of the columns: one row of devices, each terminal jogged
#   (met2) to its own met3 lane, lanes to horizontal met2 tracks below the row
#   (VSS MXP TAIL NB CA CO MXN) or up to the VDD bus.
# Internal units (1 = 0.005 um) inside; helpers R/C paint rectangles.

set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]
set outdir [file normalize $::env(IVDL_OUTDIR)]
set netlist [expr {[info exists ::env(IVDL_NETLIST)] && $::env(IVDL_NETLIST) ne "" ?
                   $::env(IVDL_NETLIST) : [file join $here .. reference prescaler.spice]}]
file mkdir $outdir
cd $outdir
foreach f [glob -nocomplain *.mag] { file delete $f }

# ---- sizes from the netlist: name -> {type w l}
set fh [open $netlist r]; set nt [read $fh]; close $fh
array set SZ {}
foreach {- name type w l} [regexp -all -inline -line \
        {^(XT[PN][PN][0-7]|XMBP|XMBN|XMT|XM[1-4])\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(nfet_01v8|pfet_01v8)\s+w=(\S+)\s+l=(\S+)} $nt] {
    set SZ($name) [list $type $w $l]
}
if {[array size SZ] != 39} { error "expected 39 analog devices in $netlist, found [array size SZ]" }

load prescaler_fe -silent
units internal
snap internal
proc U {um} { return [expr {int(round($um * 200.0))}] }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [expr {int(round($x1))}] [expr {int(round($y1))}] [expr {int(round($x2))}] [expr {int(round($y2))}]
    paint $layer
}
proc C {layer x y hw hh} { R $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }
proc via1 {x y} { C via1 $x $y 26 26; C metal1 $x $y 26 32; C metal2 $x $y 32 26 }
proc via2 {x y} { C via2 $x $y 28 28; C metal2 $x $y 37 37; C metal3 $x $y 34 34 }
# met2 jog from x1 to x2 at y, met3 lane at x from y1 to y2
proc jog  {x1 x2 y} { R metal2 $x1 [expr {$y-26}] $x2 [expr {$y+26}] }
proc lane {x y1 y2} { R metal3 [expr {$x-34}] $y1 [expr {$x+34}] $y2 }
proc lbl {x y layer name} { box values $x $y $x $y; label $name c $layer }

# ---- devices: one gencell per distinct (type w l nf gate side), placed by getcell
array set DEF {}
proc ivdl_parse_mag {fn} {
    set fh [open $fn r]; set txt [read $fh]; close $fh
    set d {}; set layer ""
    set f 2
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> ma mb]} { set f [expr {2*$ma/$mb}] }
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            if {$layer ne "checkpaint"} { dict lappend d $layer [list [expr {$a*$f}] [expr {$b*$f}] [expr {$c*$f}] [expr {$e*$f}]] }
        }
    }
    regexp -line {FIXED_BBOX (-?\d+) (-?\d+)} $txt -> fx fy
    dict set d FIXED [list [expr {$fx*$f}] [expr {$fy*$f}]]
    return $d
}
set ::parkx 0
proc devdef {type w l nf gate} {
    set key "$type/$w/$l/$nf/$gate"
    if {[info exists ::DEF($key)]} { return $::DEF($key) }
    set wf [expr {double($w) / $nf}]
    box values $::parkx -40000 $::parkx -40000
    incr ::parkx 4000
    set nm [string map {/ _ . p} "G$key"]
    magic::gencell sky130::sky130_fd_pr__$type $nm w $wf l $l nf $nf m 1 guard 1 \
        topc [expr {$gate eq "up"}] botc [expr {$gate eq "down"}] viagate 0 viasrc 100 viadrn 100 \
        full_metal 1 glc 1 grc 1 gtc 0 gbc 0 viagl 100 viagr 100 viagt 0 viagb 0
    set def [instance list celldef $nm]
    select cell $nm
    delete
    select clear
    writeall force $def
    set g [ivdl_parse_mag [file join [pwd] $def.mag]]
    # strips (diffusion contacts, inside the ring), sorted by x
    set st {}; set ring 0; set rtop 0
    foreach r [dict get $g viali] {
        lassign $r a b c e
        if {$a > -100000 && abs(($a+$c)/2) < abs([lindex [dict get $g FIXED] 0]) - 60} {
            lappend st [list [expr {($a+$c)/2}] $b $e]
        }
    }
    foreach r [dict get $g metal1] {
        lassign $r a b c e
        set ring [expr {max($ring, abs($a), abs($c))}]
        set rtop [expr {max($rtop, abs($b), abs($e))}]
    }
    set st [lsort -integer -index 0 $st]
    set pc {}
    foreach r [dict get $g polycont] { lappend pc $r }
    set px0 1e9; set px1 -1e9
    foreach r $pc { set px0 [expr {min($px0, [lindex $r 0])}]; set px1 [expr {max($px1, [lindex $r 2])}] }
    set gy [expr {([lindex $pc 0 1] + [lindex $pc 0 3]) / 2}]
    set wells {}
    foreach ly {nwell pwell} { if {[dict exists $g $ly]} { set wells [lindex [dict get $g $ly] 0] } }
    set d [dict create def $def fixed [dict get $g FIXED] strips $st ring $ring rtop $rtop \
               gy $gy px0 $px0 px1 $px1 gate $gate type $type well $wells]
    set ::DEF($key) $d
    return $d
}
# place a device centred at (cx, cy); tie its gate contacts with li + mcon,
# via1 on the gate a little outside the device.  Returns geometry (absolute).
proc place {type w l nf gate cx cy} {
    set d [devdef $type $w $l $nf $gate]
    lassign [dict get $d fixed] fx fy
    box values [expr {$cx + $fx}] [expr {$cy + $fy}] [expr {$cx + $fx}] [expr {$cy + $fy}]
    getcell [dict get $d def]
    select clear
    set gy [expr {$cy + [dict get $d gy]}]
    set s [expr {$gate eq "up" ? 1 : -1}]
    R locali [expr {$cx + [dict get $d px0] - 16}] [expr {$gy-17}] [expr {$cx + [dict get $d px1] + 16}] [expr {$gy+17}]
    C mcon $cx $gy 17 17
    R metal1 [expr {$cx-29}] [expr {$gy - 23*$s}] [expr {$cx+29}] [expr {$gy + 52*$s}]
    set gvy [expr {$gy + 20*$s}]
    via1 $cx $gvy
    set xs {}; set sy0 {}; set sy1 {}
    foreach st [dict get $d strips] {
        lappend xs [expr {$cx + [lindex $st 0]}]
        set sy0 [expr {$cy + [lindex $st 1]}]; set sy1 [expr {$cy + [lindex $st 2]}]
    }
    return [dict create cx $cx cy $cy xs $xs sy0 $sy0 sy1 $sy1 gy $gvy ring [dict get $d ring] \
                rtop [dict get $d rtop] well [dict get $d well] type $type]
}

# ---------------------------------------------------------------- mux columns
set y4 700; set y3 1354; set y2 2119; set y1 2951
set yVSS 100; set yMXPb 300; set yMXN 1692; set ySEL 1027; set ySELB 2535
set yMXPt 3467; set yVDD 3667; set ytop 3950
set nw_x0 1e9; set nw_x1 -1e9
for {set k 0} {$k < 8} {incr k} {
    set cx [U [fp::x_cx $k]]
    set xP [U [fp::x_p $k]]; set xN [U [fp::x_n $k]]; set xSB [U [fp::x_selb $k]]; set xS [U [fp::x_sel $k]]
    set xVD [U [fp::x_vdd $k]]; set xVS [U [fp::x_vss $k]]
    foreach {row name gate y} [list 1 XTPP$k down $y1 2 XTNP$k up $y2 3 XTNN$k down $y3 4 XTPN$k up $y4] {
        lassign $SZ($name) type w l
        set D($row) [place $type $w $l 1 $gate $cx $y]
    }
    set xl [lindex [dict get $D(1) xs] 0]; set xr [lindex [dict get $D(1) xs] 1]
    # gate links: R1-R2 (SELB), R3-R4 (SEL)
    R metal1 [expr {$cx-26}] [dict get $D(2) gy] [expr {$cx+26}] [dict get $D(1) gy]
    R metal1 [expr {$cx-26}] [dict get $D(4) gy] [expr {$cx+26}] [dict get $D(3) gy]
    via1 $cx $ySELB; jog $cx $xSB $ySELB; via2 $xSB $ySELB; lane $xSB 0 $ySELB
    via1 $cx $ySEL;  jog $cx $xS $ySEL;   via2 $xS $ySEL;   lane $xS 0 $ySEL
    # R2-R3 strips: N (left), MXN (right) -> MXN bus
    R metal1 [expr {$xl-23}] [dict get $D(3) sy1] [expr {$xl+23}] [dict get $D(2) sy0]
    R metal1 [expr {$xr-23}] [dict get $D(3) sy1] [expr {$xr+23}] [dict get $D(2) sy0]
    via1 $xr $yMXN
    set yN $y3
    via1 $xl $yN; jog [expr {$xl-32}] $xN $yN; via2 $xN $yN; lane $xN $yN $ytop
    # R1 / R4: P (left) to the P lane, MXP (right) up / down to the buses
    set yP1 [expr {([dict get $D(1) sy0] + [dict get $D(1) sy1]) / 2}]
    set yP4 [expr {([dict get $D(4) sy0] + [dict get $D(4) sy1]) / 2}]
    via1 $xl $yP1; jog [expr {$xl-32}] $xP $yP1; via2 $xP $yP1
    via1 $xl $yP4; jog [expr {$xl-32}] $xP $yP4; via2 $xP $yP4
    lane $xP $yP4 $ytop
    R metal1 [expr {$xr-23}] [dict get $D(1) sy1] [expr {$xr+23}] [expr {$yMXPt+32}]
    via1 $xr $yMXPt
    R metal1 [expr {$xr-23}] [expr {$yMXPb-32}] [expr {$xr+23}] [dict get $D(4) sy0]
    via1 $xr $yMXPb
    # guard rings: R1, R2 -> VDD lane (up to the VDD bus); R3, R4 -> VSS lane
    set xrb [expr {$cx - [dict get $D(1) ring] + 23}]
    foreach row {1 2} { set y [dict get $D($row) cy]; via1 $xrb $y; jog $xVD [expr {$xrb+32}] $y; via2 $xVD $y }
    lane $xVD $y2 $yVDD; via2 $xVD $yVDD
    set xrb [expr {$cx - [dict get $D(3) ring] + 23}]
    foreach row {3 4} { set y [dict get $D($row) cy]; via1 $xrb $y; jog $xVS [expr {$xrb+32}] $y; via2 $xVS $y }
    lane $xVS $yVSS $y3; via2 $xVS $yVSS
    # phase pins at the top of the P/N lanes
    lbl $xP [expr {$ytop-40}] metal3 P$k
    lbl $xN [expr {$ytop-40}] metal3 N$k
    set nw_x0 [expr {min($nw_x0, $cx - 700)}]; set nw_x1 [expr {max($nw_x1, $cx + 700)}]
    set well [dict get $D(1) well]
    set nw_y0 [expr {$y2 + [lindex $well 1]}]; set nw_y1 [expr {$y1 + [lindex $well 3]}]
}
R nwell $nw_x0 $nw_y0 $nw_x1 $nw_y1

# columns -> converter: MXP top/bottom joined by a lane, MXN brought down
set xJP [U [expr {[fp::x_sel 7] + 1.00}]]
set xJN [U [expr {[fp::x_sel 7] + 1.92}]]
set xCO [U $fp::x_co]
set x0 [U [expr {[fp::x_vss 0] - 0.4}]]
R metal2 [U [fp::x_cx 0]] [expr {$yMXPt-30}] [expr {$xJP+37}] [expr {$yMXPt+30}]
via2 $xJP $yMXPt; via2 $xJP $yMXPb; lane $xJP $yMXPb $yMXPt
R metal2 [U [fp::x_cx 0]] [expr {$yMXPb-30}] [expr {$xJP+37}] [expr {$yMXPb+30}]
R metal2 [U [fp::x_cx 0]] [expr {$yMXN-30}] [expr {$xJN+37}] [expr {$yMXN+30}]

# ---------------------------------------------------------------- converter
# tracks (met2, below the device row) and nets of each terminal
array set TRK [list VSS $yVSS MXP $yMXPb TAIL 500 NB 700 CA 900 CO 1100 MXN 1300 VDD $yVDD]
via2 $xJN $yMXN; lane $xJN $TRK(MXN) $yMXN; via2 $xJN $TRK(MXN)
# CO: lane at the logic's CO pin, from the CO track down to the cell edge
via2 $xCO $TRK(CO); lane $xCO 0 $TRK(CO)
array set TX {}
foreach n [array names TRK] { set TX($n) {} }
lappend TX(MXP) $xJP; lappend TX(MXN) $xJN; lappend TX(CO) $xCO
# device: name nf {strip nets left to right} gate-net ring-net
set conv {
    XM1  1 {TAIL CA}            MXP VSS
    XM2  1 {TAIL CO}            MXN VSS
    XMT  4 {VSS TAIL VSS TAIL VSS} NB VSS
    XMBN 1 {VSS NB}             NB  VSS
    XM3  1 {VDD CA}             CA  VDD
    XM4  1 {VDD CO}             CA  VDD
    XMBP 1 {VDD NB}             VSS VDD
}
set ycv 2500
set xc [expr {$xCO + 400}]
set pw_x0 1e9; set pw_x1 -1e9; set pw_y0 1e9; set pw_y1 -1e9
set prevtype nfet_01v8
foreach {name nf nets gnet rnet} $conv {
    lassign $SZ($name) type w l
    set d [devdef $type $w $l $nf down]
    set hw [dict get $d ring]
    if {$type ne $prevtype} { incr xc 400 }
    set prevtype $type
    # left: ring lane; centre; right: one lane per distinct net (strips, then gate)
    set cx [expr {$xc + 200 + $hw + 100}]
    set g [place $type $w $l $nf down $cx $ycv]
    set xs [dict get $g xs]
    set sy0 [dict get $g sy0]; set sy1 [dict get $g sy1]
    set rnets {}
    foreach n $nets { if {$n ni $rnets} { lappend rnets $n } }
    set lx [expr {$cx + $hw + 140}]
    # jog heights: two nets on different rows of the strips where they are
    # tall enough; a short single-finger device has its left strip tied to
    # the ring (checked below), so one height serves
    set jy(0) [expr {$sy1 - 100}]; set jy(1) [expr {$sy0 + 40}]
    if {$sy1 - $sy0 < 200} { set jy(0) [expr {($sy0 + $sy1) / 2}]; set jy(1) $jy(0) }
    set i 0
    foreach n $rnets {
        set xsn {}
        foreach x $xs nn $nets { if {$nn eq $n} { lappend xsn $x } }
        if {$nf == 1 && $i == 0} {
            # single finger: the left strip goes left (tied to the ring when it is the ring's net)
            if {$n eq $rnet} {
                R metal1 [expr {$cx - $hw + 5}] [expr {$jy(0)-17}] [lindex $xsn 0] [expr {$jy(0)+17}]
                incr i; continue
            }
            set ll [expr {$cx - $hw - 300}]
            via1 [lindex $xsn 0] $jy(0); jog $ll [expr {[lindex $xsn 0]+32}] $jy(0); via2 $ll $jy(0)
            set y $jy(0); set lxn $ll
        } else {
            set y $jy([expr {$nf == 1 ? 1 : $i}])
            if {$nf == 1 && $jy(0) == $jy(1) && [lindex $nets 0] ne $rnet} { error "$name: strips too short for two jogs" }
            foreach x $xsn { via1 $x $y }
            jog [expr {[lindex $xsn 0]-32}] $lx $y; via2 $lx $y
            set lxn $lx; incr lx 160
        }
        if {$n eq "VDD"} { lane $lxn $y $TRK(VDD) } else { lane $lxn $TRK($n) $y }
        via2 $lxn $TRK($n); lappend TX($n) $lxn
        incr i
    }
    # gate
    set gy [dict get $g gy]
    jog $cx $lx $gy; via2 $lx $gy
    if {$gnet eq "VDD"} { lane $lx $gy $TRK(VDD) } else { lane $lx $TRK($gnet) $gy }
    via2 $lx $TRK($gnet); lappend TX($gnet) $lx
    incr lx 160
    # ring (left bar) -> ring lane
    set rl [expr {$cx - $hw - 140}]
    set ry [expr {$ycv + [dict get $g rtop] - 45}]
    set xrb [expr {$cx - $hw + 23}]
    via1 $xrb $ry; jog $rl [expr {$xrb+32}] $ry; via2 $rl $ry
    if {$rnet eq "VDD"} { lane $rl $ry $TRK(VDD) } else { lane $rl $TRK($rnet) $ry }
    via2 $rl $TRK($rnet); lappend TX($rnet) $rl
    if {$type eq "pfet_01v8"} {
        set well [dict get $g well]
        set pw_x0 [expr {min($pw_x0, $cx + [lindex $well 0])}]; set pw_x1 [expr {max($pw_x1, $cx + [lindex $well 2])}]
        set pw_y0 [expr {min($pw_y0, $ycv + [lindex $well 1])}]; set pw_y1 [expr {max($pw_y1, $ycv + [lindex $well 3])}]
    }
    set xc $lx
}
R nwell $pw_x0 $pw_y0 $pw_x1 $pw_y1
set xend [expr {$xc + 200}]
# tracks
foreach n {TAIL NB CA CO MXN MXP} {
    set xs [lsort -integer $TX($n)]
    R metal2 [expr {[lindex $xs 0]-37}] [expr {$TRK($n)-30}] [expr {[lindex $xs end]+37}] [expr {$TRK($n)+30}]
}
# supply buses over the whole cell
R metal2 $x0 [expr {$yVSS-50}] $xend [expr {$yVSS+50}]
R metal2 $x0 [expr {$yVDD-50}] $xend [expr {$yVDD+50}]
# names (internal nets; the top level names them again on its own geometry)
lbl [expr {$x0+60}] $yVSS metal2 VSS
lbl [expr {$x0+60}] $yVDD metal2 VDD
lbl $xJP [expr {$yMXPb+200}] metal3 MXP
lbl $xJN [expr {$yMXN-100}] metal3 MXN
lbl $xCO 60 metal3 CO
for {set k 0} {$k < 8} {incr k} {
    lbl [U [fp::x_sel $k]] 60 metal3 SEL$k
    lbl [U [fp::x_selb $k]] 60 metal3 SELB$k
}
puts "FE_BBOX $x0 0 $xend $ytop"
save prescaler_fe
foreach k [array names DEF] { save [dict get $DEF($k) def] }
puts "FE_DONE"
# assemble.tcl sources this script and goes on
if {![info exists ::ivdl_assemble]} { quit -noprompt }

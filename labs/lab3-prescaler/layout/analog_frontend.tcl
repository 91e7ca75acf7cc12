# analog_frontend.tcl -- Magic Tcl: the analog front end of the prescaler as
# the cell prescaler_fe: eight CML-to-CMOS converters, one per ILFD phase
# (tail, NMOS pair, PMOS mirror, output inverter: 7 devices each) and the
# shared bias (2 devices), all kit gencells (guard ring each) wired by this
# script.  Sizes come from the reference netlist (reference/prescaler.spice,
# or IVDL_NETLIST), so the layout follows the schematic and LVS compares sizes.
#
#   IVDL_OUTDIR=/abs/dir [IVDL_NETLIST=/abs/prescaler.spice] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc analog_frontend.tcl
#
# Floorplan (x in top-level um from floorplan.tcl; y from 0 = bottom of the cell):
#   eight block rows stacked, converter k in row k (row 0 at the bottom), the
#   bias pair in a short row 8 on top.  In each row one line of devices; each
#   terminal is jogged (met2) to its own met3 lane and the lanes go down to
#   horizontal met2 tracks below the devices (VSS P N TAIL NB CA CO PH PHB) or up
#   to the row's VDD bus.  The P/N tracks end at the left edge (the phase
#   pins: the ILFD docks on the left, each tap sees one gate and a short
#   track).  On the right, vertical met3 risers at fixed x (floorplan): NB
#   (joins the rows to the bias), PH0..PH7 (1.38 um apart: the riser-to-riser
#   coupling was 10 fF per neighbour at 0.92 um) (each from its row down to the
#   logic's PH pin under the cell), VSS and VDD (join the rows' buses).
#   Row 0's buses also meet the logic's supply straps on the left.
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
        {^(XC(?:T|A|B|LA|LB|IP|IN|DP|DN)[0-7]|XMBP|XMBN)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(nfet_01v8|pfet_01v8)\s+w=(\S+)\s+l=(\S+)} $nt] {
    set SZ($name) [list $type $w $l]
}
if {[array size SZ] != 74} { error "expected 74 analog devices (8 x 9 + bias) in $netlist, found [array size SZ]" }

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

# ---------------------------------------------------------------- block rows
# y offsets inside a row (internal units): tracks below the device line
array set TOFF {VSS 100 P 300 N 500 TAIL 700 NB 900 CA 1100 CO 1300 PH 1500 PHB 1700}
set ycv_off 2900; set yvdd_off 4067
set H [U $fp::row_h]
set x0 [U $fp::x_fe0]
# converter k: name nf {strip nets left to right} gate-net ring-net
# (nfets first, then the pfets under one nwell; a single-finger device's
# left strip on the ring's net is tied to its ring).  The bias pair has
# a short row of its own on top (row 8)
proc conv_devs {k} {
    # order: the weak node CO (XCB, XCIN | XCLB, XCIP) spans the n/p
    # boundary in the middle of the row, its track as short as the row allows
    return [list \
        XCT$k  3 {VSS TAIL VSS TAIL} NB VSS \
        XCA$k  1 {TAIL CA}  P   VSS \
        XCDN$k 1 {VSS PH}   PHB VSS \
        XCIN$k 1 {VSS PHB}  CO  VSS \
        XCB$k  1 {TAIL CO}  N   VSS \
        XCLB$k 1 {VDD CO}   CA  VDD \
        XCIP$k 1 {VDD PHB}  CO  VDD \
        XCDP$k 1 {VDD PH}   PHB VDD \
        XCLA$k 1 {VDD CA}   CA  VDD]
}
# one row of devices from x xs, base y yb; fills TX(net) with the lanes'
# x on each track; returns the x where the row ends
proc devrow {devs yb xs} {
    global SZ TOFF ycv_off yvdd_off TX
    set ycv [expr {$yb + $ycv_off}]
    set yVDD [expr {$yb + $yvdd_off}]
    foreach n [array names TOFF] { set TRK($n) [expr {$yb + $TOFF($n)}] }
    set TRK(VDD) $yVDD
    set xc $xs
    set pw_x0 1e9; set pw_x1 -1e9; set pw_y0 1e9; set pw_y1 -1e9
    set prevtype nfet_01v8
    foreach {name nf nets gnet rnet} $devs {
        lassign $SZ($name) type w l
        set d [devdef $type $w $l $nf down]
        set hw [dict get $d ring]
        if {$type ne $prevtype} { incr xc 400 }
        set prevtype $type
        set cx [expr {$xc + 200 + $hw + 100}]
        set g [place $type $w $l $nf down $cx $ycv]
        set xsl [dict get $g xs]
        set sy0 [dict get $g sy0]; set sy1 [dict get $g sy1]
        set rnets {}
        foreach n $nets { if {$n ni $rnets} { lappend rnets $n } }
        set lx [expr {$cx + $hw + 140}]
        set jy(0) [expr {$sy1 - 100}]; set jy(1) [expr {$sy0 + 40}]
        if {$sy1 - $sy0 < 200} { set jy(0) [expr {($sy0 + $sy1) / 2}]; set jy(1) $jy(0) }
        set i 0
        foreach n $rnets {
            set xsn {}
            foreach x $xsl nn $nets { if {$nn eq $n} { lappend xsn $x } }
            if {$nf == 1 && $i == 0} {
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
        set gy [dict get $g gy]
        jog $cx $lx $gy; via2 $lx $gy
        if {$gnet eq "VDD"} { lane $lx $gy $TRK(VDD) } else { lane $lx $TRK($gnet) $gy }
        via2 $lx $TRK($gnet); lappend TX($gnet) $lx
        incr lx 160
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
    return $xc
}

# risers (x, internal units) and the nets each row hands to them
set xR(NB) [U $fp::x_nb]
for {set k 0} {$k < 8} {incr k} { set xR(PH$k) [U [fp::x_ph $k]] }
set xR(VSS) [U $fp::x_rvss]; set xR(VDD) [U $fp::x_rvdd]
set xend 0
for {set k 0} {$k < 8} {incr k} {
    set yb [expr {$k * $H}]
    array unset TX; array set TX {}
    foreach n {VSS VDD P N TAIL NB CA CO PH PHB} { set TX($n) {} }
    set xe [devrow [conv_devs $k] $yb [expr {$x0 + 200}]]
    puts "ROW_END $k [expr {$xe/200.0}]"
    if {$xe + 200 > $xR(NB) - 100} { error "row $k ends at [expr {$xe/200.0}] um, over the risers at $fp::x_nb um" }
    set xend [expr {max($xend, $xe)}]
    # tracks: local nets between their lanes; P/N from the left edge (pins);
    # PH and NB out to their risers; supply buses from the left edge to the
    # supply risers
    foreach n {TAIL CA CO PHB} {
        set xs [lsort -integer $TX($n)]
        set y [expr {$yb + $TOFF($n)}]
        R metal2 [expr {[lindex $xs 0]-37}] [expr {$y-30}] [expr {[lindex $xs end]+37}] [expr {$y+30}]
    }
    foreach n {P N} {
        set xs [lsort -integer $TX($n)]
        set y [expr {$yb + $TOFF($n)}]
        R metal2 $x0 [expr {$y-30}] [expr {[lindex $xs end]+37}] [expr {$y+30}]
        lbl [expr {$x0 + 60}] $y metal2 $n$k
    }
    foreach {n r} [list PH PH$k NB NB] {
        set xs [lsort -integer $TX($n)]
        set y [expr {$yb + $TOFF($n)}]
        R metal2 [expr {[lindex $xs 0]-37}] [expr {$y-30}] [expr {$xR($r)+37}] [expr {$y+30}]
        via2 $xR($r) $y
    }
    set yv [expr {$yb + $TOFF(VSS)}]; set yd [expr {$yb + $yvdd_off}]
    R metal2 $x0 [expr {$yv-50}] [expr {$xR(VSS)+60}] [expr {$yv+50}]
    R metal2 $x0 [expr {$yd-50}] [expr {$xR(VDD)+60}] [expr {$yd+50}]
    via2 $xR(VSS) $yv; via2 $xR(VDD) $yd
    set YPH($k) [expr {$yb + $TOFF(PH)}]
    if {$k == 0} { set yVSS $yv; set yVDD $yd }
}
# bias row (row 8): NB track to the NB riser, buses to the supply risers
set yb [expr {8 * $H}]
array unset TX; array set TX {}
foreach n {VSS VDD NB} { set TX($n) {} }
set xe [devrow {XMBN 1 {VSS NB} NB VSS  XMBP 1 {VDD NB} VSS VDD} $yb [expr {$x0 + 200}]]
set y [expr {$yb + $TOFF(NB)}]
R metal2 [expr {[lindex [lsort -integer $TX(NB)] 0]-37}] [expr {$y-30}] [expr {$xR(NB)+37}] [expr {$y+30}]
via2 $xR(NB) $y
set yv [expr {$yb + $TOFF(VSS)}]; set yd [expr {$yb + $yvdd_off}]
R metal2 $x0 [expr {$yv-50}] [expr {$xR(VSS)+60}] [expr {$yv+50}]
R metal2 $x0 [expr {$yd-50}] [expr {$xR(VDD)+60}] [expr {$yd+50}]
via2 $xR(VSS) $yv; via2 $xR(VDD) $yd
set ytop [expr {9 * $H}]
# risers: NB over rows 0..8; PH k from its row down to the cell's bottom
# edge (the logic's PH pin lies under it); supply risers over all rows
lane $xR(NB) [expr {$TOFF(NB)}] [expr {8 * $H + $TOFF(NB)}]
for {set k 0} {$k < 8} {incr k} {
    lane $xR(PH$k) 0 $YPH($k)
    lbl $xR(PH$k) 60 metal3 PH$k
}
lane $xR(VSS) $TOFF(VSS) [expr {8 * $H + $TOFF(VSS)}]
lane $xR(VDD) $yvdd_off [expr {8 * $H + $yvdd_off}]
lbl [expr {$x0+60}] $yVSS metal2 VSS
lbl [expr {$x0+60}] $yVDD metal2 VDD
set xend [expr {$xR(VDD) + 200}]
puts "FE_BBOX $x0 0 $xend $ytop"
save prescaler_fe
foreach k [array names DEF] { save [dict get $DEF($k) def] }
puts "FE_DONE"
# assemble.tcl sources this script and goes on
if {![info exists ::ivdl_assemble]} { quit -noprompt }

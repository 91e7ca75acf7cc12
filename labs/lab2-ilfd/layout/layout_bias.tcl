# layout_bias.tcl -- draws cell `ilfd_bias` from its SPICE netlist (sizes and connections),
# sourced by layout_ilfd.tcl after the leaf script (it reuses the leaf's device procs
# gen_dev / put_dev / tapstrip / R / C).  Reads $bias_spice; sets BIAS (dict) for the
# parent: bbox, y of the VSS and VDD bars, the pin stubs (x y layer) of VBN and VBP.
#
# Devices: sky130_fd_pr__nfet_01v8 (N row), pfet_01v8 (P row, one nwell, bulk VDD),
# res_high_po_* (one column right of the rows, body on the substrate).  Any other
# device, an nfet whose bulk is not VSS or a pfet whose bulk is not VDD is an error.
#
# Floorplan (y up; VSS bar at y = 0 so it lines up with the array's VSS rail):
#   top channel    met3 tracks, one per net with a P-row (or resistor-top) terminal
#   VDD bar        met1 over the top n-tap strip
#   P row          pfets in the nwell (terminals go up: met1 strip -> via1 -> met2)
#   taps           n-tap strip (nwell edge), p-tap strip
#   N row          nfets (terminals go down)            | resistor column
#   VSS bar        met1 over the bottom p-tap strip (y = 0)
#   bottom channel met3 tracks, one per net with an N-row (or resistor-bottom) terminal
# A net in both channels is joined by a met4 vertical right of the cell.  N-row terminals
# on VSS and P-row terminals on VDD go straight onto their bar (met1).  Every met2
# vertical has its own x (one row per channel), so only tracks of the same net meet.

set fh [open $bias_spice r]; set btxt [read $fh]; close $fh
regsub -all {\n\+} $btxt " " btxt
if {![regexp -nocase {\n\s*\.subckt\s+ilfd_bias\s+([^\n]*)\n(.*?)\n\s*\.ends} "\n$btxt" -> bpins bbody]} {
    error "no .subckt ilfd_bias in $bias_spice"
}
set bpins [lmap p $bpins { if {[string match *=* $p]} continue; set p }]
foreach p {VDD VSS} { if {$p ni $bpins} { error "ilfd_bias has no pin $p" } }
set bdevs {}
foreach line [split $bbody \n] {
    set line [string trim $line]
    if {$line eq "" || [string match {\**} $line]} continue
    set w [regexp -all -inline {\S+} $line]
    set params {}
    set nodes {}
    set model ""
    foreach t [lrange $w 1 end] {
        if {[regexp {^([A-Za-z_]+)=(\S+)$} $t -> k v]} { dict set params [string tolower $k] $v } \
        elseif {[string match sky130_fd_pr__* $t]} { set model $t } \
        elseif {$model eq ""} { lappend nodes $t }
    }
    set name [string range [lindex $w 0] 1 end]
    if {![string match -nocase x* [lindex $w 0]] || $model eq ""} { error "ilfd_bias: cannot draw line '$line' (only kit devices as X lines)" }
    if {[dict exists $params m] && [dict get $params m] != 1 || [dict exists $params mult] && [dict get $params mult] != 1} {
        error "ilfd_bias: $name has a multiplier (draw it as nf)"
    }
    switch -glob -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__pfet_01v8 {
            lassign $nodes d g s b
            set t [expr {[string match *nfet* $model] ? "n" : "p"}]
            if {$t eq "n" && $b ne "VSS"} { error "ilfd_bias: nfet $name bulk $b (must be VSS)" }
            if {$t eq "p" && $b ne "VDD"} { error "ilfd_bias: pfet $name bulk $b (must be VDD: one nwell)" }
            foreach k {w l} { if {![dict exists $params $k]} { error "ilfd_bias: $name has no $k" } }
            set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
            lappend bdevs [dict create name $name kind $t model $model d $d g $g s $s \
                w [dict get $params w] l [dict get $params l] nf $nf]
        }
        sky130_fd_pr__res_high_po_* - sky130_fd_pr__res_xhigh_po_* {
            lassign $nodes a b sub
            if {$sub ne "VSS"} { error "ilfd_bias: resistor $name body $sub (must be VSS)" }
            if {![dict exists $params l]} { error "ilfd_bias: resistor $name has no l" }
            if {![regexp {_(\d+)p(\d+)$} $model -> wi wf]} { error "ilfd_bias: resistor model $model" }
            lappend bdevs [dict create name $name kind r model $model a $a b $b \
                l [dict get $params l] w "$wi.$wf"]
        }
        default { error "ilfd_bias: device $name of model $model is not supported by the generator" }
    }
}
puts "IVDL: ilfd_bias: [llength $bdevs] devices from $bias_spice"

# ---------------------------------------------------------------- new cell
catch {file delete [file join $outdir ilfd_bias.mag]}
load ilfd_bias -silent
units internal
snap internal
select clear
box values 0 0 0 0

set BG 80
array set BGEO {}
foreach dv $bdevs {
    set n B[dict get $dv name]
    if {[dict get $dv kind] in {n p}} {
        dict set ::sizes $n [dict create w [dict get $dv w] l [dict get $dv l] nf [dict get $dv nf]]
        set BGEO($n) [gen_dev $n [dict get $dv kind]fet_01v8 R]
    } else {
        box values 0 0 0 0
        magic::gencell sky130::[dict get $dv model] X$n l [dict get $dv l] w [dict get $dv w] nx 1 guard 0
        set child [instance list celldef X$n]
        # out of the way until placed: a second resistor of the same size is the same child
        # cell, and Magic refuses an instance on an exact copy of another
        select cell X$n
        move to [expr {-100000 - 5000 * [llength [array names BGEO]]}] -100000
        select clear
        writeall force $child
        select clear
        set g [ivdl_parse_mag [file join [pwd] $child.mag]]
        set pads [lsort -integer -index 1 [dict get $g xpolycontact]]
        set bb {1e9 1e9 -1e9 -1e9}
        # the body: ppolyres (res_high_po) or xpolyres (res_xhigh_po)
        set body [lindex [lmap k {ppolyres xpolyres} { if {[dict exists $g $k]} { dict get $g $k } else continue }] 0]
        foreach r [concat [dict get $g xpolycontact] $body] {
            lassign $r a b c e; lassign $bb A B Cc E
            set bb [list [expr {min($A,$a)}] [expr {min($B,$b)}] [expr {max($Cc,$c)}] [expr {max($E,$e)}]]
        }
        # pads: bottom, top (centres, relative to the device centre)
        set pb [lindex $pads 0]; set pt [lindex $pads end]
        set BGEO($n) [dict create name $n child $child bb $bb \
            ybot [expr {([lindex $pb 1]+[lindex $pb 3])/2}] ytop [expr {([lindex $pt 1]+[lindex $pt 3])/2}] \
            hw [expr {[lindex $bb 2]}] hh [expr {[lindex $bb 3]}]]
    }
}

# x placement: rows left to right from x = 0
proc brow {kind} { lmap dv $::bdevs { if {[dict get $dv kind] ne $kind} continue; set dv } }
set xrowmax 0
array set BXC {}
foreach kind {n p} {
    set edge 0
    foreach dv [brow $kind] {
        set n B[dict get $dv name]
        set BXC($n) [expr {$edge - [dict get $BGEO($n) fl]}]
        set edge [expr {$BXC($n) + [dict get $BGEO($n) fr] + $BG}]
    }
    set xrowmax [expr {max($xrowmax, $edge - $BG)}]
    set BXEND($kind) [expr {max(0, $edge - $BG)}]
}
# via landing room beyond the gate contacts (strip vias 100 beyond them)
proc bhalf {kind} {
    set h 200
    foreach dv [brow $kind] {
        set g $::BGEO(B[dict get $dv name])
        set h [expr {max($h, [dict get $g yt] + 29 + 140, -[dict get $g yb] + 29 + 140)}]
    }
    return $h
}
set hN [bhalf n]; set hP [bhalf p]
set TAPH 41
set yN  [expr {$TAPH + 80 + $hN}]
set yPT [expr {$yN + $hN + 80 + $TAPH}]
set yNWb [expr {$yPT + $TAPH + 80}]
set yNT [expr {$yNWb + 36 + $TAPH}]
set yP  [expr {$yNT + $TAPH + 80 + $hP}]
# resistor column right of the rows, 2 um clear of them
set xres [expr {$xrowmax + 400}]
set ytopres 0
foreach dv [brow r] {
    set n B[dict get $dv name]
    set g $BGEO($n)
    set BXC($n) [expr {$xres + [dict get $g hw]}]
    set BYC($n) [expr {$TAPH + 300 + [dict get $g hh]}]
    set ytopres [expr {max($ytopres, $BYC($n) + [dict get $g hh])}]
    set xres [expr {$BXC($n) + [dict get $g hw] + 400}]
}
set xcellR [expr {max($xrowmax, $xres - 400) + 200}]
set yVDDb [expr {max($yP + $hP + 80 + $TAPH, $ytopres + 300 + $TAPH)}]

# ---------------------------------------------------------------- place and collect terminals
# term: list of {net x y dir} -- dir down (bottom channel) or up (top channel); the x is the
# met2 vertical, y where it starts
set terms {}
foreach dv $bdevs {
    set n B[dict get $dv name]
    set kind [dict get $dv kind]
    if {$kind in {n p}} {
        set BD [put_dev $BGEO($n) $BXC($n) [expr {$kind eq "n" ? $yN : $yP}]]
        set up [expr {$kind eq "p"}]
        set bar [expr {$up ? "VDD" : "VSS"}]
        set ybar [expr {$up ? $yVDDb : 0}]
        foreach key {A B} net [list [dict get $dv d] [dict get $dv s]] {
            foreach x [dict get $BD $key] {
                if {$net eq $bar} {
                    if {$up} { R metal1 [expr {$x-23}] [dict get $BD sy1] [expr {$x+23}] $ybar } \
                    else     { R metal1 [expr {$x-23}] $ybar [expr {$x+23}] [dict get $BD sy0] }
                } else {
                    set yv [expr {$up ? [dict get $BD yt] + 100 : [dict get $BD yb] - 100}]
                    if {$up} { R metal1 [expr {$x-23}] [dict get $BD sy1] [expr {$x+23}] $yv } \
                    else     { R metal1 [expr {$x-23}] $yv [expr {$x+23}] [dict get $BD sy0] }
                    lappend terms [list $net $x $yv [expr {$up ? "up" : "down"}]]
                }
            }
        }
        set yg [expr {$up ? [dict get $BD yt] : [dict get $BD yb]}]
        lappend terms [list [dict get $dv g] [dict get $BD xc] $yg [expr {$up ? "up" : "down"}]]
    } else {
        set g $BGEO($n)
        lassign [dict get $g bb] bx0 by0
        select cell X$n
        move to [expr {$BXC($n) + $bx0}] [expr {$BYC($n) + $by0}]
        select clear
        lappend terms [list [dict get $dv a] $BXC($n) [expr {$BYC($n) + [dict get $g ytop]}] up]
        lappend terms [list [dict get $dv b] $BXC($n) [expr {$BYC($n) + [dict get $g ybot]}] down]
    }
}

# ---------------------------------------------------------------- channels
# nets per channel (VDD terminals going up / VSS going down that are not on a bar are
# tracks too; a VSS track only in the top channel also gets one in the bottom channel,
# which is tied to the VSS bar; VDD likewise)
set chan(up) {}; set chan(down) {}
foreach t $terms {
    lassign $t net x y dir
    if {$dir eq "up" && $net eq "VDD"} continue
    if {$dir eq "down" && $net eq "VSS"} continue
    if {$net ni $chan($dir)} { lappend chan($dir) $net }
}
if {"VSS" in $chan(up) && "VSS" ni $chan(down)} { lappend chan(down) VSS }
if {"VDD" in $chan(down) && "VDD" ni $chan(up)} { lappend chan(up) VDD }
# the pins other than the supplies: VBN to the bottom channel, everything else to the top
set bpin_side {}
foreach p $bpins {
    if {$p in {VDD VSS}} continue
    set side [expr {$p eq "VBN" ? "down" : "up"}]
    if {$p ni $chan($side)} { lappend chan($side) $p }
    dict set bpin_side $p $side
}
set TPB 200
array set BT {}
set k 0; foreach net $chan(down) { set BT(down,$net) [expr {-$TAPH - 300 - $k*$TPB}]; incr k }
set ybot_ch [expr {-$TAPH - 300 - ($k-1)*$TPB - 200}]
set k 0; foreach net $chan(up) { set BT(up,$net) [expr {$yVDDb + $TAPH + 300 + $k*$TPB}]; incr k }
set ytop_ch [expr {$yVDDb + $TAPH + 300 + ($k-1)*$TPB + 200}]

# x extent of every track: its terminals, its bar link (left), its met4 link (right), its pin stub
set xpin [expr {-700}]
array set VIAS {}
array set BXL {}; array set BXR {}
proc bspan {side net x} {
    set k $side,$net
    if {![info exists ::BXL($k)]} { set ::BXL($k) $x; set ::BXR($k) $x }
    set ::BXL($k) [expr {min($::BXL($k), $x)}]
    set ::BXR($k) [expr {max($::BXR($k), $x)}]
}
foreach t $terms {
    lassign $t net x y dir
    if {![info exists BT($dir,$net)]} continue
    # met2 vertical from the terminal to its track
    v12 $x $y
    if {$dir eq "up"} { vw metal2 $x [expr {$y - 26}] [expr {$BT(up,$net) + 73}] 30 } \
    else              { vw metal2 $x [expr {$BT(down,$net) - 73}] [expr {$y + 26}] 30 }
    lappend VIAS($dir,$net) $x
    bspan $dir $net $x
}
# via2 onto each track; terminals closer than 0.55 um (a gate next to its own drain)
# share one via2 and a met2 bridge (via2 and met2 spacing)
foreach k [array names VIAS] {
    set y $BT($k)
    set last ""
    foreach x [lsort -integer -unique $VIAS($k)] {
        if {$last ne "" && $x - $last < 110} {
            R metal2 $last [expr {$y - 30}] $x [expr {$y + 30}]
            continue
        }
        v23 $x $y
        set last $x
    }
}
# terminals onto a bar through met2 (resistor ends on VDD / VSS)
foreach t $terms {
    lassign $t net x y dir
    if {$dir eq "up" && $net eq "VDD"} {
        if {[info exists BT(up,VDD)]} continue
        v12 $x $y ; vw metal2 $x [expr {$y - 26}] [expr {$yVDDb + 26}] 30 ; v12 $x $yVDDb
    }
    if {$dir eq "down" && $net eq "VSS"} {
        if {[info exists BT(down,VSS)]} continue
        v12 $x $y ; vw metal2 $x -26 [expr {$y + 26}] 30 ; v12 $x 0
    }
}
# supply tracks tied to their bars, left of the rows
set xlink -300
if {[info exists BT(down,VSS)]} {
    vw metal2 $xlink [expr {$BT(down,VSS) - 73}] 26 30 ; v12 $xlink 0 ; v23 $xlink $BT(down,VSS)
    bspan down VSS $xlink
}
if {[info exists BT(up,VDD)]} {
    vw metal2 $xlink [expr {$yVDDb - 26}] [expr {$BT(up,VDD) + 73}] 30 ; v12 $xlink $yVDDb ; v23 $xlink $BT(up,VDD)
    bspan up VDD $xlink
}
# nets in both channels: met4 vertical right of the cell
set x4 [expr {$xcellR + 200}]
foreach net $chan(down) {
    if {$net ni $chan(up)} continue
    vw metal4 $x4 [expr {$BT(down,$net) - 40}] [expr {$BT(up,$net) + 40}] 80
    foreach s {down up} { v34 $x4 $BT($s,$net) ; bspan $s $net $x4 }
    set x4 [expr {$x4 + 200}]
}
set xcell4 [expr {$x4 - 200 + 100}]
# pin stubs: tracks of the pins reach the left edge
dict for {p side} $bpin_side { bspan $side $p $xpin }
foreach side {down up} {
    foreach net $chan($side) {
        if {![info exists BXL($side,$net)]} { error "ilfd_bias: net $net has a track but no terminal" }
        hw metal3 $BT($side,$net) [expr {$BXL($side,$net) - 62}] [expr {$BXR($side,$net) + 62}] 106
    }
}

# ---------------------------------------------------------------- taps, wells, bars
set xbl [expr {-500}]
set xbr [expr {max($xcellR, $xcell4)}]
# bottom p-tap strip + VSS bar over the whole width; top VDD bar over the whole width
tapstrip p $xbl [expr {-$TAPH}] $xbr $TAPH
R mcon [expr {$xbl+24}] -17 [expr {$xbr-24}] 17
R metal1 $xbl -30 $xbr 30
R metal1 $xbl [expr {$yVDDb-30}] $xbr [expr {$yVDDb+30}]
# N region: p-tap ring (bottom strip, middle strip, sides)
set xnl -160; set xnr [expr {$BXEND(n) + 160}]
if {[llength [brow n]]} {
    tapstrip p [expr {$xnl-$TAPH}] [expr {$yPT-$TAPH}] [expr {$xnr+$TAPH}] [expr {$yPT+$TAPH}]
    tapstrip p [expr {$xnl-$TAPH}] [expr {-$TAPH}] [expr {$xnl+$TAPH}] [expr {$yPT+$TAPH}]
    tapstrip p [expr {$xnr-$TAPH}] [expr {-$TAPH}] [expr {$xnr+$TAPH}] [expr {$yPT+$TAPH}]
}
# P region: n-tap ring in one nwell
if {[llength [brow p]]} {
    set xpl -160; set xpr [expr {$BXEND(p) + 160}]
    tapstrip n [expr {$xpl-$TAPH}] [expr {$yNT-$TAPH}] [expr {$xpr+$TAPH}] [expr {$yNT+$TAPH}]
    tapstrip n [expr {$xpl-$TAPH}] [expr {$yVDDb-$TAPH}] [expr {$xpr+$TAPH}] [expr {$yVDDb+$TAPH}]
    tapstrip n [expr {$xpl-$TAPH}] [expr {$yNT-$TAPH}] [expr {$xpl+$TAPH}] [expr {$yVDDb+$TAPH}]
    tapstrip n [expr {$xpr-$TAPH}] [expr {$yNT-$TAPH}] [expr {$xpr+$TAPH}] [expr {$yVDDb+$TAPH}]
    R mcon [expr {$xpl+24}] [expr {$yVDDb-17}] [expr {$xpr-24}] [expr {$yVDDb+17}]
    R nwell [expr {$xpl-$TAPH-36}] $yNWb [expr {$xpr+$TAPH+36}] [expr {$yVDDb+$TAPH+36}]
}

# ---------------------------------------------------------------- pins
proc bpin {name layer x y idx} {
    C $layer $x $y 30 30
    box values [expr {int($x-30)}] [expr {int($y-30)}] [expr {int($x+30)}] [expr {int($y+30)}]
    label $name c $layer
    select area label
    port make $idx
    select clear
}
# ports numbered in the interface's order (reference/INTERFACE.md: VDD VSS VBP VBN,
# the order the array instantiates the bias in), any further pin of the schematic
# after them: the layout keeps its own order, and LVS holds the .subckt line to it
set port_order [concat [lmap p {VDD VSS VBP VBN} { expr {$p in $bpins ? $p : [continue]} }] \
                       [lmap p $bpins { expr {$p in {VDD VSS VBP VBN} ? [continue] : $p} }]]
set BIAS [dict create yvss 0 yvdd $yVDDb]
foreach p $bpins {
    set idx [expr {[lsearch -exact $port_order $p] + 1}]
    switch -- $p {
        VDD { bpin VDD metal1 [expr {$xbl + 60}] $yVDDb $idx }
        VSS { bpin VSS metal1 [expr {$xbl + 60}] 0 $idx }
        default {
            set side [dict get $bpin_side $p]
            bpin $p metal3 [expr {$xpin + 40}] $BT($side,$p) $idx
            dict set BIAS pin $p [list $xpin $BT($side,$p) $side]
        }
    }
}
foreach p {VDD VSS} { catch {port $p use power} }
select top cell
dict set BIAS bb [box values]
select clear
dict set BIAS xbl $xbl
save ilfd_bias
puts "IVDL: ilfd_bias drawn: bbox [dict get $BIAS bb], channels down {$chan(down)} up {$chan(up)}"

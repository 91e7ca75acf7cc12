# assemble.tcl -- Magic Tcl: the prescaler layout, cell `prescaler`.
#   IVDL_OUTDIR=/abs/dir IVDL_LOGIC_DEF=/abs/prescaler_logic.def [IVDL_NETLIST=...] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc assemble.tcl
# 1. draws the analog front end (analog_frontend.tcl -> prescaler_fe)
# 2. reads the routed slow logic (DEF of logic_pnr.tcl; the kit's tech LEF for
#    its vias; sky130_fd_sc_hd cells by reference from $PDK_ROOT, never copied)
# 3. places both (logic die at the origin, front end above it at fp::y_ana),
#    joins the PH risers of the front end to the logic's PH pins, brings the
#    logic rows' VPWR/VGND rails to two met2 straps on the left and the straps
#    to row 0's supply buses, and makes the pins of .subckt prescaler (phase
#    pins on the front end's left edge, one P/N pair per converter row).
set ivdl_assemble 1
set here [file dirname [file normalize [info script]]]
source [file join $here analog_frontend.tcl]

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
lef read [file join $pdk sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
def read $::env(IVDL_LOGIC_DEF)
save prescaler_logic

load prescaler -silent
units internal
snap internal
box values 0 0 0 0
getcell prescaler_logic child 0 0 parent 0 0
set ya [U $fp::y_ana]
getcell prescaler_fe child 0 0 parent 0 $ya
select clear
set dh [U $fp::die_h]

# restored phases: met3 lane down from the front end's PH riser to the logic pin
proc drop {x name} {
    global ya dh
    lane $x $dh [expr {$ya + 40}]
    via2 $x $dh
    R metal2 [expr {$x-28}] [expr {$dh-80}] [expr {$x+28}] [expr {$dh+80}]
    if {$name ne ""} { lbl $x [expr {($dh + $ya) / 2}] metal3 $name }
}
for {set k 0} {$k < 8} {incr k} {
    drop [U [fp::x_ph $k]] PH$k
}

# supply: rails of the logic rows -> straps; straps -> front-end buses
set xvd [U $fp::x_vdd_strap]; set xvs [U $fp::x_vss_strap]
lassign $fp::core cx0 cy0 cx1 cy1
set nb [expr {int(round(($cy1 - $cy0) / 2.72))}]
for {set j 0} {$j <= $nb} {incr j} {
    set y [U [expr {$cy0 + 2.72 * $j}]]
    R metal1 [expr {$xvd - 40}] [expr {$y-48}] [expr {[U $cx0] + 100}] [expr {$y+48}]
    via1 [expr {$j % 2 ? $xvd : $xvs}] $y
}
set yb [U [lindex $fp::core 1]]
R metal2 [expr {$xvd-40}] [expr {$yb-100}] [expr {$xvd+40}] [expr {$ya + $yVDD + 50}]
R metal2 [expr {$xvd-40}] [expr {$ya + $yVDD - 50}] [expr {$x0 + 100}] [expr {$ya + $yVDD + 50}]
R metal2 [expr {$xvs-40}] [expr {$yb-100}] [expr {$xvs+40}] [expr {$ya + $yVSS + 50}]
R metal2 [expr {$xvs-40}] [expr {$ya + $yVSS - 50}] [expr {$x0 + 100}] [expr {$ya + $yVSS + 50}]

# pins of .subckt prescaler (order of the reference) and named internal nets
set pidx 0
proc pin {x y layer name} {
    global pidx
    box values $x $y $x $y
    label $name c $layer
    port make [incr pidx]
}
pin $xvd [expr {$yb + 200}] metal2 VDD
pin $xvs [expr {$yb + 200}] metal2 VSS
foreach s {P N} {
    for {set k 0} {$k < 8} {incr k} {
        set y [expr {$ya + $k * $H + $TOFF($s)}]
        R metal2 $x0 [expr {$y-30}] [expr {$x0+120}] [expr {$y+30}]
        pin [expr {$x0+60}] $y metal2 $s$k
    }
}
foreach {name x} $fp::bottom_pins {
    set x [U $x]
    R metal2 [expr {$x-28}] -80 [expr {$x+28}] 80
    # MX and SEL0..SEL7 are internal nets (probed by the bench), named here
    if {$name eq "MX" || [string match SEL* $name]} { lbl $x 0 metal2 $name } else { pin $x 0 metal2 $name }
}
save prescaler
puts "ASSEMBLE_DONE"
quit -noprompt

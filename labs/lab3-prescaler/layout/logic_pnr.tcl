# logic_pnr.tcl -- OpenROAD script: place and route the slow logic of the
# prescaler (the sky130_fd_sc_hd cells of reference/prescaler.spice, turned
# into structural Verilog by layout_flow.tcl) as the block prescaler_logic.
#   IVDL_LOGIC_V=... IVDL_OUTDIR=... openroad -no_init -exit logic_pnr.tcl
# No synthesis, no resizing, no buffering, no clock tree: the routed block
# must hold exactly the cells of the reference netlist (LVS against it).
# Only taps (no devices) and fill cells (no devices) are added.
set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ref [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
set out $::env(IVDL_OUTDIR)

read_lef [file join $ref techlef sky130_fd_sc_hd__nom.tlef]
read_lef [file join $ref lef sky130_fd_sc_hd.lef]
read_liberty [file join $ref lib sky130_fd_sc_hd__tt_025C_1v80.lib]
read_verilog $::env(IVDL_LOGIC_V)
link_design prescaler_logic

initialize_floorplan -die_area [list 0 0 $fp::die_w $fp::die_h] -core_area $fp::core -site unithd
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

# pins: restored phases PH0..PH7 on the top edge under the front end's PH
# risers; block pins and the probed internal nets on the bottom edge
for {set k 0} {$k < 8} {incr k} {
    place_pin -pin_name PH$k -layer met2 -location [list [fp::x_ph $k] $fp::die_h] -pin_size {0.28 0.8}
}
foreach {p x} $fp::bottom_pins {
    place_pin -pin_name $p -layer met2 -location [list $x 0] -pin_size {0.28 0.8}
}

add_global_connection -net VDD -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -pin_pattern {^VPB$}
add_global_connection -net VSS -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -pin_pattern {^VNB$}
global_connect

set_placement_padding -global -left 1 -right 1
global_placement -density 0.45 -skip_io
detailed_placement
check_placement
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement

set_routing_layers -signal met1-met3
global_route
detailed_route -droute_end_iter 30 \
    -output_drc [file join $out route_drc.rpt] -verbose 0
write_def [file join $out prescaler_logic.def]
write_verilog -include_pwr_gnd [file join $out prescaler_logic_pwr.v]
puts "PNR_DONE"

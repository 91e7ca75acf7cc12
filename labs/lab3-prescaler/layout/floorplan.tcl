# floorplan.tcl -- shared floorplan of the prescaler layout (um), sourced by
# the OpenROAD script of the logic block (logic_pnr.tcl) and by the Magic
# scripts (analog_frontend.tcl, assemble.tcl): the select pins of the routed
# logic must sit exactly under the select lanes of the mux columns.
#
# Top-level coordinates: the logic block's die has its lower-left at (0,0);
# the analog front end (8 mux columns + CML-to-CMOS converter) sits above it.
# x positions of pins/lanes lie on the sky130hd met2 track grid (0.23 + 0.46 n)
# so that the router and the place_pin commands take them as they are.

namespace eval fp {
    variable track 0.46
    # logic die and core (sites unithd 0.46 x 2.72)
    variable die_w 69.92
    variable die_h 35.36
    variable core {3.68 2.72 60.72 32.64}
    # mux column k: met3 lanes to the logic below (SEL, SELB) and to the
    # phase pins above (P, N); device centre cx
    proc x_sel  {k} { return [expr {0.23 + 0.46 * (20 + 16 * $k)}] }
    proc x_selb {k} { return [expr {[x_sel $k] - 0.92}] }
    proc x_n    {k} { return [expr {[x_sel $k] - 1.84}] }
    proc x_p    {k} { return [expr {[x_sel $k] - 2.76}] }
    proc x_cx   {k} { return [expr {[x_sel $k] - 4.20}] }
    proc x_vdd  {k} { return [expr {[x_cx $k] - 1.50}] }
    proc x_vss  {k} { return [expr {[x_cx $k] - 2.40}] }
    # converter output into the logic (top edge) and the block pins of the
    # logic on its bottom edge
    variable x_co [expr {0.23 + 0.46 * 140}]
    variable bottom_pins {MC 20.93 RST 25.53 OUT 30.13 MX 34.73}
    # analog block origin (y) above the logic die
    variable y_ana 40.0
    # supply straps of the logic rows, left of the core (met2, vertical)
    variable x_vdd_strap 0.80
    variable x_vss_strap 2.00
}

# floorplan.tcl -- shared floorplan of the prescaler layout (um), sourced by
# the OpenROAD script of the logic block (logic_pnr.tcl) and by the Magic
# scripts (analog_frontend.tcl, assemble.tcl): the PH pins of the routed
# logic must sit exactly under the PH risers of the front end.
#
# Top-level coordinates: the logic block's die has its lower-left at (0,0);
# the analog front end (eight CML-to-CMOS converters, one row each) sits above it.
# x positions of the logic's pins lie on the sky130hd met2 track grid
# (0.23 + 0.46 n) so that the router and the place_pin commands take them as they are.

namespace eval fp {
    variable track 0.46
    # logic die and core (sites unithd 0.46 x 2.72)
    variable die_w 75.90
    variable die_h 35.36
    variable core {3.68 2.72 60.72 32.64}
    # the block pins of the logic on its bottom edge, and taps of internal
    # nets the bench probes (MX, SEL0..SEL7: named on short stubs)
    variable bottom_pins {MC 20.93 RST 25.53 OUT 30.13 MX 34.73 SEL0 37.03 SEL1 39.33 SEL2 41.63 SEL3 43.93 SEL4 46.23 SEL5 48.53 SEL6 50.83 SEL7 53.13}
    # analog block origin (y) above the logic die
    variable y_ana 40.0
    # front end: eight converter rows of row_h um, left edge (phase pins) x_fe0;
    # risers right of the rows: NB, PH0..PH7 (down to the logic's PH pins on
    # its top edge, so on the met2 track grid), VSS, VDD
    variable row_h 21.5
    variable x_fe0 2.6
    variable x_nb [expr {0.23 + 0.46 * 131}]
    proc x_ph {k} { return [expr {0.23 + 0.46 * (134 + 3 * $k)}] }
    variable x_rvss 73.0
    variable x_rvdd 74.2
    # supply straps of the logic rows, left of the core (met2, vertical)
    variable x_vdd_strap 0.80
    variable x_vss_strap 2.00
}

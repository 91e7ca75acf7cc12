# phase_wiring.tcl -- the ILFD benches' model of the phase wiring (ilfd_bench.tcl: what each
# value stands for).  Written by tools/phase_wiring.tcl; do not edit, run the tool again.
# track_c, the reference array's top-level phase wiring, effective C per phase node (fF):
#   o1p 10.35, o2p 10.33, o3p 10.70, o4p 11.08, o1n 10.91, o2n 11.36, o3n 11.69, o4n 12.35; the mean
set ilfd::track_c 11.10e-15
# sch_c: the ring of Lab 1's delay row at tt (MHz): RC-extracted leaves + track_c 190.05;
# schematic leaves + 15 fF 227.46, + 30 fF 167.43; at sch_c 190.06
set ilfd::sch_c 23.24e-15
# settling: the RC ring's period over the bench's second half (60 ns run) is +0.350 % from that over 100-200 ns

* chain -- Lab 4 bench: the divider chain, 8 ILFD phases -> 32/33 prescaler
* -> swallow/program counters, at corner / vdd V / temp C.
* The DUT netlists are parameters (schematic or extracted):
*   prescaler  .subckt prescaler VDD VSS P0..P7 N0..N7 MC RST OUT (Lab 3)
*   counters   .subckt divider_counters (pins matched by name in xcounters)
*   phases     the ILFD: an ideal 8-phase stand-in (phases_ideal.spice) or
*                the Lab 2 ILFD array driven by RF (phases_ilfd.spice), or the
*                Lab 1 delay cell in a 4-cell ring driven by RF (phases_ring4.spice)
*   phnets     the prescaler's P0..P7 N0..N7 nets (chain.tcl prescaler_nets)
* Bench sources only: supply, RF / phase drive, reset, the swallow count S
* (pins s0..s2, a PWL spwl0..spwl2 that steps S during the run: the
* counters sample s at one edge per output period, so each output period has
* one S), and the fck / out loads.
* The grader reads the waveforms: wrdata chain.dat (time, fck = prescaler
* OUT, out = divider output, mc, s0, s1, s2, ph = v(p0)-v(p4), phase 0
* differential: the ILFD's lock) and judges them in Tcl.
* Fills: tstep (max step, s) tstop (s) trst (s) stdcells
* One ngspice thread (the .spiceinit ivdl::spice writes): runs go side by side instead.
.lib @MODELLIB@ @CORNER@
.include @STDCELLS@
.include @PRESCALER@
.include @COUNTERS@
.option temp=@TEMP@
* solver options (TRANOPTS, chain.tcl's default klu pivrel=0.1).  KLU, not ngspice's Sparse 1.3:
* on the CI form (ideal phases, Lab 3 prescaler, RC-extracted counters, S = 7, 317 ns)
* both took 3191 points and the same iterations, with every fck and out edge and both
* currents identical; Sparse spent 332 s, KLU 203 s (2026-12-20).  On the RC-extracted
* N = 519 chain Sparse spends most of its time factoring: 40 ns at 50 ps took 247 s
* (97 s of it factoring) against KLU's 86 s (13 s), the same 914 points.
.option @TRANOPTS@
VSUP vdd 0 @VDD@
VPRE vdd vddp 0
VCNT vdd vddc 0
@PHASES@
* reset: prescaler RST active high, counters rst_n active low, released together
VRST rst 0 pwl(0 @VDD@ @TRST@ @VDD@ {@TRST@+100p} 0)
VRSTN rstn 0 pwl(0 0 @TRST@ 0 {@TRST@+100p} @VDD@)
VS0 s0 0 pwl(@SPWL0@)
VS1 s1 0 pwl(@SPWL1@)
VS2 s2 0 pwl(@SPWL2@)
XPRE vddp 0 @PHNETS@ mc rst fck prescaler
@XCOUNTERS@
* the phase detector's input as the divider output's load
COUT out 0 10f
.control
* only the vectors the judge and the measurements read: ngspice keeps every saved
* vector of every timepoint in memory (the RC-extracted N = 519 chain: 2.2 GB with
* all nodes, 13500 points; the CI machine runs two simulations side by side)
save fck out mc s0 s1 s2 p0 p4 vpre#branch vcnt#branch
tran @TSTEP@ @TSTOP@
set wr_singlescale
set wr_vecnames
let ph = v(p0)-v(p4)
wrdata chain.dat v(fck) v(out) v(mc) v(s0) v(s1) v(s2) ph
meas tran iddp avg i(VPRE) from=@TRST@ to=@TSTOP@
meas tran iddc avg i(VCNT) from=@TRST@ to=@TSTOP@
let npts = length(time)
echo RESULT npts $&npts
let ip = iddp*1e3
let ic = iddc*1e3
echo RESULT idd_prescaler_ma $&ip
echo RESULT idd_counters_ma $&ic
quit
.endc
.end

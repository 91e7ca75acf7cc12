* lab2_ref_tran -- an own transient of the Lab 2 reference's RC-extracted array at one input
* frequency, for the independent figures (tests/cases/figures/lab2.tcl).  Shares no line with
* the bench deck (labs/lab2-ilfd/benches/ilfd_lock.spice): the DUT is wired by its .subckt
* line's pin names (@PINS@, filled in by the test), the RF pair is two SIN sources, the supply
* current is read through a 0 V sense source in the supply line (positive into the array), and
* every phase node is written single-ended: the differential phases, their crossings and the
* mean current are worked out in Tcl by the test, not here.
* The load every phase drives is the circuit's own (the Lab 3 prescaler's input, phaseload.spice,
* supplied from its own source so that the sense source sees the array alone).
* Placeholders: @MODELLIB@ @RCNET@ @PHASELOAD@ @PINS@ @FIN@ (Hz) @TSTOP@ (ns)
.lib @MODELLIB@ tt
.include @RCNET@
.include @PHASELOAD@
.option temp=27 klu
VSUP vsup 0 1.8
VSENSE vsup vdd 0
VLOAD vload 0 1.8
VRFP rfp 0 SIN(0.8 0.5 @FIN@)
VRFN rfn 0 SIN(0.8 -0.5 @FIN@)
XA @PINS@ ilfd
XP1 o1p vload phaseload
XN1 o1n vload phaseload
XP2 o2p vload phaseload
XN2 o2n vload phaseload
XP3 o3p vload phaseload
XN3 o3n vload phaseload
XP4 o4p vload phaseload
XN4 o4n vload phaseload
* a kick off the metastable point (the ring is started by the injection either way)
.ic v(o1p)=1.7
.control
set wr_vecnames
set numdgt=10
tran 20p @TSTOP@n
wrdata ref.txt v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) i(VSENSE)
rusage cputime
echo RESULT done 1
quit
.endc
.end

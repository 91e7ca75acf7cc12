* ilfd_lock -- the ILFD (subckt ilfd, schematic or RC-extracted) driven at one input frequency,
* or with the input swept through the band.  One deck for the measurements of Lab 2:
*   free-running   ARF = 0: RF pins held at VRFCM (DC), the ring runs free -> fout_mhz, idd_ma
*   lock           ARF = 0.5 (1 V peak differential) at FIN: lock, pull-in, phase spacing
*   swept lock     FRATE != 0: FIN held until TSW, then ramped at FRATE (Hz/s) to TSTOP;
*                  the lock edges are read from the output's phase against the input
* MC > 0: one mismatch Monte Carlo sample (`setseed SEED`, corner tt_mm).
* The deck writes the waveform (wave0.txt: time, o(k)p-o(k)n for k = 1..4, i(VDD), v(vbpm));
* the figures and the lock rules are in ilfd_judge.tcl.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @INCLUDES@ (.include lines: leaf, bias, ilfd)
*   @FIN@ (Hz) @FRATE@ (Hz/s) @TSW@ (s) @ARF@ (V, per side) @VRFCM@ (V) @TSTOP@ (ns)
*   @TSTEP@ (s, max step) @SOLVER@ (klu or sparse)
*   @CW@ (F, bench wiring estimate per phase node; 0 for an RC-extracted DUT, or the extra
*   load per tap of tools/ilfd_sizing_study.tcl -tapc: the whole divider's top wiring) @SEED@ @MC@
* Output load (every phase): the Lab 3 prescaler's input as kit devices (subckt phaseload,
* ~24 fF per tap), supplied from VDDL so that IDD is the ILFD's alone.
.lib @MODELLIB@ @CORNER@
@INCLUDES@
.option temp=@TEMP@ @SOLVER@
VDD vdd 0 @VDD@
VDDL vddl 0 @VDD@
* the input: phase 2 pi (FIN t + FRATE max(t - TSW, 0)^2 / 2), a sine at FIN when FRATE = 0
BRP rfp 0 V = @VRFCM@ + @ARF@*sin(6.283185307179586*(@FIN@*time + 0.5*@FRATE@*pow(max(time-@TSW@,0),2)))
BRN rfn 0 V = @VRFCM@ - @ARF@*sin(6.283185307179586*(@FIN@*time + 0.5*@FRATE@*pow(max(time-@TSW@,0),2)))
XDUT vdd 0 rfp rfn o1p o1n o2p o2n o3p o3n o4p o4n vbnm vbpm ilfd
.include @BENCHDIR@/phaseload.spice
* bench wiring estimate per phase (schematic DUT; for the RC-extracted one 0, or -tapc)
CWo1p o1p 0 @CW@
CWo1n o1n 0 @CW@
CWo2p o2p 0 @CW@
CWo2n o2n 0 @CW@
CWo3p o3p 0 @CW@
CWo3n o3n 0 @CW@
CWo4p o4p 0 @CW@
CWo4n o4n 0 @CW@
XL1P o1p vddl phaseload
XL1N o1n vddl phaseload
XL2P o2p vddl phaseload
XL2N o2n vddl phaseload
XL3P o3p vddl phaseload
XL3N o3n vddl phaseload
XL4P o4p vddl phaseload
XL4N o4n vddl phaseload
.ic v(o1p)=@VDD@ v(o1n)=1.2
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
if @MC@ gt 0
  setseed @SEED@
  mc_source
end
tran @TSTEP@ @TSTOP@n
let v1 = v(o1p)-v(o1n)
let v2 = v(o2p)-v(o2n)
let v3 = v(o3p)-v(o3n)
let v4 = v(o4p)-v(o4n)
wrdata wave0.txt v1 v2 v3 v4 i(VDD) v(vbpm)
echo RESULT wave 1
quit
.endc
.end

* divider_seq -- Lab 5 bench: count sequence of the divider at transistor level.
* The Lab 3 prescaler (@PRESCALER@, .subckt prescaler) and the Lab 4 counters
* (@COUNTERS@: yosys netlist in kit cells, .subckt divider_counters) driven by
* an ideal 8-phase stand-in for the ILFD (bench only, at the prescaler's phase
* pins, as in labs/lab3-prescaler/benches/prescaler_ratio.spice).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @STDCELLS@ @FIN@ (GHz)
*   @S0@ @S1@ @S2@ pin voltages of s, @TSTOP@ (s), @TSTEP@ (max step, s)
*   @VCM@ @VSW@ @RSRC@ @TRF@ phase source as in Lab 3, @WAVE@ file for the
*   switching waveform (fck, mux output and the 8 selects).
* Reset (prescaler RST high, counters rst_n low) until @TREL@ s.
* RESULT lines:
*   tin        input period (s)
*   trel       reset release (s)
*   fck_edges  times of every rising edge of fck (prescaler output) after release
*   out_edges  times of every rising edge of out (divider output) after release
*   idd        mean supply current of prescaler + counters (mA) over the run
.lib @MODELLIB@ @CORNER@
.include @STDCELLS@
.include @PRESCALER@
.include @COUNTERS@
.option temp=@TEMP@ klu
* KLU, not Sparse: side by side on the reference at tt, S = 7: 362 s vs 558 s, the
* output edges within 0.07 ns (the same sequence), IDD 0.8544 vs 0.8550 mA.
.param vdd=@VDD@ fin=@FIN@ vcm=@VCM@ vsw=@VSW@ trf=@TRF@
.param t0={2n}
.param wo={0.785398163397448*fin*1e9} ash={2.8/trf}
VSUP vdd 0 {vdd}
VDUT vdd vddd 0
BP0 sp0 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 0*pi/4))/tanh(ash)
BP1 sp1 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 1*pi/4))/tanh(ash)
BP2 sp2 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 2*pi/4))/tanh(ash)
BP3 sp3 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 3*pi/4))/tanh(ash)
BP4 sp4 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 4*pi/4))/tanh(ash)
BP5 sp5 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 5*pi/4))/tanh(ash)
BP6 sp6 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 6*pi/4))/tanh(ash)
BP7 sp7 0 V = vcm + vsw/2*tanh(ash*sin(wo*(time-t0) - 7*pi/4))/tanh(ash)
BN0 sn0 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 0*pi/4))/tanh(ash)
BN1 sn1 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 1*pi/4))/tanh(ash)
BN2 sn2 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 2*pi/4))/tanh(ash)
BN3 sn3 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 3*pi/4))/tanh(ash)
BN4 sn4 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 4*pi/4))/tanh(ash)
BN5 sn5 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 5*pi/4))/tanh(ash)
BN6 sn6 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 6*pi/4))/tanh(ash)
BN7 sn7 0 V = vcm - vsw/2*tanh(ash*sin(wo*(time-t0) - 7*pi/4))/tanh(ash)
RP0 sp0 p0 @RSRC@
RP1 sp1 p1 @RSRC@
RP2 sp2 p2 @RSRC@
RP3 sp3 p3 @RSRC@
RP4 sp4 p4 @RSRC@
RP5 sp5 p5 @RSRC@
RP6 sp6 p6 @RSRC@
RP7 sp7 p7 @RSRC@
RN0 sn0 n0 @RSRC@
RN1 sn1 n1 @RSRC@
RN2 sn2 n2 @RSRC@
RN3 sn3 n3 @RSRC@
RN4 sn4 n4 @RSRC@
RN5 sn5 n5 @RSRC@
RN6 sn6 n6 @RSRC@
RN7 sn7 n7 @RSRC@
* one reset for both blocks (the divider's RST pin), released at @TREL@
VRST rst 0 pwl(0 {vdd} @TREL@ {vdd} {@TREL@+0.1n} 0)
VRSTN rstn 0 pwl(0 0 @TREL@ 0 {@TREL@+0.1n} {vdd})
VS0 s0 0 @S0@
VS1 s1 0 @S1@
VS2 s2 0 @S2@
XP vddd 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 mc rst fck prescaler
* pin order fixed by the netlister: clk rst_n s[0] s[1] s[2] mc out VDD VSS
XC fck rstn s0 s1 s2 mc out vddd 0 divider_counters
COUT out 0 10f
.control
set noaskquit
save v(fck) v(out) v(mc) v(xp.mx) v(xp.sel0) v(xp.sel1) v(xp.sel2) v(xp.sel3) v(xp.sel4) v(xp.sel5) v(xp.sel6) v(xp.sel7) i(VDUT)
tran @TSTEP@ @TSTOP@
let vth = @VDD@/2
let tin = 1e-9/@FIN@
let trel = @TREL@
echo RESULT tin $&tin
echo RESULT trel $&trel
foreach node fck out
 let w = v($node) - vth
 let b = w gt 0
 let nb = length(b)
 let nr = floor(mean((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(nb-1) + 0.5)
 set el = ( )
 let i = 1
 while i le nr
  meas tran te when w=0 rise=$&i td=$&trel
  set el = ( $el $&te )
  let i = i + 1
 end
 echo RESULT {$node}_edges $el
end
meas tran iavg avg i(VDUT) from=$&trel to=@TSTOP@
let idd = iavg*1e3
echo RESULT idd $&idd
wrdata @WAVE@ v(fck) v(xp.mx) v(mc) v(xp.sel0) v(xp.sel1) v(xp.sel2) v(xp.sel3) v(xp.sel4) v(xp.sel5) v(xp.sel6) v(xp.sel7) v(out)
quit
.endc
.end

* prescaler_ratio -- Lab 3 bench: counts, glitches, current and timing margin of
* the 32/33 prescaler, driven by an ideal 8-phase stand-in for the ILFD.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @STDCELLS@ @PHREF@
*   @FIN@    input frequencies in GHz (a list: looped inside this one process)
*   @MC@     modulus control values 0/1 (a list: looped inside each fin);
*            2 = MC driven the way the counters drive it: a kit flop clocked
*            by OUT toggles MC on every OUT rising edge (after its clock-to-Q),
*            so MC holds for one output period and changes right after the
*            edge that starts it.  As in Lab 4's contract, the modulus of the
*            period starting at OUT edge k is MC sampled 16 input cycles before
*            edge k (mid previous period): that period must count 32 + it.
*   @NSKIP@  output periods skipped after reset (settling), @NPER@ periods judged
*   @VCM@ @VSW@ phase common mode and single-ended peak-to-peak swing (V)
*   @RSRC@   source resistance of each phase (ohm), @TRF@ phase edge time in Tin
* Ideal sources are bench only: phase k (Pk/Nk) crosses its midpoint rising at
* t0 + k*Tin (it lags P(k-1) by one input period, 45 deg at fin/8);
* the input period Tin = 1/fin is the ideal RF reference: every OUT period is
* counted in input cycles (its length over Tin, which must be within 0.25 of a
* whole number).
* RESULT lines per point (tag = <fin GHz>_<MC>):
*   counts_TAG   input cycles of every OUT period in the window (integers;
*                a period that is not a whole number of Tin is printed as is)
*   glitch_TAG   narrowest pulse (high or low) at the mux output MX (the
*                restored, CMOS mux output that clocks the divide-by-4) in
*                the window, in Tin
*   idd_TAG      prescaler supply current (no ILFD), mean over the window, mA
*   margin_TAG   (MC=1) smallest timing margin of a phase step, in Tin:
*                add of the lagging phase before the old phase falls (4 Tin
*                after its rising edge), removal of the old phase before the
*                new one rises again (3 Tin after its falling edge).  The
*                phase edges are the ideal ones, or with @PHREF@ = 1 those of
*                the DUT's restored phases PH0..PH7 (a mux after per-phase
*                level restoring: the window lies at its inputs)
*   phdelay_TAG  (@PHREF@ = 1) mean delay of PH0..PH7 rising / falling edges
*                after the ideal phase edges, and the spread of the rising
*                delays over the eight phases, in Tin (each step's window
*                uses the delay of its own phase)
*   steps_TAG    number of phase steps seen in the window
*   mcbits_TAG   (MC mode 2) MC (0/1) 16 Tin before the start of every counted period
.lib @MODELLIB@ @CORNER@
.include @STDCELLS@
.include @DUT@
.option temp=@TEMP@ klu
* KLU, not Sparse: the same timepoints, a cheaper factor.  Side by side on the reference
* (2.0 GHz, MC 0/1/2): tt 206 s vs 265 s with every RESULT equal; ff/1.98 V/-40 C (18
* Newton iterations per timepoint either way) 915 s vs 1223 s, the counts equal, the
* timing margin 2.603 vs 2.649 Tin and the glitch 3.911 vs 3.890 Tin (the step is Tin/6).
.param vdd=@VDD@ fin=2.0 mcv=0 vcm=@VCM@ vsw=@VSW@ trf=@TRF@
.param tin={1n/fin} t0={2n}
* smooth phases (no breakpoints): tanh-shaped sine, 10-90 % edge = trf*Tin
.param wo={0.785398163397448*fin*1e9} ash={2.8/trf}
VSUP vdd 0 {vdd}
VDUT vdd vddd 0
* MC: static (mcv 0/1) or toggled by the counters' stand-in (mcv 2)
BMC mc 0 V = mcv < 1.5 ? mcv*vdd : v(mcq)
XMCR rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
XMCT out mcnb rstb 0 0 vdd vdd mcq sky130_fd_sc_hd__dfrtp_1
XMCI mcq 0 0 vdd vdd mcnb sky130_fd_sc_hd__inv_1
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
VRST rst 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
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
X1 vddd 0 p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 mc rst out prescaler
* the counters' clock input as load
COUT out 0 10f
.control
set vdd = @VDD@
let vth = @VDD@/2
let nskip = @NSKIP@
let nper = @NPER@
foreach f @FIN@
 foreach m @MC@
  alterparam fin = $f
  alterparam mcv = $m
  reset
  let tin = 1e-9/$f
  let t0 = 2e-9
  let tstart = t0 + nskip*33*tin
  let tstop = tstart + (nper+1)*33*tin + 2*tin
  let tstep = tin/@STEPDIV@
  tran $&tstep $&tstop
  * window index
  let ist = floor(mean(time lt tstart)*length(time))
  let nt = length(time)
  * ---- OUT rising edges in the window -> counts
  let b = v(out)[ist,nt-1] gt vth
  let nb = length(b)
  let nr = floor(mean((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(nb-1) + 0.5)
  let np = nr - 1
  if np gt nper
   let np = nper
  end
  set cl = ( )
  set ml = ( )
  let tre = tstop
  let i = 1
  let tprev = 0
  while i le np + 1
   meas tran tre when v(out)=$&vth rise=$&i td=$&tstart
   if i gt 1
    let q = (tre - tprev)/tin
    let r = floor(q + 0.5)
    if abs(q - r) lt 0.25
     let c = r
    else
     let c = floor(q*100 + 0.5)/100
    end
    set cl = ( $cl $&c )
    let tmid = tprev - 16*tin
    meas tran mcmid find v(mc) at=$&tmid
    let mb = mcmid gt vth
    set ml = ( $ml $&mb )
   end
   let tprev = tre
   let i = i + 1
  end
  echo RESULT counts_{$f}_{$m} $cl
  if $m eq 2
   echo RESULT mcbits_{$f}_{$m} $ml
  end
  * ---- narrowest pulse at MX (the mux output as the divide-by-4 sees it)
  let gmin = 1e9
  foreach node mx
   let w = v(x1.mx) - vth
   let b = w[ist,nt-1] gt 0
   let nc = floor(mean(abs(b[1,nb-1] - b[0,nb-2]) gt 0.5)*(nb-1) + 0.5)
   let i = 1
   while i le nc
    meas tran tc when w=0 cross=$&i td=$&tstart
    if i gt 1
     let pwid = (tc - tprev)/tin
     if pwid lt gmin
      let gmin = pwid
     end
    end
    let tprev = tc
    let i = i + 1
   end
  end
  echo RESULT glitch_{$f}_{$m} $&gmin
  * ---- current (mean over the window)
  meas tran iavg avg i(VDUT) from=$&tstart to=$&tre
  let idd = iavg*1e3
  echo RESULT idd_{$f}_{$m} $&idd
  * ---- where the window lies: at the ideal phases, or (@PHREF@ = 1) at the
  * DUT's restored phases PH0..PH7 when it restores each phase before its mux:
  * delay of each PHk's rising and falling edge from the ideal phase edge
  let dpr = vector(8)*0
  let dpf = vector(8)*0
  if @PHREF@ gt 0
   foreach k 0 1 2 3 4 5 6 7
    meas tran tphr when v(x1.ph$k)=$&vth rise=1 td=$&tstart
    meas tran tphf when v(x1.ph$k)=$&vth fall=1 td=$&tstart
    let x = tphr - t0 - $k*tin
    let y = x - 8*tin*floor(x/(8*tin))
    if y gt 4*tin
     let y = y - 8*tin
    end
    let dpr[$k] = y
    let x = tphf - t0 - ($k + 4)*tin
    let y = x - 8*tin*floor(x/(8*tin))
    if y gt 4*tin
     let y = y - 8*tin
    end
    let dpf[$k] = y
   end
   let phr = mean(dpr)/tin
   let phf = mean(dpf)/tin
   let phs = (maximum(dpr) - minimum(dpr))/tin
   echo RESULT phdelay_{$f}_{$m} $&phr $&phf $&phs
  end
  * ---- phase steps: add and removal margins (Tin)
  let madd = 99
  let mrem = 99
  let nst = 0
  foreach k 0 1 2 3 4 5 6 7
   let w = v(x1.sel$k) - vth
   let b = w[ist,nt-1] gt 0
   let nru = floor(mean((b[1,nb-1] - b[0,nb-2]) gt 0.5)*(nb-1) + 0.5)
   let nfa = floor(mean((b[0,nb-2] - b[1,nb-1]) gt 0.5)*(nb-1) + 0.5)
   let i = 1
   while i le nru
    meas tran ts when w=0 rise=$&i td=$&tstart
    let x = ts - t0 - ($k - 1)*tin
    let d = x - 8*tin*floor(x/(8*tin))
    let kold = $k + 7 - 8*floor(($k + 7)/8)
    let mg = 4 - (d - dpf[kold])/tin
    if mg lt madd
     let madd = mg
    end
    let nst = nst + 1
    let i = i + 1
   end
   let i = 1
   while i le nfa
    meas tran ts when w=0 fall=$&i td=$&tstart
    let x = ts - t0 - ($k + 5)*tin
    let d = x - 8*tin*floor(x/(8*tin))
    let mg = 3 - (d - dpr[$k])/tin
    if mg lt mrem
     let mrem = mg
    end
    let i = i + 1
   end
  end
  echo RESULT steps_{$f}_{$m} $&nst
  if nst gt 0
   let mmin = madd
   if mrem lt mmin
    let mmin = mrem
   end
   echo RESULT margin_{$f}_{$m} $&mmin
   echo RESULT margin_add_{$f}_{$m} $&madd
   echo RESULT margin_rem_{$f}_{$m} $&mrem
  end
  destroy all
 end
end
quit
.endc
.end

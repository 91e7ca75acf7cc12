* ilfd_lock -- the ILFD (subckt ilfd, schematic or RC-extracted) at one input frequency.
* One deck for the three measurements of Lab 2:
*   free-running   ARF = 0: RF pins held at VRFCM (DC), the ring runs free -> fout_mhz, idd_ma
*   lock           ARF = 0.5 (1 V peak differential): lock test at FIN
*   phase spacing  when locked: the 8 phases against 45 deg steps, % of the output period
* MC > 0: mismatch Monte Carlo, MC runs after `setseed SEED` (corner tt_mm), each run judged.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @INCLUDES@ (.include lines: leaf, bias, ilfd)
*   @FIN@ (Hz) @ARF@ (V, per side) @VRFCM@ (V) @TSTOP@ (ns) @TSTEP@ (s, max step)
*   @CW@ (F, bench wiring estimate per phase node; 0 for an RC-extracted DUT, or the extra
*   load per tap of tools/ilfd_sizing_study.tcl -tapc: the whole divider's top wiring) @SEED@ @MC@
* Output load (every phase): the Lab 3 prescaler's input as kit devices (subckt phaseload,
* ~24 fF per tap), supplied from VDDL so that IDD is the ILFD's alone.
* Lock (all of):
*   per_err_pct  mean output period over the last 20 cycles vs 8/FIN: |.| < 0.1 %
*   drift_deg    max-min over those 21 rising crossings of the output phase against the input
*                grid (output degrees; one input cycle = 45 deg): < 20 deg (a slip or a beat
*                shows here even when the mean ratio looks right: false locks to /7../9)
*   nrise        >= 60 rising crossings of o1p-o1n (50 mV hysteresis) after 5 ns
* pullin_ns: time of the last crossing whose phase (mod one input cycle) is > 10 deg from its
*   final value; run_margin_ns = time from pull-in to the start of the judged 20 cycles
*   (negative: the run is too short to judge -> lock = 0).
* phase_err_pct: max over k of |t_k - t_0 - k T/8| / T, k = 0..7 (differential crossings:
*   rising of o(k+1)p-o(k+1)n for k = 0..3, falling for k = 4..7), over the last two cycles.
.lib @MODELLIB@ @CORNER@
@INCLUDES@
.option temp=@TEMP@
VDD vdd 0 @VDD@
VDDL vddl 0 @VDD@
VRP rfp 0 dc @VRFCM@ sin(@VRFCM@ @ARF@ @FIN@)
VRN rfn 0 dc @VRFCM@ sin(@VRFCM@ -@ARF@ @FIN@)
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
.csparam tstop=@TSTOP@e-9
.csparam fin=@FIN@
.control
let nmc = @MC@
let run = 0
if nmc gt 0
  setseed @SEED@
else
  let nmc = 1
end
while run lt nmc
if @MC@ gt 0
  mc_source
end
tran @TSTEP@ $&tstop
let v1 = v(o1p)-v(o1n)
let tt0 = time
let n = length(v1)
let hys = 0.05
let trise = vector(4000)
let nrise = 0
let armed = 0
let i = 1
while i lt n
  if v1[i-1] lt -hys
    let armed = 1
  end
  if (armed gt 0.5) and (v1[i-1] lt 0) and (v1[i] ge 0) and (tt0[i] gt 5e-9) and (nrise lt 4000)
    let trise[nrise] = tt0[i-1] - v1[i-1]*(tt0[i]-tt0[i-1])/(v1[i]-v1[i-1])
    let nrise = nrise + 1
    let armed = 0
  end
  let i = i + 1
end
let tw = 0.5*tstop
meas tran vmax max v1 from=$&tw to=$&tstop
meas tran vmin min v1 from=$&tw to=$&tstop
let amp = (vmax-vmin)/2
meas tran iavg avg i(VDD) from=$&tw to=$&tstop
let idd = -iavg*1e3
echo RESULT run $&run
echo RESULT amp_v $&amp
echo RESULT nrise $&nrise
echo RESULT idd_ma $&idd
let tin = 1/fin
let tnom = 8*tin
if (nrise ge 22) and (amp gt 0.1)
  let k0 = nrise - 21
  let tk = vector(21)
  let k = 0
  while k lt 21
    let tk[k] = trise[k0+k]
    let k = k + 1
  end
  let tper = (tk[20]-tk[0])/20
  let fout = 1e-6/tper
  let perr = (tper - tnom)/tnom*100
  let dev = (tk - tk[0] - vector(21)*tnom)/tnom*360
  let drift = vecmax(dev) - vecmin(dev)
  let tl = trise[nrise-1]
  let tpull = 0
  let k = 0
  while k lt nrise
    let e = (trise[k] - tl)*fin
    let e = abs(e - floor(e + 0.5))*45
    if e gt 10
      let tpull = trise[k]
    end
    let k = k + 1
  end
  let tpull_ns = tpull*1e9
  let margin_ns = (tk[0] - tpull)*1e9
  let lk = (abs(perr) lt 0.1) * (drift lt 20) * (nrise ge 60) * (margin_ns ge 0)
* phase spacing over the last two full cycles (T = measured period)
  let v2 = v(o2p)-v(o2n)
  let v3 = v(o3p)-v(o3n)
  let v4 = v(o4p)-v(o4n)
  let perr8 = 0
  let c = 3
  while c ge 2
    let t0 = trise[nrise-c]
    let td = t0 - tper/16
    meas tran p0 when v1=0 rise=1 td=$&td
    meas tran p1 when v2=0 rise=1 td=$&td
    meas tran p2 when v3=0 rise=1 td=$&td
    meas tran p3 when v4=0 rise=1 td=$&td
    meas tran p4 when v1=0 fall=1 td=$&td
    meas tran p5 when v2=0 fall=1 td=$&td
    meas tran p6 when v3=0 fall=1 td=$&td
    meas tran p7 when v4=0 fall=1 td=$&td
    let ph = vector(8)
    let ph[0] = p0
    let ph[1] = p1
    let ph[2] = p2
    let ph[3] = p3
    let ph[4] = p4
    let ph[5] = p5
    let ph[6] = p6
    let ph[7] = p7
    let er = abs((ph - p0)/tper*100 - vector(8)*12.5)
    if vecmax(er) gt perr8
      let perr8 = vecmax(er)
    end
    let c = c - 1
  end
else
  let fout = 0
  let perr = 100
  let drift = 360
  let tpull_ns = -1
  let margin_ns = -1
  let lk = 0
  let perr8 = 100
end
echo RESULT fout_mhz $&fout
echo RESULT per_err_pct $&perr
echo RESULT drift_deg $&drift
echo RESULT pullin_ns $&tpull_ns
echo RESULT run_margin_ns $&margin_ns
echo RESULT phase_err_pct $&perr8
echo RESULT lock $&lk
meas tran vbpa avg v(vbpm) from=$&tw to=$&tstop
echo RESULT vbp $&vbpa
let run = run + 1
end
quit
.endc
.end

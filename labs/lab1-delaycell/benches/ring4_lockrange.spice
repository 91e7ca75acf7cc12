* ring4_lockrange -- lock test of the 4-cell ring array (8 phases) at one input frequency.
* Array: plain 4-stage differential ring (latch ring). Cell k pair 1 (INP/INN) is driven by
* cell k-1, the last stage crossed (one inversion) -> 8 phases 45 deg apart; each cell's
* pair 2 (CPP/CPN) is cross-coupled on its own outputs (CPP=OUTP, CPN=OUTN: regenerative
* latch), so the pairs switch hard and the tail injection reaches fin/8 through the
* 7th/9th switching harmonics. Bias: fixed bench sources VBP (triode-load gate) and VBN
* (DC tail gate; 0 = tails driven by the RF injection devices only).
* RF: RFP/RFN = VRFCM +- ARF sin(2 pi FIN t), ARF=0.5 -> 1 V peak differential.
* CW: wiring estimate per ring node (bench-only capacitor = estimated wiring C, not a design
* capacitor; the extraction replaces it in Lab 2).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @FIN@ @ARF@ @TSTOP@ (ns) @VRFCM@ @VSW@
*           @RLEN@ (unused here) @CW@ (F) @TSTEP@ (s, max step) @VBP@ @VBN@ (V)
* Lock test (printed as RESULT lines):
*   amp_v        differential amplitude of v(o1p)-v(o1n) over the second half (< 0.1 V: no oscillation)
*   nrise        rising zero crossings of v(o1p)-v(o1n) after 5 ns (50 mV hysteresis)
*   per_err_pct  mean output period over the last 20 output cycles vs 8/FIN, in %
*   drift_deg    max-min over those 21 crossings of the output phase against the input grid
*                (output degrees; one input cycle = 45 deg), i.e. phase drift / slips
*   lock         1 when |per_err_pct| < 0.1 and drift_deg < 20 and nrise >= 60
*   pullin_ns    time of the last crossing whose phase (mod one input cycle) is more than
*                10 deg from its final value (pull-in time; meaningful when lock = 1)
*   idd_ring_ma / idd_total_ma  mean array / total supply current (equal: no bias circuit here)
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=@VSW@ vrfcm=@VRFCM@ rlen=@RLEN@
VBP vbp 0 @VBP@
VBN vbn 0 @VBN@
VRFCM rfcm 0 {vrfcm}
VRP rfp 0 dc {vrfcm} sin({vrfcm} @ARF@ @FIN@)
VRN rfn 0 dc {vrfcm} sin({vrfcm} -@ARF@ @FIN@)
VSA vdd vdda 0
* cell: VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP
X1 vdda 0 o4n o4p o1p o1n o1p o1n rfp rfn vbn vbp delaycell
X2 vdda 0 o1p o1n o2p o2n o2p o2n rfp rfn vbn vbp delaycell
X3 vdda 0 o2p o2n o3p o3n o3p o3n rfp rfn vbn vbp delaycell
X4 vdda 0 o3p o3n o4p o4n o4p o4n rfp rfn vbn vbp delaycell
CW1P o1p 0 @CW@
CW1N o1n 0 @CW@
CW2P o2p 0 @CW@
CW2N o2n 0 @CW@
CW3P o3p 0 @CW@
CW3N o3n 0 @CW@
CW4P o4p 0 @CW@
CW4N o4n 0 @CW@
.ic v(o1p)=@VDD@ v(o1n)=1.2
.csparam tstop=@TSTOP@e-9
.csparam fin=@FIN@
.control
op
echo RESULT vbn $&v(vbn)
echo RESULT vbp $&v(vbp)
tran @TSTEP@ $&tstop
let v1 = v(o1p)-v(o1n)
let tt0 = time
let n = length(v1)
* rising crossings of v1 with hysteresis (armed below -HYS, counted at the zero crossing)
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
echo RESULT amp_v $&amp
echo RESULT nrise $&nrise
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
  let perr = (tper - tnom)/tnom*100
  echo RESULT per_err_pct $&perr
  let dev = (tk - tk[0] - vector(21)*tnom)/tnom*360
  let drift = vecmax(dev) - vecmin(dev)
  echo RESULT drift_deg $&drift
* phase of each crossing against the input grid (mod one input cycle), vs the final one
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
  echo RESULT pullin_ns $&tpull_ns
  let lk = (abs(perr) lt 0.1) * (drift lt 20) * (nrise ge 60)
  echo RESULT lock $&lk
else
  echo RESULT per_err_pct 100
  echo RESULT drift_deg 360
  echo RESULT pullin_ns -1
  echo RESULT lock 0
end
let tw = 0.5*tstop
meas tran iavg avg i(VSA) from=$&tw to=$&tstop
let ir = iavg*1e3
echo RESULT idd_ring_ma $&ir
meas tran ibias avg i(VDD) from=$&tw to=$&tstop
let it = -ibias*1e3
echo RESULT idd_total_ma $&it
quit
.endc
.end

* delaycell_dcgain -- DC gain of one cell (pair 2 latched on its own outputs, as in the ring),
* loaded by one identical cell.  The cell is one of two kinds, and the ring's start condition
* differs (hand-analysis.md sec. 1):
*  - monostable (latch gm2 < load G_L): one DC state; the ring starts when the small-signal
*    gain at the balanced point A(0) = gm1/(G_L - gm2) meets A(0) cos45 >= 1.
*  - bistable (gm2 > G_L): at the balanced point A(0) is negative (regenerative); the ring
*    runs only if each cell flips when its input is the level L a latched cell drives, so the
*    gain that counts is the large-signal one: 2 L over the input hysteresis width (>= 1).
* A DC servo sets the input where vod = 0 (the balanced point, on the middle branch of a
* bistable cell's S-curve; off zero input on a leaf whose wiring is not symmetric) and an AC
* analysis there gives A(0); its sign is the kind.
*   gain = A(0)                              if A(0) > 0 (monostable)
*        = 2 L / (trip_up - trip_down)       otherwise (bistable)
* L: the differential level of a latched identical cell (XL, its pairs on its own outputs),
* which is also this cell's output for an input of +-L.  The trips are the folds of the DC
* transfer at that level's CM, found without a ramp: the servo sweeps vod from the balanced
* point to -L and to +L, the input it needs is the S-curve vid(vod), its largest value on the
* way down the rising trip and its smallest on the way up the falling one.  A trip beyond
* +-L (the latch holds against a latched cell: the ring stalls) gives a gain under 1.  A ramp
* cannot tell the kinds apart: a cell with no hysteresis shows a width near zero (the ramp's
* lag) and a "gain" of hundreds, and a latch's trips lag a ramp.
* RESULT: gain, a0 (signed), bistable (1/0), vid_bal_mv (the balanced input), idd (at the
* balanced point), vbn vbp vocm; for a bistable cell also level_mv, trip_up_mv, trip_down_mv.
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ are substituted by Tcl string map.
* Input CM for A(0) = output CM of a balanced replica cell (node repcm, bench_bias.spice);
* pair 2 (CPP/CPN) cross-coupled on the cell's own outputs as in the latch ring; RF pins at VRFCM.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/../../lab2-ilfd/reference/ilfd_bias.spice
.include @BENCHDIR@/bench_bias.spice
* the bistable test drives the cell as the ring does, at the levels of a latched identical
* cell: XL has pair 1 and pair 2 on its own outputs, started latched (.ic: transient only);
* its differential level L and output CM, read after 20 ns, set the S-curve's range and CM
XL vdd 0 latp latn latp latn latp latn rfcm rfcm vbn vbp delaycell
.ic v(latp)=@VDD@ v(latn)=0
* input CM: the balanced replica's output CM for the balanced point and A(0) (VBAL = 1), VCML
* (set to the latched level's CM) for the S-curve (VBAL = 0)
VBAL bal 0 1
VCML cmfix 0 0
Bcm cm 0 V = v(bal) * v(repcm) + (1 - v(bal)) * v(cmfix)
* servo (DC only): the input vid = -100 (vod - vt) through a 1e9 s low pass, so at DC vod
* is held at the target VT to 1/100 of the input and at 1 kHz the loop is open (1.6e-13 of
* it reaches the input); VT = 0 is the balanced point, a sweep of VT the S-curve vid(vod).
* The gain: 100 keeps the loop's solution unique where |d vid / d vod| < 100 (a latch's middle
* branch: 1/|A(0)|, 10 for A(0) = -0.1); at 1000 Newton jumped to far solutions (hundreds of
* volts) at single points of a sweep, and a bounded servo (tanh) cost it 50x the time.
VT vt 0 0
Bsv sv0 0 V = -100 * (v(outp) - v(outn) - v(vt))
Rsv sv0 sv 1e9
Csv sv 0 1
VAC id sv dc 0 ac 1
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
VS1 vdd vdd1 0
X1 vdd1 0 inp inn outp outn outp outn rfcm rfcm vbn vbp delaycell
* load: next stage (pair 1 driven by the DUT, pair 2 latched on its own outputs)
X2 vdd 0 outp outn lp ln lp ln rfcm rfcm vbn vbp delaycell
.control
* balanced point (servo on)
op
echo RESULT vbn $&v(vbn)
echo RESULT vbp $&v(vbp)
let idd = i(VS1)
echo RESULT idd $&idd
let vocm = (v(outp)+v(outn))/2
echo RESULT vocm $&vocm
let vbal = (v(inp) - v(inn)) * 1000
echo RESULT vid_bal_mv $&vbal
ac lin 1 1k 1k
let a0 = real(v(outp) - v(outn))
echo RESULT a0 $&a0
* a variable: the vector a0 stays in the ac plot
set a0v = $&a0
if $a0v > 0
  echo RESULT bistable 0
  echo RESULT gain $a0v
else
* bistable: the latched level L and its CM, then the S-curve at that CM from the balanced
* point out to vod = -L and to +L; its folds are the trips (the largest input on the way
* down, the smallest on the way up)
  tran 0.1n 20n
  let dv = v(latp) - v(latn)
  let cmv = (v(latp) + v(latn)) / 2
  meas tran lev find dv at=20n
  meas tran cml find cmv at=20n
  let levm = lev*1000
  echo RESULT level_mv $&levm
  if lev < 0.01
    echo Error: delaycell_dcgain: the latched cell XL holds no level, L = $&levm mV
    quit
  end
  let nlev = -lev
  let stp = lev / 125
  let nstp = -stp
  set levv = $&lev
  set nlevv = $&nlev
  set stpv = $&stp
  set nstpv = $&nstp
  set cmlv = $&cml
  alter VCML dc = $cmlv
  alter VBAL dc = 0
* Where the latch holds, the servo pushes the input far past the rails to move vod (the S-curve
* runs off to infinity): a trip past 2 V reads as 2 V (no input within the rails flips it).
  dc VT 0 $nlevv $nstpv
  let xin = v(id)
  meas dc xup max xin
  if xup > 2
    let xup = 2
  end
  let tum = xup*1000
  echo RESULT trip_up_mv $&tum
  set xupv = $&xup
  dc VT 0 $levv $stpv
  let xin = v(id)
  meas dc xdn min xin
  if xdn < -2
    let xdn = -2
  end
  let tdm = xdn*1000
  echo RESULT trip_down_mv $&tdm
* no fold at the latched CM (the curve monotonic, both extremes at the balanced point): the
* width is floored at 1 uV, and the figure says no latch holds the ring
  let width = $xupv - xdn
  if width < 1e-6
    let width = 1e-6
  end
  let gain = 2*$levv/width
  echo RESULT bistable 1
  echo RESULT gain $&gain
end
quit
.endc
.end

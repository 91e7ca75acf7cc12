* Lab 4: transistor-level check of the synthesized counters (kit standard
* cells from sky130_fd_sc_hd.spice) at @CORNER@ / @VDD@ V / @TEMP@ C.
* clk from a bench source at 62.5 MHz (16 ns; rising edges at 8 + 16k ns);
* s tied to @S@.  After every clock edge k, MC and out are sampled at mid
* period (16(k+1) ns): m_k is the modulus control registered on edge k (the
* prescaler uses it for the period starting at edge k+1), o_k the output
* during period k.  An output period starts at edge k with o_(k-1)=0, o_k=1.
* RESULT lines:
*   out_period   clocks between the 2nd and 3rd output period starts (16)
*   mc_high      periods of the output period with MC=1 (S)
*   mc_first     1 when those are exactly periods 0..S-1
*   mc_high2     the same count for the next output period
* Placeholders: @NETLIST@ (counters subckt), @XDUT@ (its instance line,
* pins by name: nets clk rst_n s0 s1 s2 mc out vdd 0), @S@ (0..7), @S0@..@S2@
* (pin voltages of s), @CORNER@ @VDD@ @TEMP@, @VHALF@ (logic threshold,
* VDD/2), @TSTEP@ (max step; the samples are read from the linearized
* waveform on that grid, so it divides 16 ns: @SPP@ = 16 ns / TSTEP).
.lib @MODELLIB@ @CORNER@
.include @NETLIST@
.temp @TEMP@
* KLU: the RC-extracted counters (1760 nodes) run 1.8x faster than with Sparse 1.3
.option klu
.csparam sval=@S@
.csparam vhalf=@VHALF@
.csparam spp=@SPP@

VDD vdd 0 @VDD@
VCLK clk 0 PULSE(0 @VDD@ 7.95n 0.1n 0.1n 7.9n 16n)
VRST rst_n 0 PWL(0 0 4n 0 4.1n @VDD@)
VS0 s0 0 @S0@
VS1 s1 0 @S1@
VS2 s2 0 @S2@
@XDUT@
CMC mc 0 5f
COUT out 0 5f

.control
set noaskquit
tran @TSTEP@ 820n
linearize v(mc) v(out)
let nk = 50
let m = vector(nk)
let o = vector(nk)
let k = 0
while k < nk
  let idx = spp*(k+1)
  let vm = v(mc)[idx]
  let vo = v(out)[idx]
  let m[k] = 0
  let o[k] = 0
  if vm > vhalf
    let m[k] = 1
  end
  if vo > vhalf
    let o[k] = 1
  end
  let k = k + 1
end
* output period starts
let st = vector(4)
let ns = 0
let k = 1
while k < nk
  if o[k] > 0.5
    if o[k-1] < 0.5
      if ns < 4
        let st[ns] = k
      end
      let ns = ns + 1
    end
  end
  let k = k + 1
end
echo RESULT starts $&ns
if ns >= 3
  let per = st[2] - st[1]
  echo RESULT out_period $&per
  let cnt = 0
  let first = 1
  let j = 0
  while j < 16
    let mm = m[st[1] + j - 1]
    let cnt = cnt + mm
    if mm > 0.5
      if j >= sval
        let first = 0
      end
    else
      if j < sval
        let first = 0
      end
    end
    let j = j + 1
  end
  echo RESULT mc_high $&cnt
  echo RESULT mc_first $&first
  let cnt2 = 0
  let j = 0
  while j < 16
    let cnt2 = cnt2 + m[st[2] + j - 1]
    let j = j + 1
  end
  if st[2] + 15 < nk
    echo RESULT mc_high2 $&cnt2
  end
end
.endc
.end

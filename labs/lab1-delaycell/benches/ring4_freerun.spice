* ring4_freerun -- 4-cell ring array (8 phases) of delaycell, schematic level.
* Array: two 2-stage rings closed through pair 1 (IL1->IL2->x IL1, IL3->IL4->x IL3),
* coupled through pair 2 (IL1->IL3->IL2->IL4->x IL1). Phases IL1 0, IL3 45, IL2 90, IL4 135 deg.
* RF: RFP/RFN = VRFCM +- @ARF@ sin(fin=@FIN@) (ARF=0 -> free-running; 0.5 -> 1 V peak diff).
* Template: @MODELLIB@ @CORNER@ @VDD@ @TEMP@ @DUT@ @FIN@ @ARF@ @TSTOP@ (ns).
* Lock: output frequency within 0.1 % of fin/8 over the last 20 output cycles.
.lib @MODELLIB@ @CORNER@
.include @DUT@
.option temp=@TEMP@
VDD vdd 0 @VDD@
.param vsw=0.35 vrfcm=0.8 rlen=10
.include @BENCHDIR@/bench_bias.spice
VRP rfp 0 dc {vrfcm} sin({vrfcm} @ARF@ @FIN@)
VRN rfn 0 dc {vrfcm} sin({vrfcm} -@ARF@ @FIN@)
VSA vdd vdda 0
X1 vdda 0 o2n o2p o4n o4p o1p o1n rfp rfn vbn vbp delaycell
X2 vdda 0 o1p o1n o3p o3n o2p o2n rfp rfn vbn vbp delaycell
X3 vdda 0 o4n o4p o1p o1n o3p o3n rfp rfn vbn vbp delaycell
X4 vdda 0 o3p o3n o2p o2n o4p o4n rfp rfn vbn vbp delaycell
.ic v(o1p)=@VDD@ v(o1n)=1.2
.csparam tstop=@TSTOP@e-9
.control
op
echo RESULT vbn $&v(vbn)
echo RESULT vbp $&v(vbp)
tran 20p $&tstop
let v1 = v(o1p)-v(o1n)
let v2 = v(o2p)-v(o2n)
let v3 = v(o3p)-v(o3n)
let v4 = v(o4p)-v(o4n)
* last 20 cycles: find the number of rising crossings available
let tw = tstop*0.5
meas tran ta when v1=0 rise=1 td=$&tw
let tb0 = ta
meas tran tb when v1=0 rise=21 td=$&tw
let f = 20/(tb-ta)
echo RESULT f_out $&f
let fin8 = @FIN@/8
let err = (f - fin8)/fin8*100
echo RESULT f_err_pct $&err
meas tran t3 when v3=0 rise=1 td=$&tb0
meas tran t2 when v2=0 rise=1 td=$&tb0
meas tran t4 when v4=0 rise=1 td=$&tb0
let p3 = (t3-ta)*f*360
let p2 = (t2-ta)*f*360
let p4 = (t4-ta)*f*360
echo RESULT phase_il3 $&p3
echo RESULT phase_il2 $&p2
echo RESULT phase_il4 $&p4
meas tran iavg avg i(VSA) from=$&tw to=$&tstop
echo RESULT idd_ring $&iavg
meas tran ibias avg i(VDD) from=$&tw to=$&tstop
let ibias = -ibias
echo RESULT idd_total $&ibias
quit
.endc
.end

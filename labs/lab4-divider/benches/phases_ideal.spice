* phases_ideal -- ideal 8-phase stand-in for the ILFD (bench sources only),
* included into chain.spice.  Phase k (pk/nk) crosses its midpoint rising at
* t0 + k*Tin: it lags p(k-1) by one input period (45 deg at fin/8), as the
* ILFD's phases do.  Tanh-shaped sines (no breakpoints), 10-90 % edge about
* trf Tin, common mode vcm V, single-ended swing vsw V peak-to-peak,
* rsrc ohm source resistance per phase (the ILFD's output resistance).
* Fills: fin (GHz) t0 (s) vcm vsw trf rsrc
.param ph_wo={0.785398163397448*@FIN@*1e9} ph_ash={2.8/@TRF@} ph_t0=@T0@
.param ph_vcm=@VCM@ ph_vsw=@VSW@
BP0 sp0 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 0*pi/4))/tanh(ph_ash)
BP1 sp1 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 1*pi/4))/tanh(ph_ash)
BP2 sp2 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 2*pi/4))/tanh(ph_ash)
BP3 sp3 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 3*pi/4))/tanh(ph_ash)
BP4 sp4 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 4*pi/4))/tanh(ph_ash)
BP5 sp5 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 5*pi/4))/tanh(ph_ash)
BP6 sp6 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 6*pi/4))/tanh(ph_ash)
BP7 sp7 0 V = ph_vcm + ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 7*pi/4))/tanh(ph_ash)
BN0 sn0 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 0*pi/4))/tanh(ph_ash)
BN1 sn1 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 1*pi/4))/tanh(ph_ash)
BN2 sn2 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 2*pi/4))/tanh(ph_ash)
BN3 sn3 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 3*pi/4))/tanh(ph_ash)
BN4 sn4 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 4*pi/4))/tanh(ph_ash)
BN5 sn5 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 5*pi/4))/tanh(ph_ash)
BN6 sn6 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 6*pi/4))/tanh(ph_ash)
BN7 sn7 0 V = ph_vcm - ph_vsw/2*tanh(ph_ash*sin(ph_wo*(time-ph_t0) - 7*pi/4))/tanh(ph_ash)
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

* bench_bias.spice -- the bench's stand-in for the ring array's bias circuit,
* included by every Lab 1 bench after `.param vsw=.. vrfcm=.. rlen=..`.
* ---- bench bias (proposal for the array's bias circuit, see README in benches) ----
* Replica cell XREP: pair 1 fully steered to OUTN, pair 2 to OUTP, so each load side
* carries one tail current i_t. Poly reference: res_high_po_0p35 (l={rlen}) held at VSW
* gives i_ref = VSW/Rpoly. Servo 1 (VBN): replica supply current = 2*i_ref.
* Servo 2 (VBP): replica OUTN = VDD - VSW, i.e. load resistance at balance = Rpoly.
* Ideal servo amplifiers (B sources, 1 Meg/10 pF low-pass); devices are kit devices.
VRFCM rfcm 0 {vrfcm}
VSREP vdd vddrep 0
XREP vddrep 0 vdd 0 0 vdd repp repn rfcm rfcm vbn vbp delaycell
XRREF rref 0 0 sky130_fd_pr__res_high_po_0p35 l={rlen}
VRREF rref 0 {vsw}
Bbn vbnr 0 V = max(0, min(v(vdd), 0.75 + 2e5*(2*(-i(VRREF)) - i(VSREP))))
Bbp vbpr 0 V = max(0, min(v(vdd), 0.6 + 300*(v(repn) - v(vdd) + vsw)))
Rfn vbnr vbn 1Meg
Cfn vbn 0 10p
Rfp vbpr vbp 1Meg
Cfp vbp 0 10p
* ---- end bench bias ----

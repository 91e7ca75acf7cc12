* kit_vth_mismatch -- sigma of Vth of one nfet_01v8 and one pfet_01v8 from the
* kit's mismatch models (@CORNER@ = tt_mm), @RUNS@ runs, seed @SEED@.
* Devices at the sizes given (W total, L); Vth read from the model at the op.
* Template: @MODELLIB@ @CORNER@ @TEMP@ @SEED@ @RUNS@ @WN@ @LN@ @WP@ @LP@
.lib @MODELLIB@ @CORNER@
.option temp=@TEMP@
VDN dn 0 0.9
VGN gn 0 0.9
VSP sp 0 1.8
VDP dp 0 0.9
VGP gp 0 0.9
XN dn gn 0 0 sky130_fd_pr__nfet_01v8 W=@WN@ L=@LN@ nf=1
XP dp gp sp sp sky130_fd_pr__pfet_01v8 W=@WP@ L=@LP@ nf=1
.control
let nruns = @RUNS@
let vn = vector(nruns)
let vp = vector(nruns)
let k = 0
setseed @SEED@
while k < nruns
  mc_source
  op
  let vn[k] = @m.xn.msky130_fd_pr__nfet_01v8[vth]
  let vp[k] = @m.xp.msky130_fd_pr__pfet_01v8[vth]
  let k = k + 1
end
let mn = mean(vn)
let mp = mean(vp)
let sn = sqrt(mean((vn-mn)*(vn-mn))*nruns/(nruns-1))*1000
let sp = sqrt(mean((vp-mp)*(vp-mp))*nruns/(nruns-1))*1000
echo RESULT runs $&nruns
echo RESULT sigma_vth_n_mv $&sn
echo RESULT sigma_vth_p_mv $&sp
quit
.endc
.end

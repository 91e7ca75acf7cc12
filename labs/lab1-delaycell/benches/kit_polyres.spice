* kit_polyres -- resistance of the bias reference resistor res_high_po_0p35
* (l = @RLEN@ um) at one resistor corner section (@CORNER@: tt, hh, ll) and
* temperatures -40, 27, 125 C, held at 0.35 V.
* Template: @MODELLIB@ @CORNER@ @RLEN@
.lib @MODELLIB@ @CORNER@
VR r 0 0.35
XR r 0 0 sky130_fd_pr__res_high_po_0p35 l=@RLEN@
.control
foreach t -40 27 125
  option temp=$t
  op
  let rr = 0.35/abs(i(VR))
  echo RESULT r_$t $&rr
end
quit
.endc
.end

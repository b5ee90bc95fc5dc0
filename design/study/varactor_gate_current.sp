* varactor gate current: one PMOS, gate at vcm, source, drain and well at vctrl
* ig is the current into the gate pin, pA
.lib cornerMOSlv.lib @CORNER@
.option temp=@TEMP@

vg   ng  0  dc @VCM@
vctl nc  0  dc @VCM@
xvar nc ng nc nc sg13_lv_pmos w=10u l=10u ng=1 m=1

.control
set num_threads=1
foreach vc @VCTRLS@
  alter vctl dc = $vc
  op
  let igpa = -1e12*vg#branch
  echo "RESULT @CORNER@ @TEMP@ @VCM@ $vc $&igpa"
end
quit
.endc
.end

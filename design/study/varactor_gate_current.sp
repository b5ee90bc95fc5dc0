* varactor_gate_current.sp -- study deck template (ngspice 45 control script).
* Measures the DC gate tunnelling current of a PMOS varactor: one
* sg13_lv_pmos W=10u L=10u, gate held at vcm, source/drain/well tied to vctrl.
* Reported ig = current flowing from the vcm source INTO the gate pin (pA).
* Template: @CORNER@ @TEMP@ @VCM@ @VCTRLS@ are filled in by
* varactor_gate_current.tcl, which writes one deck per case into build/study/.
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

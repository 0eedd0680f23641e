* ==============================================================================
* mdac1_core.sp - drawn stage-1 MDAC, loop open at the OTA outputs
* ==============================================================================
.include ota1.sp
.include bootstrap.sp
.include mdac1_sc.sp

* The OTA output pins (oap, oan) and the output wires (outp, outn) are separate
* ports, so that the loop-gain bench can open the loop there. sump goes to the
* OTA's inverting input.
.subckt mdac1_core vinp vinn outp outn oap oan refp refn vcm vcmi ibias ps psb pse bgs pgs
+ pa pab bga pga lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss
XOTA sumn sump oap oan vctl vref ps psb ibias x1 x2 vdda vss ota1_core_devices
XCM  oap oan vctl vref vcm pa pab ps psb ibias vdda vss ota1_cmfb
XSC  vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+    lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn bfp bfn bap bbp ban bbn
+    topip topin topfp topfn vdda vss mdac1_sc_devices
.ends mdac1_core

* ==============================================================================
* mdac.sp - MDACs of stages 1, 2 and 3 to 8
* ==============================================================================
* Each MDAC is its OTA closed around its switched-capacitor network. The
* summing node of side p (sump) goes to the OTA's inverting input. ps is
* the sample phase, pa the amplify phase, and bg/pg the bootstrap ordering
* lines of each.

* ------------------------------------------------------------------------------
* stage 1
* ------------------------------------------------------------------------------
* mdac1_core is the whole stage with its loop open at the OTA's output pins
* (oap, oan), ahead of the output wires (outp, outn), and with the boosted
* gates of the input (gip, gin) and feedback (gfp, gfn) switches as ports,
* so that the loop-gain bench can open the loop there and hold the switches
* on. mdac1 closes it with the output strap.
.subckt mdac1_core vinp vinn outp outn oap oan refp refn vcm vcmi ibias ps psb pse bgs pgs
+ pa pab bga pga lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss
XOTA sumn sump oap oan pa pab ps psb vcm ibias vdda vss ota1
XSC  vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+    lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac1_sc
.ends mdac1_core

.subckt mdac1 vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb vdda vss
XCORE vinp vinn outp outn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs
+     pa pab bga pga lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac1_core
.ends mdac1

* ------------------------------------------------------------------------------
* stages 2 and 3 to 8
* ------------------------------------------------------------------------------
.subckt mdac2 vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb vdda vss
XOTA sumn sump outp outn pa pab ps psb vcm ibias vdda vss ota2
XSC  vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+    lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac2_sc
.ends mdac2

.subckt mdac3 vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb vdda vss
XOTA sumn sump outp outn pa pab ps psb vcm ibias vdda vss ota2
XSC  vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+    lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac3_sc
.ends mdac3

* ==============================================================================
* mdac1.sp - drawn stage-1 MDAC with its loop closed
* ==============================================================================
.include mdac1_core.sp

.subckt mdac1 vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb vdda vss
XCORE vinp vinn outp outn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs
+     pa pab bga pga lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac1_core
.ends mdac1

* ==============================================================================
* stage.sp - 1.5-bit pipeline stages
* ==============================================================================
* A stage is its MDAC and two comparators at +-VR/4 (+-125 mV). H sees
* thp = t5, thn = t3 and drives half b of Cs; L sees the taps the other way
* round and drives half a. ps is the stage's sample phase and pa its
* amplify phase; qh and ql are the held decisions for the logic.

.subckt stage1 vinp vinn outp outn refp refn vcm vcmi vcmc ibias t3 t5
+ ps psb pse pseb bgs pgs shs shsb stbs pa pab bga pga qh ql vdda vddd vss
XMDAC vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+     lup lupb ldn ldnb hup hupb hdn hdnb vdda vss mdac1
XCH vinp vinn t5 t3 ps psb pse pseb shs shsb stbs pa hup hupb hdn hdnb qh qhb
+   vcmc vdda vddd vss comparator
XCL vinp vinn t3 t5 ps psb pse pseb shs shsb stbs pa lup lupb ldn ldnb ql qlb
+   vcmc vdda vddd vss comparator
.ends stage1

.subckt stage2 vinp vinn outp outn refp refn vcm vcmi vcmc ibias t3 t5
+ ps psb pse pseb bgs pgs shs shsb stbs pa pab bga pga qh ql vdda vddd vss
XMDAC vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+     lup lupb ldn ldnb hup hupb hdn hdnb vdda vss mdac2
XCH vinp vinn t5 t3 ps psb pse pseb shs shsb stbs pa hup hupb hdn hdnb qh qhb
+   vcmc vdda vddd vss comparator
XCL vinp vinn t3 t5 ps psb pse pseb shs shsb stbs pa lup lupb ldn ldnb ql qlb
+   vcmc vdda vddd vss comparator
.ends stage2

.subckt stage3 vinp vinn outp outn refp refn vcm vcmi vcmc ibias t3 t5
+ ps psb pse pseb bgs pgs shs shsb stbs pa pab bga pga qh ql vdda vddd vss
XMDAC vinp vinn outp outn refp refn vcm vcmi ibias ps psb pse bgs pgs pa pab bga pga
+     lup lupb ldn ldnb hup hupb hdn hdnb vdda vss mdac3
XCH vinp vinn t5 t3 ps psb pse pseb shs shsb stbs pa hup hupb hdn hdnb qh qhb
+   vcmc vdda vddd vss comparator
XCL vinp vinn t3 t5 ps psb pse pseb shs shsb stbs pa lup lupb ldn ldnb ql qlb
+   vcmc vdda vddd vss comparator
.ends stage3

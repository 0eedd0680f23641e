* ==============================================================================
* stage1_bench.inc - stage 1 with its phases, bias, taps and load
* ==============================================================================
.include $ROOT/circuits/mdac.sp
.include $ROOT/circuits/stage.sp

* ------------------------------------------------------------------------------
* stage-2 load: sampling network and comparators, no ota2
* ------------------------------------------------------------------------------
* Stage 1 sees stage 2 only through its bootstrapped input switches, its
* capacitors and its comparators' inputs, so ota2 is left out. Its summing
* nodes and outputs float while stage 2 amplifies. Cs then goes to the
* references as in the converter, and Cf keeps the stage-1 residue it
* sampled, within 20 mV of the stage-2 residue that ota2 would leave on it
* for the +-0.48 V residues of these benches.
.subckt stage2_load vinp vinn refp refn vcmi vcmc t3 t5
+ ps psb pse pseb bgs pgs shs shsb stbs pa bga pga vdda vddd vss
XSC vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+   lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss mdac2_sc
XCH vinp vinn t5 t3 ps psb pse pseb shs shsb stbs pa hup hupb hdn hdnb qh qhb
+   vcmc vdda vddd vss comparator
XCL vinp vinn t3 t5 ps psb pse pseb shs shsb stbs pa lup lupb ldn ldnb ql qlb
+   vcmc vdda vddd vss comparator
* ota2's input gates (about 2/3 of the 10 um2 input device's oxide) and output wires
CGP sump vss 40f
CGN sumn vss 40f
CWP outp vss 20f
CWN outn vss 20f
.ends stage2_load

* ------------------------------------------------------------------------------
* phases, bias, taps and references
* ------------------------------------------------------------------------------
XPG clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
+ vddd 0 phasegen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda 0 bias
XLAD refp refn t2 t3 t4 t5 t6 0 ladder
XDEC refp refn vcm 0 refdecap

* ------------------------------------------------------------------------------
* stage 1 and the stage-2 load
* ------------------------------------------------------------------------------
XS1 vinp vinn o1p o1n refp refn vcm vcmi vcmc ib1 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 q1h q1l vdda vddd 0 stage1
XL2 o1p o1n refp refn vcmi vcmc t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 bg1 pg1 vdda vddd 0 stage2_load

* idle bias outputs, each into a diode-connected load as the OTAs' bias inputs
XDL2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* wire estimates as in the converter
* ------------------------------------------------------------------------------
CWO1P  o1p  0 20f
CWO1N  o1n  0 20f
CWP1   p1   0 150f
CWP1B  p1b  0 150f
CWP1E  p1e  0 150f
CWP1EB p1eb 0 150f
CWP2   p2   0 150f
CWP2B  p2b  0 150f
CWP2E  p2e  0 150f
CWP2EB p2eb 0 150f
CWBG1  bg1  0 150f
CWPG1  pg1  0 150f
CWBG2  bg2  0 150f
CWPG2  pg2  0 150f
CWSH1  sh1  0 150f
CWSH1B sh1b 0 150f
CWSTB1 stb1 0 150f
CWSH2  sh2  0 150f
CWSH2B sh2b 0 150f
CWSTB2 stb2 0 150f
CWT3   t3   0 100f
CWT5   t5   0 100f
CWVCMI vcmi 0 100f
CWVCMC vcmc 0 100f

dip: summing nodes of stages 2 to 4 at the start of amplify
* ==============================================================================
* dip.sp - summing-node excursions of stages 2 to 4
* ==============================================================================
.include $ROOT/circuits/mdac.sp
.include $ROOT/circuits/stage.sp

* ------------------------------------------------------------------------------
* supplies, references, bias and ladder
* ------------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
VVCM  vcm_src  0 0.6
RREFP refp_src refp 25
RREFN refn_src refn 25
RVCM  vcm_src  vcm  25
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda 0 bias
XLAD refp refn t2 t3 t4 t5 t6 0 ladder
XDEC refp refn vcm 0 refdecap
XDL1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* clock, every corner of its edges listed
* ------------------------------------------------------------------------------
VCLK clk_src 0 PWL(0 0 5n 0 5.1n {vddd} 30n {vddd} 30.1n 0 55n 0
+ 55.1n {vddd} 80n {vddd} 80.1n 0 105n 0 105.1n {vddd} 130n {vddd}
+ 130.1n 0 155n 0 155.1n {vddd} 180n {vddd} 180.1n 0 205n 0
+ 205.1n {vddd} 230n {vddd} 230.1n 0 255n 0 255.1n {vddd} 280n {vddd}
+ 280.1n 0 305n 0 305.1n {vddd} 330n {vddd} 330.1n 0 355n 0
+ 355.1n {vddd})
RCLK clk_src clk 50
XPG clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
+ vddd 0 phasegen
CWP1 p1 0 150f
CWP1B p1b 0 150f
CWP1E p1e 0 150f
CWP1EB p1eb 0 150f
CWP2 p2 0 150f
CWP2B p2b 0 150f
CWP2E p2e 0 150f
CWP2EB p2eb 0 150f
CWBG1 bg1 0 150f
CWPG1 pg1 0 150f
CWBG2 bg2 0 150f
CWPG2 pg2 0 150f

* ------------------------------------------------------------------------------
* stage-1 residue: full-scale steps at the start of p2, 100 ohm a side
* ------------------------------------------------------------------------------
VINP vsp 0 PWL(0 0.6 31n 0.6 33n 0.825 81n 0.825 83n 0.375 131n 0.375 133n 0.750 181n 0.750 183n 0.450 231n 0.450 233n 0.825 281n 0.825 283n 0.375 331n 0.375 333n 0.650)
VINN vsn 0 PWL(0 0.600 31n 0.600 33n 0.375 81n 0.375 83n 0.825 131n 0.825 133n 0.450 181n 0.450 183n 0.750 231n 0.750 233n 0.375 281n 0.375 283n 0.825 331n 0.825 333n 0.550)
RINP vsp o1p 100
RINN vsn o1n 100

* ------------------------------------------------------------------------------
* stages 2 and 3, and stage 4 as their load
* ------------------------------------------------------------------------------
XS2 o1p o1n o2p o2n refp refn vcm vcmi vcmc ib2 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw3 raw2 vdda vddd 0 stage2
XS3 o2p o2n o3p o3n refp refn vcm vcmi vcmc ib3 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 raw5 raw4 vdda vddd 0 stage3
XS4 o3p o3n o4p o4n refp refn vcm vcmi vcmc ib4 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw7 raw6 vdda vddd 0 stage3
CWO1P o1p 0 20f
CWO1N o1n 0 20f
CWO2P o2p 0 20f
CWO2N o2n 0 20f
CWO3P o3p 0 20f
CWO3N o3n 0 20f
CWO4P o4p 0 20f
CWO4N o4n 0 20f

* 10 Gohm from every node to ground, as in the converter deck: without it no
* DC search (Newton, gmin or source stepping) found the operating point at
* ff, and the configuration allows no transient fallback
.options rshunt=1e10

.tran 0.1n 350n

.control
run
meas tran s2p min v(xs2.xmdac.sump) from=50n to=350n
meas tran s2n min v(xs2.xmdac.sumn) from=50n to=350n
meas tran s3p min v(xs3.xmdac.sump) from=50n to=350n
meas tran s3n min v(xs3.xmdac.sumn) from=50n to=350n
meas tran s4p min v(xs4.xmdac.sump) from=50n to=350n
meas tran s4n min v(xs4.xmdac.sumn) from=50n to=350n
let sum_min_v = min(min(min(s2p, s2n), min(s3p, s3n)), min(s4p, s4n))
let sum2_min_v = min(s2p, s2n)
let sum3_min_v = min(min(s3p, s3n), min(s4p, s4n))
print sum_min_v sum2_min_v sum3_min_v
wrdata dip.txt v(xs3.xmdac.sump) v(xs3.xmdac.sumn) v(o2p) v(o2n) v(o3p) v(o3n) v(p1) v(p2)
.endc
.end

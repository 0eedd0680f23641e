ROAN stage-1 held residue against a 20 mV, 3 MHz sine on vdda
* ==============================================================================
* psrr.sp - stage-1 supply rejection, referred to the input
* ==============================================================================
* The input alternates between zero and both ends of full scale, so the
* residue is held at 0 and at about +-0.48 V, where the two halves of the
* stage are far from symmetric. Each held residue is compared with the same
* sample of a run without the sine.
.include $ROOT/circuits/mdac.sp
.include $ROOT/circuits/stage.sp
.param ripple=0.02
.param per=50n

* ------------------------------------------------------------------------------
* supplies, references, clock
* ------------------------------------------------------------------------------
VDDA vdda 0 SIN({vdd} {ripple} 3meg 0 0 0)
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
VVCM  vcm_src  0 0.6
RREFP refp_src refp 25
RREFN refn_src refn 25
RVCM  vcm_src  vcm  25
VCLK clk_src 0 PULSE(0 {vddd} 5n 100p 100p 24.9n {per})
RCLK clk_src clk 50

* ------------------------------------------------------------------------------
* input
* ------------------------------------------------------------------------------
* vin = 0, +0.49, 0, -0.49 V, five times
VSP vsp 0 PWL(
+ 0 0.6000
+ {1*per-0.5n} 0.6000
+ {1*per+0.5n} 0.8450
+ {2*per-0.5n} 0.8450
+ {2*per+0.5n} 0.6000
+ {3*per-0.5n} 0.6000
+ {3*per+0.5n} 0.3550
+ {4*per-0.5n} 0.3550
+ {4*per+0.5n} 0.6000
+ {5*per-0.5n} 0.6000
+ {5*per+0.5n} 0.8450
+ {6*per-0.5n} 0.8450
+ {6*per+0.5n} 0.6000
+ {7*per-0.5n} 0.6000
+ {7*per+0.5n} 0.3550
+ {8*per-0.5n} 0.3550
+ {8*per+0.5n} 0.6000
+ {9*per-0.5n} 0.6000
+ {9*per+0.5n} 0.8450
+ {10*per-0.5n} 0.8450
+ {10*per+0.5n} 0.6000
+ {11*per-0.5n} 0.6000
+ {11*per+0.5n} 0.3550
+ {12*per-0.5n} 0.3550
+ {12*per+0.5n} 0.6000
+ {13*per-0.5n} 0.6000
+ {13*per+0.5n} 0.8450
+ {14*per-0.5n} 0.8450
+ {14*per+0.5n} 0.6000
+ {15*per-0.5n} 0.6000
+ {15*per+0.5n} 0.3550
+ {16*per-0.5n} 0.3550
+ {16*per+0.5n} 0.6000
+ {17*per-0.5n} 0.6000
+ {17*per+0.5n} 0.8450
+ {18*per-0.5n} 0.8450
+ {18*per+0.5n} 0.6000
+ {19*per-0.5n} 0.6000
+ {19*per+0.5n} 0.3550)
VSN vsn 0 PWL(
+ 0 0.6000
+ {1*per-0.5n} 0.6000
+ {1*per+0.5n} 0.3550
+ {2*per-0.5n} 0.3550
+ {2*per+0.5n} 0.6000
+ {3*per-0.5n} 0.6000
+ {3*per+0.5n} 0.8450
+ {4*per-0.5n} 0.8450
+ {4*per+0.5n} 0.6000
+ {5*per-0.5n} 0.6000
+ {5*per+0.5n} 0.3550
+ {6*per-0.5n} 0.3550
+ {6*per+0.5n} 0.6000
+ {7*per-0.5n} 0.6000
+ {7*per+0.5n} 0.8450
+ {8*per-0.5n} 0.8450
+ {8*per+0.5n} 0.6000
+ {9*per-0.5n} 0.6000
+ {9*per+0.5n} 0.3550
+ {10*per-0.5n} 0.3550
+ {10*per+0.5n} 0.6000
+ {11*per-0.5n} 0.6000
+ {11*per+0.5n} 0.8450
+ {12*per-0.5n} 0.8450
+ {12*per+0.5n} 0.6000
+ {13*per-0.5n} 0.6000
+ {13*per+0.5n} 0.3550
+ {14*per-0.5n} 0.3550
+ {14*per+0.5n} 0.6000
+ {15*per-0.5n} 0.6000
+ {15*per+0.5n} 0.8450
+ {16*per-0.5n} 0.8450
+ {16*per+0.5n} 0.6000
+ {17*per-0.5n} 0.6000
+ {17*per+0.5n} 0.3550
+ {18*per-0.5n} 0.3550
+ {18*per+0.5n} 0.6000
+ {19*per-0.5n} 0.6000
+ {19*per+0.5n} 0.8450)
RINP vsp vinp 50
RINN vsn vinn 50

* ------------------------------------------------------------------------------
* stage 1 with its phases, bias and taps, loaded by stage 2
* ------------------------------------------------------------------------------
XPG clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
+ vddd 0 phasegen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda 0 bias
XLAD refp refn t2 t3 t4 t5 t6 0 ladder
XDEC refp refn vcm 0 refdecap
XS1 vinp vinn o1p o1n refp refn vcm vcmi vcmc ib1 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 q1h q1l vdda vddd 0 stage1
XS2 o1p o1n o2p o2n refp refn vcm vcmi vcmc ib2 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 q2h q2l vdda vddd 0 stage2
* stage 3's sampling load on stage 2
XL3P o2p 0 cap_cmim w=9.08u l=9.08u
XL3N o2n 0 cap_cmim w=9.08u l=9.08u
* idle bias outputs into diode-connected loads as in the converter
XDL3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDL8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
CWO1P o1p 0 20f
CWO1N o1n 0 20f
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
CWSH1 sh1 0 150f
CWSH1B sh1b 0 150f
CWSTB1 stb1 0 150f
CWSH2 sh2 0 150f
CWSH2B sh2b 0 150f
CWSTB2 stb2 0 150f

.save v(o1p) v(o1n) v(p2e)

.control
let lsb = 1/1024
tran 0.1n 1015n 0 0.5n
let o1d = v(o1p) - v(o1n)
meas tran hum2 find o1d when v(p2e)=0.55 fall=4
set hum2 = $&hum2
meas tran hum3 find o1d when v(p2e)=0.55 fall=5
set hum3 = $&hum3
meas tran hum4 find o1d when v(p2e)=0.55 fall=6
set hum4 = $&hum4
meas tran hum5 find o1d when v(p2e)=0.55 fall=7
set hum5 = $&hum5
meas tran hum6 find o1d when v(p2e)=0.55 fall=8
set hum6 = $&hum6
meas tran hum7 find o1d when v(p2e)=0.55 fall=9
set hum7 = $&hum7
meas tran hum8 find o1d when v(p2e)=0.55 fall=10
set hum8 = $&hum8
meas tran hum9 find o1d when v(p2e)=0.55 fall=11
set hum9 = $&hum9
meas tran hum10 find o1d when v(p2e)=0.55 fall=12
set hum10 = $&hum10
meas tran hum11 find o1d when v(p2e)=0.55 fall=13
set hum11 = $&hum11
meas tran hum12 find o1d when v(p2e)=0.55 fall=14
set hum12 = $&hum12
meas tran hum13 find o1d when v(p2e)=0.55 fall=15
set hum13 = $&hum13
meas tran hum14 find o1d when v(p2e)=0.55 fall=16
set hum14 = $&hum14
meas tran hum15 find o1d when v(p2e)=0.55 fall=17
set hum15 = $&hum15
meas tran hum16 find o1d when v(p2e)=0.55 fall=18
set hum16 = $&hum16
meas tran hum17 find o1d when v(p2e)=0.55 fall=19
set hum17 = $&hum17
meas tran hum18 find o1d when v(p2e)=0.55 fall=20
set hum18 = $&hum18
meas tran hum19 find o1d when v(p2e)=0.55 fall=21
set hum19 = $&hum19
alterparam ripple=0
reset
tran 0.1n 1015n 0 0.5n
let o1d = v(o1p) - v(o1n)
meas tran quiet2 find o1d when v(p2e)=0.55 fall=4
meas tran quiet3 find o1d when v(p2e)=0.55 fall=5
meas tran quiet4 find o1d when v(p2e)=0.55 fall=6
meas tran quiet5 find o1d when v(p2e)=0.55 fall=7
meas tran quiet6 find o1d when v(p2e)=0.55 fall=8
meas tran quiet7 find o1d when v(p2e)=0.55 fall=9
meas tran quiet8 find o1d when v(p2e)=0.55 fall=10
meas tran quiet9 find o1d when v(p2e)=0.55 fall=11
meas tran quiet10 find o1d when v(p2e)=0.55 fall=12
meas tran quiet11 find o1d when v(p2e)=0.55 fall=13
meas tran quiet12 find o1d when v(p2e)=0.55 fall=14
meas tran quiet13 find o1d when v(p2e)=0.55 fall=15
meas tran quiet14 find o1d when v(p2e)=0.55 fall=16
meas tran quiet15 find o1d when v(p2e)=0.55 fall=17
meas tran quiet16 find o1d when v(p2e)=0.55 fall=18
meas tran quiet17 find o1d when v(p2e)=0.55 fall=19
meas tran quiet18 find o1d when v(p2e)=0.55 fall=20
meas tran quiet19 find o1d when v(p2e)=0.55 fall=21
let shift = 0
let shift = max(shift, abs($hum2 - quiet2))
let shift = max(shift, abs($hum3 - quiet3))
let shift = max(shift, abs($hum4 - quiet4))
let shift = max(shift, abs($hum5 - quiet5))
let shift = max(shift, abs($hum6 - quiet6))
let shift = max(shift, abs($hum7 - quiet7))
let shift = max(shift, abs($hum8 - quiet8))
let shift = max(shift, abs($hum9 - quiet9))
let shift = max(shift, abs($hum10 - quiet10))
let shift = max(shift, abs($hum11 - quiet11))
let shift = max(shift, abs($hum12 - quiet12))
let shift = max(shift, abs($hum13 - quiet13))
let shift = max(shift, abs($hum14 - quiet14))
let shift = max(shift, abs($hum15 - quiet15))
let shift = max(shift, abs($hum16 - quiet16))
let shift = max(shift, abs($hum17 - quiet17))
let shift = max(shift, abs($hum18 - quiet18))
let shift = max(shift, abs($hum19 - quiet19))
let residue_shift_mv = 1e3 * shift
let residue_shift_lsb = shift / 2 / lsb
echo "residue_shift_mv = $&residue_shift_mv"
echo "residue_shift_lsb = $&residue_shift_lsb"
.endc
.end

ROAN stage-1 settling at 55% clk duty against a long amplify phase
* ==============================================================================
* settling.sp - stage-1 residue settling, referred to the input
* ==============================================================================
* Stage 1 amplifies while clk is low, so 55% duty gives it the shortest
* window. The input alternates between the ends of full scale, so stage 2's
* capacitors carry the opposite residue into each amplify phase. The same
* sequence is then run with a 200 ns amplify phase, and each residue is
* compared with its settled value at stage 2's sampling instant.
.include $ROOT/circuits/mdac.sp
.include $ROOT/circuits/stage.sp
.param thigh=27.5n tlow=22.5n
.param per={thigh+tlow}

* ------------------------------------------------------------------------------
* supplies, references, clock
* ------------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
VVCM  vcm_src  0 0.6
RREFP refp_src refp 25
RREFN refn_src refn 25
RVCM  vcm_src  vcm  25
VCLK clk_src 0 PULSE(0 {vddd} 5n 100p 100p {thigh-0.1n} {per})
RCLK clk_src clk 50

* ------------------------------------------------------------------------------
* input: one value a sample, stepped 5 ns before the rising edge of its track phase
* ------------------------------------------------------------------------------
* vin = +0.49, -0.49, +0.49, -0.49, +0.10, -0.30, +0.49, -0.49 V
VSP vsp 0 PWL(
+ 0 0.8450
+ {1*per-0.5n} 0.8450
+ {1*per+0.5n} 0.3550
+ {2*per-0.5n} 0.3550
+ {2*per+0.5n} 0.8450
+ {3*per-0.5n} 0.8450
+ {3*per+0.5n} 0.3550
+ {4*per-0.5n} 0.3550
+ {4*per+0.5n} 0.6500
+ {5*per-0.5n} 0.6500
+ {5*per+0.5n} 0.4500
+ {6*per-0.5n} 0.4500
+ {6*per+0.5n} 0.8450
+ {7*per-0.5n} 0.8450
+ {7*per+0.5n} 0.3550)
VSN vsn 0 PWL(
+ 0 0.3550
+ {1*per-0.5n} 0.3550
+ {1*per+0.5n} 0.8450
+ {2*per-0.5n} 0.8450
+ {2*per+0.5n} 0.3550
+ {3*per-0.5n} 0.3550
+ {3*per+0.5n} 0.8450
+ {4*per-0.5n} 0.8450
+ {4*per+0.5n} 0.5500
+ {5*per-0.5n} 0.5500
+ {5*per+0.5n} 0.7500
+ {6*per-0.5n} 0.7500
+ {6*per+0.5n} 0.3550
+ {7*per-0.5n} 0.3550
+ {7*per+0.5n} 0.8450)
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
* idle ib3..ib8 outputs of the bias cell, each into a diode-connected load as in the converter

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

.save v(o1p) v(o1n) v(p2e) v(clk)

.control
let lsb = 1/1024
tran 0.1n 420n 0 0.5n
let o1d = v(o1p) - v(o1n)
meas tran fast2 find o1d when v(p2e)=0.55 fall=4
set fast2 = $&fast2
meas tran fast3 find o1d when v(p2e)=0.55 fall=5
set fast3 = $&fast3
meas tran fast4 find o1d when v(p2e)=0.55 fall=6
set fast4 = $&fast4
meas tran fast5 find o1d when v(p2e)=0.55 fall=7
set fast5 = $&fast5
meas tran fast6 find o1d when v(p2e)=0.55 fall=8
set fast6 = $&fast6
meas tran fast7 find o1d when v(p2e)=0.55 fall=9
set fast7 = $&fast7
alterparam tlow=200n
reset
tran 0.1n 1850n 0 2n
let o1d = v(o1p) - v(o1n)
meas tran slow2 find o1d when v(p2e)=0.55 fall=4
meas tran slow3 find o1d when v(p2e)=0.55 fall=5
meas tran slow4 find o1d when v(p2e)=0.55 fall=6
meas tran slow5 find o1d when v(p2e)=0.55 fall=7
meas tran slow6 find o1d when v(p2e)=0.55 fall=8
meas tran slow7 find o1d when v(p2e)=0.55 fall=9
let err = 0
let err = max(err, abs($fast2 - slow2))
let err = max(err, abs($fast3 - slow3))
let err = max(err, abs($fast4 - slow4))
let err = max(err, abs($fast5 - slow5))
let err = max(err, abs($fast6 - slow6))
let err = max(err, abs($fast7 - slow7))
let error_mv = 1e3 * err
let error_lsb = err / 2 / lsb
echo "residue_error_mv = $&error_mv"
echo "error_lsb = $&error_lsb"
.endc
.end

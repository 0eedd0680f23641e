ROAN stage-1 held residue against a 20 mV, 3 MHz sine on vdda
* ==============================================================================
* psrr.sp - stage-1 supply rejection, referred to the input
* ==============================================================================
* Samples 0, 1 and 2 hold residues of 0 and about +-0.48 V, where the two
* halves of the stage are far from symmetric. A 20 mV ripple moves each
* held residue linearly, by a*sin(wt) + b*cos(wt) at the sample's own time,
* with a and b set by the paths from vdda through sampling, amplify and the
* bias lines. A run of three samples sees only three phases of the 3 MHz
* sine, so it is made with the sine and again with the sine started a
* quarter period later, each compared with a run without ripple, and
* sqrt(a^2 + b^2) is the shift at the worst phase. Both sines start at a
* zero crossing, so every run starts from the same operating point, and the
* first amplify phase begins 200 ns later, after the slowest supply path
* (vcmi, about 30 ns) has settled.
*
* clk starts high, so the operating point holds stage 1 in track with its
* summing nodes at vcmi and its outputs shorted. Started low, the operating
* point left the OTA in amplify with floating summing nodes and its outputs
* near vdda, where they followed the ripple. The three runs then entered the
* first amplify phase from output levels up to 0.3 V apart, and the
* zero-residue sample carried the difference (1.95 mV on mismatch sample 3).
.include $ROOT/benches/stage1_bench.inc
* reltol 1e-3 and trtol 20 take half the Newton iterations of reltol 1e-4.
* Against 1e-4 the shift at the worst phase moved by 0.3 uV at tt and by
* 1.4 uV on mismatch sample 2 at ss, but one run of that sample without
* the clock corners below read a held residue 45 uV off, so reltol 3e-4
* (1.2 uV) is the fallback. The step limit is the settling bench's.
* 10 Gohm from every node to ground: without it the pseudo-transient start
* failed with "timestep too small" at ss 85 C after the CMFB refresh gates
* were widened and the ladder resized (settling bench, extracted stage 1),
* and with it the run gave 0.041 LSB. It leaks 0.06 nA at 0.6 V. With it,
* gmin stepping finds the DC operating point, and the run starts from it
* rather than from a pseudo-transient.
.options klu reltol=1e-3 trtol=20 rshunt=1e10
.param ripple=0.02 delay=0

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
VDDA vdda 0 SIN({vdd} {ripple} 3meg {delay} 0 0)
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
VVCM  vcm_src  0 0.6
RREFP refp_src refp 25
RREFN refn_src refn 25
RVCM  vcm_src  vcm  25

* ------------------------------------------------------------------------------
* clock, every corner listed, 50 ohm source
* ------------------------------------------------------------------------------
* A PULSE source can lose the breakpoint at the end of an edge, and the
* phase generator is then solved inside one long step.
* At reltol 1e-3 the steps grew to 0.21 to 0.25 ns about 2.4 ns after the
* edges at ff, inside the 2.5 ns that the clock guard holds to 0.2 ns. A
* flat corner 2.4 ns after each edge is a breakpoint, which bounds the
* steps that end the window.
* sample   track (high)        amplify (low)
*   0      0     to 205 ns     to 230 ns
*   1      230   to 255 ns     to 280 ns
*   2      280   to 305 ns     to 330 ns
VCLK clk_src 0 PWL(
+ 0        {vddd}
+ 205n     {vddd}  205.1n   0        207.4n   0
+ 230n     0       230.1n   {vddd}   232.4n   {vddd}
+ 255n     {vddd}  255.1n   0        257.4n   0
+ 280n     0       280.1n   {vddd}   282.4n   {vddd}
+ 305n     {vddd}  305.1n   0        307.4n   0
+ 330n     0       330.1n   {vddd}   332.4n   {vddd})
RCLK clk_src clk 50

* ------------------------------------------------------------------------------
* input: 0, +0.49, -0.49 V, stepped 2 ns into each track phase
* ------------------------------------------------------------------------------
* A full-scale step while stage 1 amplifies moves the residue by up to
* 2.6 mV (settling bench), so each step follows the sampling of the residue.
VSP vsp 0 PWL(
+ 0       0.6000
+ 232n    0.6000  233n    0.8450
+ 282n    0.8450  283n    0.3550)
VSN vsn 0 PWL(
+ 0       0.6000
+ 232n    0.6000  233n    0.3550
+ 282n    0.3550  283n    0.8450)
RINP vsp vinp 50
RINN vsn vinn 50

.save v(o1p) v(o1n) v(p2e) v(clk) v(sh1) v(stb1) v(sh2) v(stb2)

.control
set wr_singlescale
set wr_vecnames
let lsb = 1/1024

* sample k ends its amplify phase at p2e falling edge k + 1

* sine
tran 0.1n 333n 0 2n
wrdata psrr_sine.dat v(clk) v(sh1) v(stb1) v(sh2) v(stb2)
let o1d = v(o1p) - v(o1n)
meas tran sine0 find o1d when v(p2e)=0.55 fall=1
set sine0 = $&sine0
meas tran sine1 find o1d when v(p2e)=0.55 fall=2
set sine1 = $&sine1
meas tran sine2 find o1d when v(p2e)=0.55 fall=3
set sine2 = $&sine2

* sine a quarter period later
alterparam delay=83.333n
reset
tran 0.1n 333n 0 2n
wrdata psrr_quarter.dat v(clk) v(sh1) v(stb1) v(sh2) v(stb2)
let o1d = v(o1p) - v(o1n)
meas tran quarter0 find o1d when v(p2e)=0.55 fall=1
set quarter0 = $&quarter0
meas tran quarter1 find o1d when v(p2e)=0.55 fall=2
set quarter1 = $&quarter1
meas tran quarter2 find o1d when v(p2e)=0.55 fall=3
set quarter2 = $&quarter2

* no ripple
alterparam ripple=0
reset
tran 0.1n 333n 0 2n
wrdata psrr_quiet.dat v(clk) v(sh1) v(stb1) v(sh2) v(stb2)
let o1d = v(o1p) - v(o1n)
meas tran quiet0 find o1d when v(p2e)=0.55 fall=1
meas tran quiet1 find o1d when v(p2e)=0.55 fall=2
meas tran quiet2 find o1d when v(p2e)=0.55 fall=3

let shift = 0
let shift = max(shift, sqrt(($sine0 - quiet0)^2 + ($quarter0 - quiet0)^2))
let shift = max(shift, sqrt(($sine1 - quiet1)^2 + ($quarter1 - quiet1)^2))
let shift = max(shift, sqrt(($sine2 - quiet2)^2 + ($quarter2 - quiet2)^2))
let residue_shift_mv = 1e3 * shift
let residue_shift_lsb = shift / 2 / lsb
echo "residue_shift_mv = $&residue_shift_mv"
echo "residue_shift_lsb = $&residue_shift_lsb"
.endc
.end

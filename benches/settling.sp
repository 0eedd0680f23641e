ROAN stage-1 settling at 55% clk duty against long amplify phases
* ==============================================================================
* settling.sp - stage-1 residue settling, referred to the input
* ==============================================================================
* Stage 1 amplifies while clk is low, so 55% duty gives it the shortest
* window. The input alternates between the ends of full scale, so the OTA
* swings across the whole residue range and stage 2's capacitors carry the
* opposite residue into each amplify phase. Sample 0 amplifies for 22.5 ns
* and loads stage 2 with the residue that sample 1 swings away from.
* Samples 1 and 2 amplify for 60 ns. Each is read where a 22.5 ns phase
* would have been sampled and again at its own end, so both values share
* the sample's start and the slow drift after the start of the run stays out
* of their difference.
*
* A 22.5 ns phase is sampled when p2e falls, a delay after clk rises, which
* sample 0 gives. The settled value is read at the clk edge, before the
* phase generator answers, so neither value carries the edges that end the
* phase, which a short and a long phase share.
*
* clk starts high, so the operating point holds stage 1 in track with its
* summing nodes at vcmi and its outputs shorted. Started low, the operating
* point left the OTA in amplify with floating summing nodes and its outputs
* at vdda, and the first samples carried its recovery.
.include $ROOT/benches/stage1_bench.inc

* reltol 3e-4 takes 28% fewer Newton iterations than 1e-4 and moved the
* error by 0.0022 LSB at ss, -20 C, where a residue read 22.5 ns into a
* 60 ns phase is still moving. At 5e-4 it moved by 0.014 LSB and at 1e-3,
* the converter's tolerance, by 0.055 LSB (settling bench, extracted
* stage 1).
* trtol 20 instead of 7 takes a quarter fewer Newton iterations and moved
* the residues by at most 2 uV. At trtol 200 they moved by up to 0.47 mV.
* 10 Gohm from every node to ground: without it the pseudo-transient start
* failed with "timestep too small" at ss 85 C after the CMFB refresh gates
* were widened and the ladder resized (settling bench, extracted stage 1),
* and with it the run gave 0.041 LSB. It leaks 0.06 nA at 0.6 V. With it,
* gmin stepping finds the DC operating point, and the run starts from it
* rather than from a pseudo-transient.
.options klu reltol=3e-4 trtol=20 rshunt=1e10

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
VDDA vdda 0 {vdd}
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
* phase generator is then solved inside one long step. The flat corner
* 2.4 ns after each edge bounds the steps that end the 2.5 ns window of
* the clock guard, as in the psrr bench.
* sample   track (high)        amplify (low)
*   0      0     to 200 ns     to 222.5 ns
*   1      222.5 to 250 ns     to 310 ns
*   2      310   to 337.5 ns   to 397.5 ns
VCLK clk_src 0 PWL(
+ 0        {vddd}
+ 200n     {vddd}  200.1n   0        202.4n   0
+ 222.5n   0       222.6n   {vddd}   224.9n   {vddd}
+ 250n     {vddd}  250.1n   0        252.4n   0
+ 310n     0       310.1n   {vddd}   312.4n   {vddd}
+ 337.5n   {vddd}  337.6n   0        339.9n   0
+ 397.5n   0       397.6n   {vddd}   399.9n   {vddd})
RCLK clk_src clk 50

* ------------------------------------------------------------------------------
* input: +0.49, -0.49 and +0.49 V, stepped 2 ns into each track phase
* ------------------------------------------------------------------------------
* A full-scale input step while stage 1 amplifies moves its residue by
* 2.6 mV during the step and still by 0.6 mV 4.5 ns later (ss, -20 C), so
* each step follows the sampling of the residue.
VSP vsp 0 PWL(
+ 0       0.8450
+ 224.5n  0.8450  225.5n  0.3550
+ 312n    0.3550  313n    0.8450)
VSN vsn 0 PWL(
+ 0       0.3550
+ 224.5n  0.3550  225.5n  0.8450
+ 312n    0.8450  313n    0.3550)
RINP vsp vinp 50
RINN vsn vinn 50

.save v(o1p) v(o1n) v(p2e) v(clk) v(sh1) v(stb1) v(sh2) v(stb2)

.control
set wr_singlescale
set wr_vecnames
let lsb = 1/1024
tran 0.1n 400.5n 0 2n
wrdata settling.dat v(clk) v(sh1) v(stb1) v(sh2) v(stb2)
let o1d = v(o1p) - v(o1n)

* sampling delay after clk rises, at the end of sample 0
meas tran sampled when v(p2e)=0.55 fall=1
let delay = sampled - 222.5e-9
let at_fast1 = 272.5e-9 + delay
let at_fast2 = 360e-9 + delay

meas tran fast1 find o1d at=$&at_fast1
meas tran slow1 find o1d at=310n
meas tran fast2 find o1d at=$&at_fast2
meas tran slow2 find o1d at=397.5n

let err = max(abs(fast1 - slow1), abs(fast2 - slow2))
let error_mv = 1e3 * err
let error_lsb = err / 2 / lsb
echo "residue_error_mv = $&error_mv"
echo "error_lsb = $&error_lsb"
.endc
.end

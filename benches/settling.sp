ROAN stage-1 settling at 55% clk duty against long amplify phases
* ==============================================================================
* settling.sp - stage-1 residue settling, referred to the input
* ==============================================================================
* Stage 1 amplifies while clk is low, so 55% duty gives it the shortest
* window. The input alternates between the ends of full scale, so the OTA
* swings across the whole residue range and stage 2's capacitors carry the
* opposite residue into each amplify phase. Samples 3 and 4 get 22.5 ns
* of amplify. Samples 5 and 6 repeat them after the same preceding sample
* with 60 ns of amplify, and give their settled values. Residues are read
* at the end of stage 2's sampling (p2e falling). Samples 0 to 2 let the
* offset drift after the start die out. With sample 0 alone ahead of the
* measured samples, the drift reached 0.2 mV between them and their
* settled values.
.include $ROOT/benches/stage1_bench.inc

* trtol 20 instead of 7 takes a quarter fewer Newton iterations. At tt,
* 27 C, on the same samples without the first two, it moved the four
* residues by at most 2 uV and the error from 0.0067 to 0.0059 LSB.
.options klu trtol=20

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
* phase generator is then solved inside one long step.
* sample   track (high)        amplify (low)
*   0      5     to 32.5 ns    to 55 ns
*   1      55    to 82.5 ns    to 105 ns
*   2      105   to 132.5 ns   to 155 ns
*   3      155   to 182.5 ns   to 205 ns
*   4      205   to 232.5 ns   to 255 ns
*   5      255   to 282.5 ns   to 342.5 ns
*   6      342.5 to 370 ns     to 430 ns
VCLK clk_src 0 PWL(
+ 0        0
+ 5n       0       5.1n     {vddd}
+ 32.5n    {vddd}  32.6n    0
+ 55n      0       55.1n    {vddd}
+ 82.5n    {vddd}  82.6n    0
+ 105n     0       105.1n   {vddd}
+ 132.5n   {vddd}  132.6n   0
+ 155n     0       155.1n   {vddd}
+ 182.5n   {vddd}  182.6n   0
+ 205n     0       205.1n   {vddd}
+ 232.5n   {vddd}  232.6n   0
+ 255n     0       255.1n   {vddd}
+ 282.5n   {vddd}  282.6n   0
+ 342.5n   0       342.6n   {vddd}
+ 370n     {vddd}  370.1n   0
+ 430n     0       430.1n   {vddd}
+ 457.5n   {vddd}  457.6n   0)
RCLK clk_src clk 50

* ------------------------------------------------------------------------------
* input: +0.49 and -0.49 V in turn, stepped 5 ns before each track phase
* ------------------------------------------------------------------------------
VSP vsp 0 PWL(
+ 0       0.8450
+ 49.5n   0.8450  50.5n   0.3550
+ 99.5n   0.3550  100.5n  0.8450
+ 149.5n  0.8450  150.5n  0.3550
+ 199.5n  0.3550  200.5n  0.8450
+ 249.5n  0.8450  250.5n  0.3550
+ 337n    0.3550  338n    0.8450)
VSN vsn 0 PWL(
+ 0       0.3550
+ 49.5n   0.3550  50.5n   0.8450
+ 99.5n   0.8450  100.5n  0.3550
+ 149.5n  0.3550  150.5n  0.8450
+ 199.5n  0.8450  200.5n  0.3550
+ 249.5n  0.3550  250.5n  0.8450
+ 337n    0.8450  338n    0.3550)
RINP vsp vinp 50
RINN vsn vinn 50

.save v(o1p) v(o1n) v(p2e) v(clk) v(sh1) v(stb1) v(sh2) v(stb2)

.control
set wr_singlescale
set wr_vecnames
let lsb = 1/1024
tran 0.1n 433n 0 0.5n
wrdata settling.dat v(clk) v(sh1) v(stb1) v(sh2) v(stb2)
let o1d = v(o1p) - v(o1n)

* sample k ends its amplify phase at p2e falling edge k + 2
meas tran fast1 find o1d when v(p2e)=0.55 fall=5
meas tran fast2 find o1d when v(p2e)=0.55 fall=6
meas tran slow1 find o1d when v(p2e)=0.55 fall=7
meas tran slow2 find o1d when v(p2e)=0.55 fall=8

let err = max(abs(fast1 - slow1), abs(fast2 - slow2))
let error_mv = 1e3 * err
let error_lsb = err / 2 / lsb
echo "residue_error_mv = $&error_mv"
echo "error_lsb = $&error_lsb"
.endc
.end

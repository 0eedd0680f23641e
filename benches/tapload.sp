tapload: the comparators' switched load on the ladder taps and its DC equivalent
* ==============================================================================
* tapload.sp - tap levels under the comparators' switched load
* ==============================================================================

.option num_threads=1
.csparam half = {vddd/2}

* ------------------------------------------------------------------------------
* one comparator's charge from its taps
* ------------------------------------------------------------------------------
* A comparator on ideal taps at +-62.5 mV around vcm with its input at zero,
* the mean input of a stage, behind the phase generator for four cycles.
* clk then stays high, so the phase generator rests for the ladder run.
Vdda    vdda   0 {vdd}
Vddd    vddd   0 {vddd}
Vclk    clks   0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 25.5n 0 25.6n {vddd} 50.5n {vddd}
+ 50.6n 0 75.5n 0 75.6n {vddd} 100.5n {vddd} 100.6n 0 125.5n 0 125.6n {vddd}
+ 150.5n {vddd} 150.6n 0 175.5n 0 175.6n {vddd})
Rclk    clks   clk 50
Xpg     clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2
+       sh1 sh1b stb1 sh2 sh2b stb2 vddd 0 phasegen
Cp1     p1     0 1p
Cp1b    p1b    0 1p
Cp1e    p1e    0 0.5p
Cp1eb   p1eb   0 0.5p
Cp2     p2     0 1p
Cp2b    p2b    0 1p
Csh1    sh1    0 70f
Csh1b   sh1b   0 140f
Cstb1   stb1   0 140f

Vtp     tp     0 0.6625
Vtn     tn     0 0.5375
Vip     ip     0 0.6
Vin     in     0 0.6
Vcmc    vcmc   0 0.65
Xcmp    ip in tp tn p1 p1b p1e p1eb sh1 sh1b stb1 p2 up upb dn dnb q qb vcmc vdda vddd 0
+ comparator
Cup     up     0 20f
Cupb    upb    0 20f
Cdn     dn     0 20f
Cdnb    dnb    0 20f

* ------------------------------------------------------------------------------
* ladder under the switched load
* ------------------------------------------------------------------------------
* Each group of comparators is two capacitors that track their taps while
* the group tracks and are shorted while it holds, 18.7 fF a comparator,
* which draws the charge of the comparator above at 125 mV. The phases are
* ideal copies of the far ends of the phase generator's lines.
Vrefp   refpx  0 0.85
Rrefp   refpx  refp 25
Vrefn   refnx  0 0.35
Rrefn   refnx  refn 25
Vcm     vcmx   0 0.6
Rcm     vcmx   vcm  25
XDEC    refp   refn vcm 0 refdecap
XLAD    refp   refn t2  t3 t4 t5 t6 0 ladder
CWT2    t2     0 100f
CWT3    t3     0 100f
CWT4    t4     0 100f
CWT5    t5     0 100f
CWT6    t6     0 100f

Vq1     q1     0 pulse(1.2 0 1.43n 0.1n 0.1n 25.83n 50n)
Vs1     s1     0 pulse(0 1.2 1.68n 0.1n 0.1n 25.14n 50n)
Vq2     q2     0 pulse(0 1.2 2.36n 0.1n 0.1n 23.97n 50n)
Vs2     s2     0 pulse(1.2 0 1.92n 0.1n 0.1n 24.67n 50n)

.subckt tapgroup thp thn trk sh n=1
.model swm sw vt=0.6 vh=0 ron={5k/n} roff=1e12
S1      thp    bp  trk 0 swm
S2      thn    bn  trk 0 swm
S3      bp     bn  sh  0 swm
Cp      bp     0   {n*18.7f}
Cn      bn     0   {n*18.7f}
.ends tapgroup

* odd stages, even stages and the two outer flash comparators
XG1     t5 t3 q1 s1 tapgroup n=8
XG2     t5 t3 q2 s2 tapgroup n=8
XG3     t6 t2 q1 s1 tapgroup n=2

* ------------------------------------------------------------------------------
* DC equivalent of the comparator bench
* ------------------------------------------------------------------------------
* read at the end of the run, once the taps have settled (their time
* constant is about 400 ns)
Rrefpd  refpx  refpd 25
Rrefnd  refnx  refnd 25
XLADD   refpd  refnd d2 d3 d4 d5 d6 0 ladder
R53     d5     d3   {455k*(1-1.75e-3*(rsh_rppd-260))}
R62     d6     d2   {1.756meg*(1+1.5e-3*(rsh_rppd-260))}

.control
tran 20p 6000n 0 0.5n

* comparator charge, cycles 3 and 4
meas tran charge integ i(vtp) from=100.5n to=200.5n
let q_comparator_fc = -1e15*charge/2
let c_equivalent_ff = q_comparator_fc/0.0625

* tap differences at the end of each group's track phase, cycle 119
let d53 = v(t5)-v(t3)
let d62 = v(t6)-v(t2)
meas tran odd53 find d53 when v(q1)=0.6 fall=119
meas tran even53 find d53 when v(q2)=0.6 fall=119
meas tran odd62 find d62 when v(q1)=0.6 fall=119
let tap53_odd_mv = 1000*odd53
let tap53_even_mv = 1000*even53
let tap62_mv = 1000*odd62
let last = length(time)-1
let dc53_mv = 1000*(v(d5)[last]-v(d3)[last])
let dc62_mv = 1000*(v(d6)[last]-v(d2)[last])
let equivalent_error_mv = max(abs(dc53_mv-tap53_odd_mv), abs(dc62_mv-tap62_mv))
print q_comparator_fc c_equivalent_ff
print tap53_odd_mv tap53_even_mv tap62_mv dc53_mv dc62_mv equivalent_error_mv
.endc

.end

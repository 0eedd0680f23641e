taps: comparator thresholds on the ladder taps as the converter loads them
* ==============================================================================
* taps.sp - comparator thresholds with the converter's tap loading
* ==============================================================================

.option num_threads=1
.csparam half = {vddd/2}

* ------------------------------------------------------------------------------
* supplies, references, bias and ladder
* ------------------------------------------------------------------------------
Vdda    vdda   0      {vdd}
Vddd    vddd   0      {vddd}
Vrefp   refpx  0      0.85
Rrefp   refpx  refp   25
Vrefn   refnx  0      0.35
Rrefn   refnx  refn   25
Vcm     vcmx   0      0.6
Rcm     vcmx   vcm    25
XDEC    refp   refn   vcm    0 refdecap
XLAD    refp   refn   t2     t3     t4     t5     t6     0 ladder
XBIAS   ib1    ib2    ib3    ib4    ib5    ib6    ib7    ib8    vcmi   vcmc   vdda 0 bias

* OTA reference inputs, as a diode each
.subckt ibload ib vss
Xd      ib     ib     vss    vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends ibload
Xl1 ib1 0 ibload
Xl2 ib2 0 ibload
Xl3 ib3 0 ibload
Xl4 ib4 0 ibload
Xl5 ib5 0 ibload
Xl6 ib6 0 ibload
Xl7 ib7 0 ibload
Xl8 ib8 0 ibload

* tap, vcmi and vcmc lines along the pipeline
CWT2    t2     0      100f
CWT3    t3     0      100f
CWT4    t4     0      100f
CWT5    t5     0      100f
CWT6    t6     0      100f
CWVCMI  vcmi   0      100f
CWVCMC  vcmc   0      100f

* ------------------------------------------------------------------------------
* clock and phase generator
* ------------------------------------------------------------------------------
* Lines of 1 mm of 0.5 um Metal3 (200 ohm, 150 fF of wire estimate in four
* sections) with the rest of the converter's load at the far end. clk is
* high from the start and falls at 0.5 ns.
Vclk    clks   0 pulse({vddd} 0 0.5n 100p 100p 24.9n 50n)
Rclk    clks   clk 50

.subckt line near far load=1p
R1  near w1  50
R2  w1   w2  50
R3  w2   w3  50
R4  w3   far 50
C0  near 0   18.75f
C1  w1   0   37.5f
C2  w2   0   37.5f
C3  w3   0   37.5f
C4  far  0   {18.75f+load}
.ends line

Xpg     clk p1n p1bn p1en p1ebn p2n p2bn p2en p2ebn bg1 pg1 bg2 pg2
+       sh1n sh1bn stb1n sh2n sh2bn stb2n vddd 0 phasegen
Xw01    p1n   p1   line load=1.0p
Xw02    p1bn  p1b  line load=1.0p
Xw03    p1en  p1e  line load=0.5p
Xw04    p1ebn p1eb line load=0.5p
Xw05    p2n   p2   line load=1.0p
Xw06    p2bn  p2b  line load=1.0p
Xw07    p2en  p2e  line load=0.5p
Xw08    p2ebn p2eb line load=0.5p
Xw13    sh1n  sh1  line load=70f
Xw14    sh1bn sh1b line load=140f
Xw15    stb1n stb1 line load=140f
Xw16    sh2n  sh2  line load=70f
Xw17    sh2bn sh2b line load=140f
Xw18    stb2n stb2 line load=140f
Cbg1    bg1   0    374f
Cpg1    pg1   0    246f
Cbg2    bg2   0    374f
Cpg2    pg2   0    246f

* ------------------------------------------------------------------------------
* input staircases
* ------------------------------------------------------------------------------
* One step a cycle, changed while the group still tracks: st1 for the
* comparators that sample as p1e falls (0.5 ns + k 50 ns), st2 for those that
* sample as p2e falls (25.5 ns + k 50 ns). The first five samples hold step 0
* while the taps settle; samples 5 to 31 take steps 0 to 26.
Vst1 st1 0 pwl(0 0 285n 0 286n 1 335n 1 336n 2 385n 2 386n 3 435n 3 436n 4
+ 485n 4 486n 5 535n 5 536n 6 585n 6 586n 7 635n 7 636n 8
+ 685n 8 686n 9 735n 9 736n 10 785n 10 786n 11 835n 11 836n 12
+ 885n 12 886n 13 935n 13 936n 14 985n 14 986n 15 1035n 15 1036n 16
+ 1085n 16 1086n 17 1135n 17 1136n 18 1185n 18 1186n 19 1235n 19 1236n 20
+ 1285n 20 1286n 21 1335n 21 1336n 22 1385n 22 1386n 23 1435n 23 1436n 24
+ 1485n 24 1486n 25 1535n 25 1536n 26)
Vst2 st2 0 pwl(0 0 310n 0 311n 1 360n 1 361n 2 410n 2 411n 3 460n 3 461n 4
+ 510n 4 511n 5 560n 5 561n 6 610n 6 611n 7 660n 7 661n 8
+ 710n 8 711n 9 760n 9 761n 10 810n 10 811n 11 860n 11 861n 12
+ 910n 12 911n 13 960n 13 961n 14 1010n 14 1011n 15 1060n 15 1061n 16
+ 1110n 16 1111n 17 1160n 17 1161n 18 1210n 18 1211n 19 1260n 19 1261n 20
+ 1310n 20 1311n 21 1360n 21 1361n 22 1410n 22 1411n 23 1460n 23 1461n 24
+ 1510n 24 1511n 25 1560n 25 1561n 26)

* ------------------------------------------------------------------------------
* the converter's 16 stage comparators and 3 flash comparators
* ------------------------------------------------------------------------------
* Every stage comparator is measured. Its differential input runs from 52 mV
* below its ideal threshold (+-125 mV) to 52 mV above it in 4 mV steps, and
* each b copy sits 2 mV above its a copy. Inputs come through 50 ohm.
.subckt tester thp thn trk trkb rst rstb sh shb stb amp stair vcmc vdda vddd cm=0.6 base=0
Bip     ips    0 V = {cm} + 0.5*({base} + 0.004*v(stair))
Bin     ins    0 V = {cm} - 0.5*({base} + 0.004*v(stair))
Rip     ips    inp    50
Rin     ins    inn    50
Xcmp    inp inn thp thn trk trkb rst rstb sh shb stb amp up upb dn dnb q qb vcmc vdda vddd 0 comparator
Cup     up     0      20f
Cupb    upb    0      20f
Cdn     dn     0      20f
Cdnb    dnb    0      20f
.ends tester

* odd stages: H on (t5, t3), L on (t3, t5)
Xh55a t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.55 base=0.073
Xh55b t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.55 base=0.075
Xl55a t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.55 base=-0.177
Xl55b t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.55 base=-0.175
Xh65a t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.65 base=0.073
Xh65b t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.65 base=0.075
Xl65a t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.65 base=-0.177
Xl65b t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 st1 vcmc vdda vddd tester cm=0.65 base=-0.175

* even stages
Xh55c t5 t3 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.55 base=0.073
Xh55d t5 t3 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.55 base=0.075
Xl55c t3 t5 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.55 base=-0.177
Xl55d t3 t5 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.55 base=-0.175
Xh65c t5 t3 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.65 base=0.073
Xh65d t5 t3 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.65 base=0.075
Xl65c t3 t5 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.65 base=-0.177
Xl65d t3 t5 p2 p2b p2e p2eb sh2 sh2b stb2 p1 st2 vcmc vdda vddd tester cm=0.65 base=-0.175

* flash, input at mid-scale
Rfp     vcm    fin    50
XFHI fin fin t6 t2 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 fu1 fu1b fd1 fd1b fq1 fq1b vcmc vdda vddd 0 comparator
XFMI fin fin t4 t4 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 fu2 fu2b fd2 fd2b fq2 fq2b vcmc vdda vddd 0 comparator
XFLO fin fin t2 t6 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 fu3 fu3b fd3 fd3b fq3 fq3b vcmc vdda vddd 0 comparator

.control
* The operating point is the configuration's DC search, with no transient
* fallback; the taps then move to their loaded levels within a few cycles.
tran 0.1n 1600n

* ------------------------------------------------------------------------------
* decisions, one a cycle
* ------------------------------------------------------------------------------
* q is the latch's logic copy, high once the input is above the threshold.
* It is read 19.5 ns after each sample, while the strobe still holds the
* latch, and a latch whose outputs are then less than half a supply apart
* counts as undecided. The threshold lies halfway between the highest input
* read as low and the lowest read as high. A comparator that reads the same
* at every step, or changes its mind more than once, keeps the edge of its
* range and is counted as undecided.
let undecided = 0
let error = vector(16)
let bases = vector(16)
let bases[0] = 0.073
let bases[1] = 0.075
let bases[2] = -0.177
let bases[3] = -0.175
let bases[4] = 0.073
let bases[5] = 0.075
let bases[6] = -0.177
let bases[7] = -0.175
let bases[8] = 0.073
let bases[9] = 0.075
let bases[10] = -0.177
let bases[11] = -0.175
let bases[12] = 0.073
let bases[13] = 0.075
let bases[14] = -0.177
let bases[15] = -0.175
let n = 0
foreach c h55a h55b l55a l55b h65a h65b l65a l65b h55c h55d l55c l55d h65c h65d l65c l65d
  let base = bases[n]
  let ideal = 0.125
  if base < 0
    let ideal = -0.125
  end
  let t0 = 20n
  if n ge 8
    let t0 = 45n
  end
  let qv = v(x{$c}.q)
  let sv = v(x{$c}.xcmp.sa0) - v(x{$c}.xcmp.sa1)
  let low = base - 0.002
  let high = base + 0.106
  let flips = 0
  let previous = -1
  let k = 5
  while k < 32
    let tread = t0 + k*50n
    meas tran qk find qv at=$&tread
    meas tran splitk find sv at=$&tread
    let vd = base + 0.004*(k - 5)
    let d = qk gt $&half
    if abs(splitk) lt $&half
      let undecided = undecided + 1
    end
    if d eq 0
      if vd gt low
        let low = vd
      end
    else
      if vd lt high
        let high = vd
      end
    end
    if (previous ge 0) and (d ne previous)
      let flips = flips + 1
    end
    let previous = d
    let k = k + 1
  end
  if flips ne 1
    let undecided = undecided + 1
  end
  let threshold_$c = 1000*(low + high)/2
  let error[n] = abs((low + high)/2 - ideal)
  let n = n + 1
end
let threshold_error_mv = 1000*vecmax(error)

* ------------------------------------------------------------------------------
* tap differences at the odd stages' sampling instants, last ten cycles
* ------------------------------------------------------------------------------
let d53 = v(t5) - v(t3)
let d62 = v(t6) - v(t2)
meas tran tap53 avg d53 from=1100.5n to=1600n
meas tran tap62 avg d62 from=1100.5n to=1600n
let tap53_mv = 1000*tap53
let tap62_mv = 1000*tap62
meas tran tap53_min min d53 from=1100.5n to=1600n
let tap53_min_mv = 1000*tap53_min

print threshold_error_mv undecided tap53_mv tap53_min_mv tap62_mv
print threshold_h55a threshold_l55a threshold_h65a threshold_l65a threshold_h55c threshold_l55c threshold_h65c threshold_l65c
.endc

.end

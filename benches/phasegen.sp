* ==============================================================================
* phasegen.sp - phase generator gap, early edge and line ordering
* ==============================================================================

.option num_threads=1
* 10 Gohm from every node to ground, as in the converter deck: without it
* no DC search (Newton, gmin or source stepping) found the operating point
* at ss, 1.14 V, -20 C (crossings run of 062d4b5), and the configuration
* allows no transient fallback. With it, the DC search finds the point at
* tt, ss and ff. It leaks 0.06 nA at 0.6 V.
.options rshunt=1e10
.csparam half = {vddd/2}
.csparam lo   = {0.1*vddd}
.csparam hi   = {0.9*vddd}

* ------------------------------------------------------------------------------
* global phase line, 1 mm of 0.5 um Metal3
* ------------------------------------------------------------------------------
* 200 ohm and 150 fF of wire estimate in four sections, with the whole load
* of the line at the far end, which gives the largest delay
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

* ------------------------------------------------------------------------------
* one generator with its lines and loads
* ------------------------------------------------------------------------------
* Loads: 1.0 pF on the late lines and 0.5 pF on the early ones. bgN and
* pgN each drive 16 bootstraps (14 fF and 6 fF of gate each). shN, shNb
* and stbN drive the comparators that track in phase N, 11 in phase 1 and
* 8 in phase 2 (sh 10 fF, shb 20 fF, stb 20 fF each).
.subckt generator clk vddd
Xpg  clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2
+    sh1 sh1b stb1 sh2 sh2b stb2 vddd 0 phasegen
Xw01 p1   p1f   line load=1.0p
Xw02 p1b  p1bf  line load=1.0p
Xw03 p1e  p1ef  line load=0.5p
Xw04 p1eb p1ebf line load=0.5p
Xw05 p2   p2f   line load=1.0p
Xw06 p2b  p2bf  line load=1.0p
Xw07 p2e  p2ef  line load=0.5p
Xw08 p2eb p2ebf line load=0.5p
Xw09 bg1  bg1f  line load=224f
Xw10 pg1  pg1f  line load=96f
Xw11 bg2  bg2f  line load=224f
Xw12 pg2  pg2f  line load=96f
Xw13 sh1  sh1f  line load=110f
Xw14 sh1b sh1bf line load=220f
Xw15 stb1 stb1f line load=220f
Xw16 sh2  sh2f  line load=80f
Xw17 sh2b sh2bf line load=160f
Xw18 stb2 stb2f line load=160f
.ends generator

* ------------------------------------------------------------------------------
* one generator per clk duty (50, 45 and 55 %)
* ------------------------------------------------------------------------------
Vddd50 vddd50 0 {vddd}
Vddd45 vddd45 0 {vddd}
Vddd55 vddd55 0 {vddd}

Vclk50 clks50 0 pulse(0 {vddd} 5n 100p 100p 24.9n  50n)
Vclk45 clks45 0 pulse(0 {vddd} 5n 100p 100p 22.4n  50n)
Vclk55 clks55 0 pulse(0 {vddd} 5n 100p 100p 27.4n  50n)
Rclk50 clks50 clk50 50
Rclk45 clks45 clk45 50
Rclk55 clks55 clk55 50

X50 clk50 vddd50 generator
X45 clk45 vddd45 generator
X55 clk55 vddd55 generator

.control
* The phase generator holds no state that a static clk leaves open, so the
* operating point at clk low is the state before any rising edge, and the
* first cycle gives the same edges as every later one.
tran 20p 51n 0 50p

* ------------------------------------------------------------------------------
* edges of the first clock cycle (clk rises at 5 ns), both ends of a line
* ------------------------------------------------------------------------------
foreach s 50 45 55
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
    meas tran {$line}_r_$s when v(x{$s}.{$line})=$&half rise=1 td=3n
    meas tran {$line}_f_$s when v(x{$s}.{$line})=$&half fall=1 td=3n
    meas tran {$line}f_r_$s when v(x{$s}.{$line}f)=$&half rise=1 td=3n
    meas tran {$line}f_f_$s when v(x{$s}.{$line}f)=$&half fall=1 td=3n
  end
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    meas tran {$line}_tr_$s trig v(x{$s}.{$line}) val=$&lo rise=1 td=3n targ v(x{$s}.{$line}) val=$&hi rise=1 td=3n
    meas tran {$line}_tf_$s trig v(x{$s}.{$line}) val=$&hi fall=1 td=3n targ v(x{$s}.{$line}) val=$&lo fall=1 td=3n
  end
  foreach line bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
    meas tran {$line}f_tr_$s trig v(x{$s}.{$line}f) val=$&lo rise=1 td=3n targ v(x{$s}.{$line}f) val=$&hi rise=1 td=3n
    meas tran {$line}f_tf_$s trig v(x{$s}.{$line}f) val=$&hi fall=1 td=3n targ v(x{$s}.{$line}f) val=$&lo fall=1 td=3n
  end
  meas tran idd_$s avg i(vddd$s) from=1n to=51n
end

* ------------------------------------------------------------------------------
* gaps, early edges and edge rates at the pins
* ------------------------------------------------------------------------------
* A phase is off once its line is low and its complement high, and on once
* either has moved.
foreach s 50 45 55
  let off2 = (p2_f_{$s}+p2b_r_{$s}+abs(p2_f_{$s}-p2b_r_{$s}))/2
  let on1  = (p1_r_{$s}+p1b_f_{$s}-abs(p1_r_{$s}-p1b_f_{$s}))/2
  let off1 = (p1_f_{$s}+p1b_r_{$s}+abs(p1_f_{$s}-p1b_r_{$s}))/2
  let on2  = (p2_r_{$s}+p2b_f_{$s}-abs(p2_r_{$s}-p2b_f_{$s}))/2
  let gap_{$s} = vector(2)
  let gap_{$s}[0] = on1-off2
  let gap_{$s}[1] = on2-off1
  let early_{$s} = vector(4)
  let early_{$s}[0] = p1_f_{$s}-p1e_f_{$s}
  let early_{$s}[1] = p1b_r_{$s}-p1eb_r_{$s}
  let early_{$s}[2] = p2_f_{$s}-p2e_f_{$s}
  let early_{$s}[3] = p2b_r_{$s}-p2eb_r_{$s}
  let skew_{$s} = vector(4)
  let skew_{$s}[0] = p1e_r_{$s}-p1_r_{$s}
  let skew_{$s}[1] = p1eb_f_{$s}-p1b_f_{$s}
  let skew_{$s}[2] = p2e_r_{$s}-p2_r_{$s}
  let skew_{$s}[3] = p2eb_f_{$s}-p2b_f_{$s}
  let edge_{$s} = vector(16)
  let k = 0
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    let edge_{$s}[k] = {$line}_tr_{$s}
    let edge_{$s}[k+1] = {$line}_tf_{$s}
    let k = k+2
  end
  let far_edge_{$s} = vector(20)
  let k = 0
  foreach line bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
    let far_edge_{$s}[k] = {$line}f_tr_{$s}
    let far_edge_{$s}[k+1] = {$line}f_tf_{$s}
    let k = k+2
  end
end

* ------------------------------------------------------------------------------
* ordering of the switch and comparator lines, at each end of the lines
* ------------------------------------------------------------------------------
* A bootstrap or comparator at either end sees its own end of every line.
* Per phase N (other phase M):
*   boot_lead   pN rise - pgN fall (pull-down released before on)
*   boot_hold   bgN fall - pN rise (boost charged before the plate lifts)
*   boot_sample bgN rise - pNe fall (plate grounded after sampling)
*   boot_order  pgN rise - bgN rise (gate pulled down after the plate)
*   boot_gap    pgN fall - pgM rise (phase M pulled down before the gates
*               of phase N are released)
*   short_open  TG closing - last of shN fall, shNb rise
*   short_close first of shN rise, shNb fall - TG opening
*   strobe_wait stbN rise - last of shN rise, shNb fall
foreach s 50 45 55
  let order_{$s} = vector(8)
  let order_{$s}[0] = 1
  let order_{$s}[1] = 1
  let order_{$s}[2] = 1
  let order_{$s}[3] = 1
  let order_{$s}[4] = 1
  let order_{$s}[5] = 1
  let order_{$s}[6] = 1
  let order_{$s}[7] = 1
  let strobe_{$s} = 0
  foreach end _ f_
    foreach phase 1 2
      if $phase = 1
        let pr = p1{$end}r_{$s}
        let pf = p1{$end}f_{$s}
        let pbr = p1b{$end}r_{$s}
        let pbf = p1b{$end}f_{$s}
        let pef = p1e{$end}f_{$s}
        let mgr = pg2{$end}r_{$s}
        let bgr = bg1{$end}r_{$s}
        let bgf = bg1{$end}f_{$s}
        let pgr = pg1{$end}r_{$s}
        let pgf = pg1{$end}f_{$s}
        let shr = sh1{$end}r_{$s}
        let shf = sh1{$end}f_{$s}
        let shbr = sh1b{$end}r_{$s}
        let shbf = sh1b{$end}f_{$s}
        let stbr = stb1{$end}r_{$s}
      else
        let pr = p2{$end}r_{$s}
        let pf = p2{$end}f_{$s}
        let pbr = p2b{$end}r_{$s}
        let pbf = p2b{$end}f_{$s}
        let pef = p2e{$end}f_{$s}
        let mgr = pg1{$end}r_{$s}
        let bgr = bg2{$end}r_{$s}
        let bgf = bg2{$end}f_{$s}
        let pgr = pg2{$end}r_{$s}
        let pgf = pg2{$end}f_{$s}
        let shr = sh2{$end}r_{$s}
        let shf = sh2{$end}f_{$s}
        let shbr = sh2b{$end}r_{$s}
        let shbf = sh2b{$end}f_{$s}
        let stbr = stb2{$end}r_{$s}
      end
      let order_{$s}[0] = min(order_{$s}[0], pr-pgf)
      let order_{$s}[1] = min(order_{$s}[1], bgf-pr)
      let order_{$s}[2] = min(order_{$s}[2], bgr-pef)
      let order_{$s}[3] = min(order_{$s}[3], pgr-bgr)
      let order_{$s}[4] = min(order_{$s}[4], pgf-mgr)
      let order_{$s}[5] = min(order_{$s}[5], min(pr, pbf)-max(shf, shbr))
      let order_{$s}[6] = min(order_{$s}[6], min(shr, shbf)-max(pf, pbr))
      let order_{$s}[7] = min(order_{$s}[7], stbr-max(shr, shbf))
      let strobe_{$s} = max(strobe_{$s}, stbr-pf)
    end
  end
end

let gap_min_ns     = 1e9*vecmin(gap_50)
let gap_max_ns     = 1e9*vecmax(gap_50)
let early_min_ns   = 1e9*vecmin(early_50)
let early_max_ns   = 1e9*vecmax(early_50)
let edge_max_ps    = 1e12*vecmax(edge_50)
let far_edge_max_ps = 1e12*max(vecmax(far_edge_50), max(vecmax(far_edge_45), vecmax(far_edge_55)))
let rise_skew_ps   = 1e12*vecmax(abs(skew_50))
let gap45_min_ns   = 1e9*vecmin(gap_45)
let gap45_max_ns   = 1e9*vecmax(gap_45)
let early45_min_ns = 1e9*vecmin(early_45)
let early45_max_ns = 1e9*vecmax(early_45)
let gap55_min_ns   = 1e9*vecmin(gap_55)
let gap55_max_ns   = 1e9*vecmax(gap_55)
let early55_min_ns = 1e9*vecmin(early_55)
let early55_max_ns = 1e9*vecmax(early_55)
let edge55_max_ps  = 1e12*vecmax(edge_55)
let p1_rise_ns     = 1e9*(p1_r_50-5n)
let p1e_fall_ns    = 1e9*(p1e_f_50-30n)
let p2e_fall_ns    = 1e9*(p2e_f_50-5n)
let p2_fall_ns     = 1e9*(p2_f_50-5n)
let power_uw       = -1e6*idd_50*$&half*2

let order = vector(8)
let k = 0
while k < 8
  let order[k] = min(order_50[k], min(order_45[k], order_55[k]))
  let k = k+1
end
let boot_lead_ns   = 1e9*order[0]
let boot_hold_ns   = 1e9*order[1]
let boot_sample_ns = 1e9*order[2]
let boot_order_ns  = 1e9*order[3]
let boot_gap_ns    = 1e9*order[4]
let short_open_ns  = 1e9*order[5]
let short_close_ns = 1e9*order[6]
let strobe_wait_ns = 1e9*order[7]
let strobe_delay_ns = 1e9*max(strobe_50, max(strobe_45, strobe_55))

print gap_min_ns gap_max_ns early_min_ns early_max_ns edge_max_ps rise_skew_ps
print gap45_min_ns gap45_max_ns early45_min_ns early45_max_ns
print gap55_min_ns gap55_max_ns early55_min_ns early55_max_ns edge55_max_ps
print p1_rise_ns p1e_fall_ns p2e_fall_ns p2_fall_ns power_uw
print boot_lead_ns boot_hold_ns boot_sample_ns boot_order_ns boot_gap_ns
print short_open_ns short_close_ns strobe_wait_ns strobe_delay_ns far_edge_max_ps
.endc

.end

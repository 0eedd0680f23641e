* ==============================================================================
* phasegen.sp - phase generator gap, early edge and edge rate
* ==============================================================================

.option num_threads=1 klu
.csparam half = {vddd/2}
.csparam lo   = {0.1*vddd}
.csparam hi   = {0.9*vddd}

* ------------------------------------------------------------------------------
* one generator per clk duty (50, 45 and 55 %)
* ------------------------------------------------------------------------------
* KLU is used because the sparse solver fails the operating point of this
* deck at ss, -20 C.
Vddd50 vddd50 0 {vddd}
Vddd45 vddd45 0 {vddd}
Vddd55 vddd55 0 {vddd}

Vclk50 clks50 0 pulse(0 {vddd} 5n 100p 100p 24.9n  50n)
Vclk45 clks45 0 pulse(0 {vddd} 5n 100p 100p 22.4n  50n)
Vclk55 clks55 0 pulse(0 {vddd} 5n 100p 100p 27.4n  50n)
Rclk50 clks50 clk50 50
Rclk45 clks45 clk45 50
Rclk55 clks55 clk55 50

Xpg50 clk50 p150 p1b50 p1e50 p1eb50 p250 p2b50 p2e50 p2eb50 vddd50 0 phasegen
Xpg45 clk45 p145 p1b45 p1e45 p1eb45 p245 p2b45 p2e45 p2eb45 vddd45 0 phasegen
Xpg55 clk55 p155 p1b55 p1e55 p1eb55 p255 p2b55 p2e55 p2eb55 vddd55 0 phasegen

* ------------------------------------------------------------------------------
* estimated line loads
* ------------------------------------------------------------------------------
.subckt lineload p1 p1b p1e p1eb p2 p2b p2e p2eb
C1  p1   0 1.0p
C2  p1b  0 1.0p
C3  p2   0 1.0p
C4  p2b  0 1.0p
C5  p1e  0 0.5p
C6  p1eb 0 0.5p
C7  p2e  0 0.5p
C8  p2eb 0 0.5p
.ends lineload

Xld50 p150 p1b50 p1e50 p1eb50 p250 p2b50 p2e50 p2eb50 lineload
Xld45 p145 p1b45 p1e45 p1eb45 p245 p2b45 p2e45 p2eb45 lineload
Xld55 p155 p1b55 p1e55 p1eb55 p255 p2b55 p2e55 p2eb55 lineload

.control
tran 20p 90n 0 50p

* ------------------------------------------------------------------------------
* edges of the second clock cycle (clk rises at 55 ns)
* ------------------------------------------------------------------------------
foreach s 50 45 55
  foreach line p1 p1e p2 p2e
    meas tran {$line}r_$s when v({$line}$s)=$&half rise=1 td=53n
    meas tran {$line}f_$s when v({$line}$s)=$&half fall=1 td=53n
    meas tran {$line}br_$s when v({$line}b$s)=$&half rise=1 td=53n
    meas tran {$line}bf_$s when v({$line}b$s)=$&half fall=1 td=53n
  end
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    meas tran {$line}tr_$s trig v({$line}$s) val=$&lo rise=1 td=53n targ v({$line}$s) val=$&hi rise=1 td=53n
    meas tran {$line}tf_$s trig v({$line}$s) val=$&hi fall=1 td=53n targ v({$line}$s) val=$&lo fall=1 td=53n
  end
  meas tran idd_$s avg i(vddd$s) from=39n to=89n
end

* ------------------------------------------------------------------------------
* gaps, early edges and edge rates
* ------------------------------------------------------------------------------
* A phase is off once its line is low and its complement high, and on once
* either has moved.
foreach s 50 45 55
  let off2 = (p2f_{$s}+p2br_{$s}+abs(p2f_{$s}-p2br_{$s}))/2
  let on1  = (p1r_{$s}+p1bf_{$s}-abs(p1r_{$s}-p1bf_{$s}))/2
  let off1 = (p1f_{$s}+p1br_{$s}+abs(p1f_{$s}-p1br_{$s}))/2
  let on2  = (p2r_{$s}+p2bf_{$s}-abs(p2r_{$s}-p2bf_{$s}))/2
  let gap_{$s} = vector(2)
  let gap_{$s}[0] = on1-off2
  let gap_{$s}[1] = on2-off1
  let early_{$s} = vector(4)
  let early_{$s}[0] = p1f_{$s}-p1ef_{$s}
  let early_{$s}[1] = p1br_{$s}-p1ebr_{$s}
  let early_{$s}[2] = p2f_{$s}-p2ef_{$s}
  let early_{$s}[3] = p2br_{$s}-p2ebr_{$s}
  let skew_{$s} = vector(4)
  let skew_{$s}[0] = p1er_{$s}-p1r_{$s}
  let skew_{$s}[1] = p1ebf_{$s}-p1bf_{$s}
  let skew_{$s}[2] = p2er_{$s}-p2r_{$s}
  let skew_{$s}[3] = p2ebf_{$s}-p2bf_{$s}
  let edge_{$s} = vector(16)
  let k = 0
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    let edge_{$s}[k] = {$line}tr_{$s}
    let edge_{$s}[k+1] = {$line}tf_{$s}
    let k = k+2
  end
end

let gap_min_ns     = 1e9*vecmin(gap_50)
let gap_max_ns     = 1e9*vecmax(gap_50)
let early_min_ns   = 1e9*vecmin(early_50)
let early_max_ns   = 1e9*vecmax(early_50)
let edge_max_ps    = 1e12*vecmax(edge_50)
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
let p1_rise_ns     = 1e9*(p1r_50-55n)
let p1e_fall_ns    = 1e9*(p1ef_50-80n)
let p2e_fall_ns    = 1e9*(p2ef_50-55n)
let p2_fall_ns     = 1e9*(p2f_50-55n)
let power_uw       = -1e6*idd_50*$&half*2

print gap_min_ns gap_max_ns early_min_ns early_max_ns edge_max_ps rise_skew_ps
print gap45_min_ns gap45_max_ns early45_min_ns early45_max_ns
print gap55_min_ns gap55_max_ns early55_min_ns early55_max_ns edge55_max_ps
print p1_rise_ns p1e_fall_ns p2e_fall_ns p2_fall_ns power_uw
.endc

.end

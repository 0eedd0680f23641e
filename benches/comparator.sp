* ==============================================================================
* comparator.sp - comparator thresholds, decision time and DAC enable delay
* ==============================================================================

.option num_threads=1
.csparam half  = {vddd/2}
.csparam tenth = {vddd/10}
.csparam third = {0.3*vdd}

* starting differential input of each comparator
.param dh55 = 0.125
.param dl55 = -0.125
.param dh65 = 0.125
.param dl65 = -0.125

* ------------------------------------------------------------------------------
* supplies, clock and phase generator
* ------------------------------------------------------------------------------
* The comparators track in phase 1 and sit at the far end of the lines of
* a phase generator, each line 1 mm of 0.5 um Metal3 (200 ohm, 150 fF of
* wire estimate in four sections) with the rest of its load at the far end.
* clk is high from the start, so every comparator tracks from the operating
* point, and falls at 0.5 ns.
Vdda    vdda   0 {vdd}
Vddd    vddd   0 {vddd}
Vddap   vddap  0 {vdd}
Vdddp   vdddp  0 {vddd}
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
+       sh1n sh1bn stb1n sh2 sh2b stb2 vddd 0 phasegen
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
Cbg1    bg1   0    374f
Cpg1    pg1   0    246f
Cbg2    bg2   0    374f
Cpg2    pg2   0    246f
Csh2    sh2   0    230f
Csh2b   sh2b  0    310f
Cstb2   stb2  0    310f

* ------------------------------------------------------------------------------
* references, ladder and the other comparators' tap load
* ------------------------------------------------------------------------------
* The taps come from the converter's ladder and decoupling through the
* references' 25 ohm pins, with 100 fF of wire on each tap line. R53 and R62
* stand for the charge that the converter's 19 comparators draw from the
* taps each time they track. They are the resistors that give the taps, at
* DC, the levels that the switched load gives them at the sampling instants
* of the odd stages (tapload bench, whose switched load is checked there
* against a comparator's own charge). Their fit follows the ladder's sheet
* resistance, which sets how far the taps recover within a track phase.
Vrefp   refpx  0 0.85
Rrefp   refpx  refp 25
Vrefn   refnx  0 0.35
Rrefn   refnx  refn 25
Vcm     vcmx   0 0.6
Rcm     vcmx   vcm  25
XDEC    refp   refn vcm  0 refdecap
XLAD    refp   refn t2   t3 t4 t5 t6 0 ladder
CWT2    t2     0    100f
CWT3    t3     0    100f
CWT4    t4     0    100f
CWT5    t5     0    100f
CWT6    t6     0    100f
R53     t5     t3   {455k*(1-1.75e-3*(rsh_rppd-260))}
R62     t6     t2   {1.756meg*(1+1.5e-3*(rsh_rppd-260))}


* ------------------------------------------------------------------------------
* one comparator per threshold and input common mode
* ------------------------------------------------------------------------------
* Inputs come through 50 ohm, vcmc through 1 kohm. H takes thp = t5 and
* thn = t3 as a stage's H comparator does, L the taps the other way round.
.subckt compcase inp inn thp thn p1 p1b p1e p1eb sh1 sh1b stb1 p2 vdda vddd
+ cm=0.6 vd=0
Vip     ips  0 {cm+vd/2}
Vin     ins  0 {cm-vd/2}
Rip     ips  inp 50
Rin     ins  inn 50
Vcmc    cms  0 0.65
Rcmc    cms  vcmc 1k
Xcmp    inp inn thp thn p1 p1b p1e p1eb sh1 sh1b stb1 p2 up upb dn dnb q qb vcmc vdda
+ vddd 0
+ comparator
Cup     up   0 20f
Cupb    upb  0 20f
Cdn     dn   0 20f
Cdnb    dnb  0 20f
.ends compcase

Xh55 inph55 innh55 t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 vddap vdddp compcase cm=0.55 vd={dh55}
Xl55 inpl55 innl55 t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 vdda  vddd  compcase cm=0.55 vd={dl55}
Xh65 inph65 innh65 t5 t3 p1 p1b p1e p1eb sh1 sh1b stb1 p2 vdda  vddd  compcase cm=0.65 vd={dh65}
Xl65 inpl65 innl65 t3 t5 p1 p1b p1e p1eb sh1 sh1b stb1 p2 vdda  vddd  compcase cm=0.65 vd={dl65}


* Each logic copy starts from a low q, as after a dn decision. Left to the
* operating point, it rests at its metastable point (q and qb at 0.61 V,
* 26 uA of supply current) until it falls one way at a time set by
* rounding, which added about 19% to the supply charge at tt and moved it
* by up to 7% with the time step.
.ic v(xh55.q)=0 v(xh55.qb)={vddd} v(xl55.q)=0 v(xl55.qb)={vddd}
.ic v(xh65.q)=0 v(xh65.qb)={vddd} v(xl65.q)=0 v(xl65.qb)={vddd}

* lowest latch split of the four, which ends a search step
Bdecided decided 0 V=min(min(abs(v(xh55.xcmp.sa0)-v(xh55.xcmp.sa1)), abs(v(xl55.xcmp.sa0)-v(xl55.xcmp.sa1))),
+ min(abs(v(xh65.xcmp.sa0)-v(xh65.xcmp.sa1)), abs(v(xl65.xcmp.sa0)-v(xl65.xcmp.sa1))))


.control

* gmin stepping, then source stepping, and no pseudo-transient fallback
* (a step of 0): a transient start would leave the taps up to 16 mV from
* their DC levels, so a point that is not found stops the run. Every run
* also checks that t5 - t3 holds within 20 uV over the first nanosecond,
* before any switch moves, which bounds what is left unsettled to about
* 1 mV. Newton alone fails here, and gmin stepping from where it stops
* takes 226 iterations in all at tt, against 326 alone; it found every
* point of the CI run of 59fa5f8 (72 searches over the corners and
* samples). Source stepping takes 145, but leaves t5 - t3 70 uV from there.
optran 0 1 1 0 1u 0
let tap_op_errors = 0

* input common modes as netlisted
let cm = vector(4)
let cm[0] = (@v.xh55.vip[dc]+@v.xh55.vin[dc])/2
let cm[1] = (@v.xl55.vip[dc]+@v.xl55.vin[dc])/2
let cm[2] = (@v.xh65.vip[dc]+@v.xh65.vin[dc])/2
let cm[3] = (@v.xl65.vip[dc]+@v.xl65.vin[dc])/2

* ------------------------------------------------------------------------------
* threshold search, 10 halvings of +-64 mV around the ideal
* ------------------------------------------------------------------------------
* A comparison whose latch outputs are less than half a supply apart at the
* end counts as a 0 and is counted as undecided. A threshold outside the bracket ends at its edge,
* which still reads as an error of at least 64 mV.
* The inputs move by alter, so no step reloads the circuit. A step ends
* once every latch is half a supply apart, as nothing later is read.
* ngspice logs each such stop as an interrupted run "without convergence".
let lo = vector(4)
let hi = vector(4)
let lo[0] = 0.125-0.064
let hi[0] = 0.125+0.064
let lo[1] = -0.125-0.064
let hi[1] = -0.125+0.064
let lo[2] = lo[0]
let hi[2] = hi[0]
let lo[3] = lo[1]
let hi[3] = hi[1]
let undecided = 0
let mid = vector(4)
stop when v(decided) > $&half

let iteration = 0
while iteration < 10
  let mid = (lo+hi)/2
  let k = 0
  foreach c h55 l55 h65 l65
    let vp = cm[k]+mid[k]/2
    let vn = cm[k]-mid[k]/2
    alter @v.x{$c}.vip[dc] = $&vp
    alter @v.x{$c}.vin[dc] = $&vn
    let k = k+1
  end
  tran 50p 4n
  let d53 = v(t5)-v(t3)
  meas tran drift find d53 at=1n
  if abs(drift-d53[0]) > 20u
    let tap_op_errors = tap_op_errors+1
  end
  let k = 0
  foreach c h55 l55 h65 l65
    let last = length(time)-1
    let split = v(x{$c}.xcmp.sa0)[last]-v(x{$c}.xcmp.sa1)[last]
    if split > $&half
      let hi[k] = mid[k]
    else
      let lo[k] = mid[k]
    end
    if abs(split) < $&half
      let undecided = undecided+1
    end
    let k = k+1
  end
  destroy all
  let iteration = iteration+1
end
delete all

let threshold = (lo+hi)/2
let threshold_h055_mv = 1000*threshold[0]
let threshold_l055_mv = 1000*threshold[1]
let threshold_h065_mv = 1000*threshold[2]
let threshold_l065_mv = 1000*threshold[3]
let error = vector(4)
let error[0] = abs(threshold[0]-0.125)
let error[1] = abs(threshold[1]+0.125)
let error[2] = abs(threshold[2]-0.125)
let error[3] = abs(threshold[3]+0.125)
let threshold_error_mv = 1000*vecmax(error)

* ------------------------------------------------------------------------------
* decision time, DAC enable delay, gate common mode and power
* ------------------------------------------------------------------------------
* h55 and l55 run at 1 mV past their thresholds, h65 and l65 at 0.1 mV.
* The decision counts once the falling latch output has passed 0.3 vdda,
* where the DAC enables switch.
* The time constant of the bottom-plate short is read between 1/e and
* 1/e^2 of its starting difference, clear of the switch's turn-on edge.
* The gate common mode is read as the strobe starts to rise.
* The edges are read from a 4 ns run with 10 ps steps, the supply charge
* and the held decision from a 30 ns run with 50 ps steps, and the DAC
* enable of the side not chosen from both. The long run ends once the
* latch has been reset by the next track phase, so its supply charge is
* that of a whole 50 ns cycle. Its edges are not read, as the 0.1 mV ones
* of mismatch sample 2 moved by 10 ps with 50 ps steps.
let final = vector(4)
let final[0] = hi[0]+1m
let final[1] = lo[1]-1m
let final[2] = hi[2]+0.1m
let final[3] = lo[3]-0.1m
let k = 0
foreach c h55 l55 h65 l65
  let vp = cm[k]+final[k]/2
  let vn = cm[k]-final[k]/2
  alter @v.x{$c}.vip[dc] = $&vp
  alter @v.x{$c}.vin[dc] = $&vn
  let k = k+1
end

* edges
tran 10p 4n
let d53 = v(t5)-v(t3)
meas tran drift find d53 at=1n
if abs(drift-d53[0]) > 20u
  let tap_op_errors = tap_op_errors+1
end
let tap53_mv = 1000*d53[0]
let tap62_mv = 1000*(v(t6)[0]-v(t2)[0])

meas tran tstb when v(stb1)=$&half rise=1
meas tran tdec_h55 when v(xh55.xcmp.sa1)=$&third fall=1
meas tran tdec_l55 when v(xl55.xcmp.sa0)=$&third fall=1
meas tran tdec_h65 when v(xh65.xcmp.sa1)=$&third fall=1
meas tran tdec_l65 when v(xl65.xcmp.sa0)=$&third fall=1
meas tran tamp when v(p2)=$&half rise=1
meas tran tp1fall when v(p1)=$&half fall=1
meas tran tup_h65 when v(xh65.up)=$&half rise=1
meas tran tdn_l65 when v(xl65.dn)=$&half rise=1
meas tran wrong_h65 max v(xh65.dn) from=0 to=4n
meas tran wrong_l65 max v(xl65.up) from=0 to=4n
meas tran gp55 find v(xh55.xcmp.gp) when v(stb1)=$&tenth rise=1
meas tran gn55 find v(xh55.xcmp.gn) when v(stb1)=$&tenth rise=1
meas tran gp65 find v(xh65.xcmp.gp) when v(stb1)=$&tenth rise=1
meas tran gn65 find v(xh65.xcmp.gn) when v(stb1)=$&tenth rise=1
meas tran vcmc55 find v(xh55.vcmc) when v(stb1)=$&tenth rise=1
let dbottom = v(xh55.xcmp.bip)-v(xh55.xcmp.bin)
meas tran tshort when v(sh1)=$&half rise=1
meas tran dstart find dbottom when v(sh1)=$&half rise=1
let dtarget1 = dstart/exp(1)
let dtarget2 = dstart/exp(2)
meas tran tsettle1 when dbottom=$&dtarget1 fall=1
meas tran tsettle2 when dbottom=$&dtarget2 fall=1

let decision_ns = 1e9*max(tdec_h55-tstb, tdec_l55-tstb)
let comp_short_tau_ns = 1e9*(tsettle2-tsettle1)
let comp_short_settle_ns = 1e9*(tsettle1-tshort)
let strobe_delay_ns = 1e9*(tstb-tp1fall)
let start_h65 = max(tamp, tdec_h65)
let start_l65 = max(tamp, tdec_l65)
let dac_delay_ns = 1e9*max(tup_h65-start_h65, tdn_l65-start_l65)
let gate_cm055_v = (gp55+gn55)/2
let gate_cm065_v = (gp65+gn65)/2
let gate_cm_v = gate_cm055_v
let gate_cm_shift_mv = 1000*max(abs(gate_cm055_v-vcmc55), abs(gate_cm065_v-vcmc55))
let wrong_early = max(wrong_h65, wrong_l65)
set wrong_early = "$&wrong_early"

print tap53_mv tap62_mv
print decision_ns dac_delay_ns comp_short_tau_ns comp_short_settle_ns strobe_delay_ns
print gate_cm_v gate_cm055_v gate_cm065_v gate_cm_shift_mv

* whole cycle
tran 10p 30n 0 50p
let d53 = v(t5)-v(t3)
meas tran drift find d53 at=1n
if abs(drift-d53[0]) > 20u
  let tap_op_errors = tap_op_errors+1
end
meas tran wrong_late_h65 max v(xh65.dn) from=4n to=28n
meas tran wrong_late_l65 max v(xl65.up) from=4n to=28n
meas tran ia avg i(vddap) from=0n to=30n
meas tran id avg i(vdddp) from=0n to=30n
let dac_wrong_mv = 1000*max(max(wrong_late_h65, wrong_late_l65), $wrong_early)
let power_uw = -1e6*(ia+id)*2*$&half*30/50

* The logic copy must still hold each decision after the latch has reset.
* A latch that has not reset by the end counts as ten errors.
let last = length(time)-1
let q_hold_errors = 0
if v(xh55.q)[last] < $&half
  let q_hold_errors = q_hold_errors+1
end
if v(xl55.q)[last] > $&half
  let q_hold_errors = q_hold_errors+1
end
if v(xh55.xcmp.sa1)[last] < $&half
  let q_hold_errors = q_hold_errors+10
end

* An operating point that left the taps unsettled voids every threshold.
if tap_op_errors > 0
  let threshold_error_mv = threshold_error_mv+1000
end

print tap_op_errors
print threshold_error_mv threshold_h055_mv threshold_l055_mv threshold_h065_mv threshold_l065_mv
print undecided
print dac_wrong_mv power_uw q_hold_errors
.endc

.end

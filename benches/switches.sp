* ==============================================================================
* switches.sp - on-resistance of the switches at their signal levels
* ==============================================================================

.option num_threads=1
* 10 Gohm from every node to ground, as in the converter deck: without it
* no DC search (Newton, gmin or source stepping) found the operating point
* at ss, 1.14 V, -20 C (crossings run of 062d4b5), and the configuration
* allows no transient fallback. With it, the DC search finds the point at
* tt, ss and ff. It leaks 0.06 nA at 0.6 V.
.options rshunt=1e10
.csparam half = {vddd/2}

* ------------------------------------------------------------------------------
* supplies, clock and phase generator, 20 MS/s
* ------------------------------------------------------------------------------
* The switches run on phase 1 at the far end of the lines of a phase
* generator, each line 1 mm of 0.5 um Metal3 (200 ohm, 150 fF of wire
* estimate in four sections) with the rest of its load at the far end.
* The operating point charges the boost capacitors as the off phase does,
* so the first on phase is the periodic one and Ron is read 6 ns into it.
Vddd  vddd 0 {vddd}
Vdda  vdda 0 {vdd}
Vclk  clks 0 pulse(0 {vddd} 0.5n 100p 100p 24.9n 50n)
Rclk  clks clk 50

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

Xpg   clk p1n p1bn p1e p1eb p2 p2b p2e p2eb bg1n pg1n bg2 pg2
+     sh1 sh1b stb1 sh2 sh2b stb2 vddd 0 phasegen
Xw01  p1n   on   line load=1.0p
Xw02  p1bn  p1b  line load=1.0p
Xw09  bg1n  bg   line load=140f
Xw10  pg1n  pg   line load=60f
Cp1e  p1e   0    650f
Cp1eb p1eb  0    650f
Cp2   p2    0    1.15p
Cp2b  p2b   0    1.15p
Cp2e  p2e   0    650f
Cp2eb p2eb  0    650f
Cbg2  bg2   0    374f
Cpg2  pg2   0    246f
Csh1  sh1   0    260f
Csh1b sh1b  0    370f
Cstb1 stb1  0    370f
Csh2  sh2   0    230f
Csh2b sh2b  0    310f
Cstb2 stb2  0    310f

* ------------------------------------------------------------------------------
* bootstrapped switch with its two extra devices, one case per input level
* ------------------------------------------------------------------------------
* The extra devices copy the switch device in bootstrap.sp (16 um / 0.13 um)
* with source on in, as the MDAC hangs them on the boosted gate. Each drain
* is held 10 mV below in, so Ron = 10 mV / current at the end of the phase.
.subckt bootcase on bg pg vdda level=0.6
Vin   in  0 {level}
Vout  out 0 {level-10m}
Vex1  ex1 0 {level-10m}
Vex2  ex2 0 {level-10m}
Xbs   in out gate on bg pg vdda 0 bootstrap
Xex1  ex1 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
Xex2  ex2 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends bootcase

Xb1 on bg pg vdda bootcase level=0.35
Xb2 on bg pg vdda bootcase level=0.45
Xb3 on bg pg vdda bootcase level=0.55
Xb4 on bg pg vdda bootcase level=0.65
Xb5 on bg pg vdda bootcase level=0.75
Xb6 on bg pg vdda bootcase level=0.85

* ------------------------------------------------------------------------------
* comparator input transmission gates, one comparator per level
* ------------------------------------------------------------------------------
* Track and reset phases are held high and the shorts and the latch off,
* so each bottom plate follows its input through its transmission gate.
* The small-signal corner frequency from the input to the bottom plate
* gives Ron times the plate's load.
.subckt tgcase trk trkb vcmc vdda vddd level=0.6
Vlev  lev  0 dc {level} ac 1
Rlev  lev  in 50
Vrest rest 0 dc {level}
Rrest rest other 50
Xcmp  in other other other trk trkb trk trkb 0 vddd 0 0 up upb dn dnb q qb vcmc vdda
+ vddd 0 comparator
.ends tgcase

Vtrk  trk  0 {vddd}
Vtrkb trkb 0 0
Vcmc  cmcs 0 0.65
Rcmc  cmcs cmc 1k
Xt1  trk trkb cmc vdda vddd tgcase level=0.35
Xt2  trk trkb cmc vdda vddd tgcase level=0.45
Xt3  trk trkb cmc vdda vddd tgcase level=0.55
Xt4  trk trkb cmc vdda vddd tgcase level=0.60
Xt5  trk trkb cmc vdda vddd tgcase level=0.65
Xt6  trk trkb cmc vdda vddd tgcase level=0.75
Xt7  trk trkb cmc vdda vddd tgcase level=0.80
Xt8  trk trkb cmc vdda vddd tgcase level=0.85

* ------------------------------------------------------------------------------
* summing-node, DAC and CMFB switches (MDAC and OTA owners)
* ------------------------------------------------------------------------------
* Each switch is held on by a static gate at the corner's logic rails, its
* source at its signal level and its drain 10 mV away, so Ron = 10 mV / I.
* Sizes copy mdac1_sc.sp and ota1.sp; the time constant uses the
* capacitance that the switch charges in stage 1:
*   summing node to vcmi (NMOS 12 um / 0.13 um): Cs + Cf = 1.0 pF plus the
*     OTA input, 1.2 pF, at vcmi 0.25 to 0.35 V;
*   DAC to refp (PMOS 8 um / 0.13 um) and to refn (NMOS 4 um / 0.13 um): one
*     half of Cs, 0.25 pF, at 0.85 V and 0.35 V;
*   CMFB refresh (NMOS 5 um / 0.5 um with PMOS 10 um / 0.5 um): its 0.1 pF
*     capacitor, at 0.35 to 0.85 V.
.subckt nsw g level=0.3 w=8u l=0.13u ad=1.52p as=2.12p pd=9.52u ps=14.12u ng=4
Vs  s 0 {level}
Vd  d 0 {level+10m}
Xm  d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} ad={ad} as={as} pd={pd} ps={ps}
.ends nsw

.subckt psw g vdda level=0.85 w=8u l=0.13u ad=1.52p as=2.12p pd=9.52u ps=14.12u ng=4
Vs  s 0 {level}
Vd  d 0 {level-10m}
Xm  d g s vdda sg13_lv_pmos w={w} l={l} ng={ng} ad={ad} as={as} pd={pd} ps={ps}
.ends psw

.subckt tgsw gn gp vdda level=0.6
Vs  s 0 {level}
Vd  d 0 {level+10m}
Xn  d gn s 0    sg13_lv_nmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xp  d gp s vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends tgsw

Xsum1 vddd      nsw  level=0.25 w=12u ad=2.04p as=4.08p pd=12.68u ps=25.36u ng=2
Xsum2 vddd      nsw  level=0.30 w=12u ad=2.04p as=4.08p pd=12.68u ps=25.36u ng=2
Xsum3 vddd      nsw  level=0.35 w=12u ad=2.04p as=4.08p pd=12.68u ps=25.36u ng=2
Xdacp 0    vdda psw  level=0.85
Xdacn vddd      nsw  level=0.35 w=4u ad=0.76p as=1.36p pd=4.76u ps=9.36u ng=2
Xcf1  vddd 0 vdda tgsw level=0.35
Xcf2  vddd 0 vdda tgsw level=0.45
Xcf3  vddd 0 vdda tgsw level=0.55
Xcf4  vddd 0 vdda tgsw level=0.65
Xcf5  vddd 0 vdda tgsw level=0.75
Xcf6  vddd 0 vdda tgsw level=0.85

.control
tran 20p 8.5n

* ------------------------------------------------------------------------------
* bootstrapped switch
* ------------------------------------------------------------------------------
let boot = vector(18)
let k = 0
foreach c 1 2 3 4 5 6
  meas tran iout_$c find i(v.xb{$c}.vout) at=8.5n
  meas tran iex1_$c find i(v.xb{$c}.vex1) at=8.5n
  meas tran iex2_$c find i(v.xb{$c}.vex2) at=8.5n
  meas tran vg_$c find v(xb{$c}.gate) at=8.5n
  let boot[k] = 10m/iout_{$c}
  let boot[k+1] = 10m/iex1_{$c}
  let boot[k+2] = 10m/iex2_{$c}
  let k = k+3
end
let boot_ron_ohm = vecmax(boot)

* turn-on: on at half swing to the gate within 5 % of its boosted value
meas tran ton_start when v(on)=$&half rise=1
let target = 0.95*vg_6
meas tran ton_end when v(xb6.gate)=$&target rise=1
let boot_turnon_ns = 1e9*(ton_end-ton_start)
print boot_ron_ohm boot_turnon_ns

* ------------------------------------------------------------------------------
* summing-node, DAC and CMFB switches
* ------------------------------------------------------------------------------
let sumr = vector(3)
let k = 0
foreach c 1 2 3
  meas tran isum_$c find i(v.xsum{$c}.vd) at=8.5n
  let sumr[k] = 10m/abs(isum_{$c})
  let k = k+1
end
let sum_ron_ohm = vecmax(sumr)
let sum_tau_ns = 1e9*sum_ron_ohm*1.2p
meas tran idacp find i(v.xdacp.vd) at=8.5n
meas tran idacn find i(v.xdacn.vd) at=8.5n
let dac_p_ron_ohm = 10m/abs(idacp)
let dac_n_ron_ohm = 10m/abs(idacn)
let dac_tau_ns = 1e9*max(dac_p_ron_ohm, dac_n_ron_ohm)*0.25p
let cfr = vector(6)
let k = 0
foreach c 1 2 3 4 5 6
  meas tran icf_$c find i(v.xcf{$c}.vd) at=8.5n
  let cfr[k] = 10m/abs(icf_{$c})
  let k = k+1
end
let cmfb_ron_ohm = vecmax(cfr)
let cmfb_tau_ns = 1e9*cmfb_ron_ohm*0.1p
print sum_ron_ohm sum_tau_ns dac_p_ron_ohm dac_n_ron_ohm dac_tau_ns cmfb_ron_ohm cmfb_tau_ns

* ------------------------------------------------------------------------------
* comparator transmission gates, 0.35 to 0.85 V
* ------------------------------------------------------------------------------
ac dec 20 1e6 1e11
let tau = vector(8)
let k = 0
foreach c 1 2 3 4 5 6 7 8
  meas ac f3_$c when vdb(xt{$c}.xcmp.bip)=-3
  let tau[k] = 1/(2*pi*f3_{$c})
  let k = k+1
end
let comp_tg_tau_ns = 1e9*vecmax(tau)

* input load of one comparator input at 0.6 V, 10 MHz
let cin = imag(i(v.xt4.vlev))/(2*pi*frequency)
meas ac cin10 find cin at=1e7
let comp_input_ff = 1e15*abs(cin10)
print comp_tg_tau_ns comp_input_ff
.endc

.end

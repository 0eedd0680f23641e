* ==============================================================================
* switches.sp - on-resistance of the switches at their signal levels
* ==============================================================================

.option num_threads=1
.csparam half = {vddd/2}

* ------------------------------------------------------------------------------
* supplies and clock, 20 MS/s
* ------------------------------------------------------------------------------
* The operating point charges the boost capacitor as the off phase does, so
* the first on phase is the periodic one and Ron is read 6 ns into it.
Vddd  vddd 0 {vddd}
Vdda  vdda 0 {vdd}
Von   ons  0 pulse(0 {vddd} 0.5n 200p 200p 24n 50n)
Vonb  onbs 0 pulse({vddd} 0 0.5n 200p 200p 24n 50n)
Rons  ons  on  100
Ronbs onbs onb 100

* ------------------------------------------------------------------------------
* bootstrapped switch with its two extra devices, one case per input level
* ------------------------------------------------------------------------------
* The extra devices copy the switch device in bootstrap.sp (16 um / 0.13 um)
* with source on in, as the MDAC hangs them on the boosted gate. Each drain
* is held 10 mV below in, so Ron = 10 mV / current at the end of the phase.
.subckt bootcase on onb vdda level=0.6
Vin   in  0 {level}
Vout  out 0 {level-10m}
Vex1  ex1 0 {level-10m}
Vex2  ex2 0 {level-10m}
Xbs   in out gate on onb vdda 0 bootstrap
Xex1  ex1 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
Xex2  ex2 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends bootcase

Xb1 on onb vdda bootcase level=0.35
Xb2 on onb vdda bootcase level=0.45
Xb3 on onb vdda bootcase level=0.55
Xb4 on onb vdda bootcase level=0.65
Xb5 on onb vdda bootcase level=0.75
Xb6 on onb vdda bootcase level=0.85

* ------------------------------------------------------------------------------
* comparator input transmission gates, one comparator per level
* ------------------------------------------------------------------------------
* Track and reset phases are held high, so each bottom plate follows its
* input through its transmission gate. The small-signal corner frequency
* from the input to the bottom plate gives Ron times the plate's load.
.subckt tgcase p1 p1b vcmc vdda vddd level=0.6
Vlev  lev  0 dc {level} ac 1
Rlev  lev  in 50
Vrest rest 0 dc {level}
Rrest rest other 50
Xcmp  in other other other p1 p1b p1 p1b 0 up upb dn dnb q qb vcmc vdda vddd 0
+ comparator
.ends tgcase

Vp1   p1   0 {vddd}
Vp1b  p1b  0 0
Vcmc  cmcs 0 0.65
Rcmc  cmcs cmc 1k
Xt1  p1 p1b cmc vdda vddd tgcase level=0.35
Xt2  p1 p1b cmc vdda vddd tgcase level=0.45
Xt3  p1 p1b cmc vdda vddd tgcase level=0.55
Xt4  p1 p1b cmc vdda vddd tgcase level=0.60
Xt5  p1 p1b cmc vdda vddd tgcase level=0.65
Xt6  p1 p1b cmc vdda vddd tgcase level=0.75
Xt7  p1 p1b cmc vdda vddd tgcase level=0.80
Xt8  p1 p1b cmc vdda vddd tgcase level=0.85

* ------------------------------------------------------------------------------
* summing-node, DAC and CMFB switches (MDAC and OTA owners)
* ------------------------------------------------------------------------------
* Place each switch type here at its own level, with its worst-case figure
* printed from the control block below.

.control
tran 20p 6.5n

* ------------------------------------------------------------------------------
* bootstrapped switch
* ------------------------------------------------------------------------------
let boot = vector(18)
let k = 0
foreach c 1 2 3 4 5 6
  meas tran iout_$c find i(v.xb{$c}.vout) at=6.5n
  meas tran iex1_$c find i(v.xb{$c}.vex1) at=6.5n
  meas tran iex2_$c find i(v.xb{$c}.vex2) at=6.5n
  meas tran vg_$c find v(xb{$c}.gate) at=6.5n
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

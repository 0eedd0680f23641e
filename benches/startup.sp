startup: bias start-up from 1 us and 100 us supply ramps
* ==============================================================================
* startup.sp - bias start-up from slow and fast supply ramps
* ==============================================================================

.param tramp=1u

* ------------------------------------------------------------------------------
* supply ramp, references and static phases (amplify state)
* ------------------------------------------------------------------------------
Vdda    vdda   0      pwl(0 0 {tramp} {vdd})
Vcm     vcmx   0      0.6
Rcm     vcmx   vcm    25
Ccm     vcm    0      20p
Rpa     vdda   pa     100
Rpab    0      pab    100
Rpi     0      pi     100
Rpib    vdda   pib    100

* ------------------------------------------------------------------------------
* bias loaded by ota1 and seven ota2-like ibias diodes
* ------------------------------------------------------------------------------
* ota1 is the real cell, so its own cascode-bias chain starts with the
* reference. The ota2 inputs are their unit diode (L = 3 um, half width) to keep
* the run short.
Xbias   ib1x   ib2    ib3    ib4    ib5    ib6    ib7    ib8    vcmi   vcmc   vdda 0 bias
Vib1    ib1x   ib1    0
Xo1     vcmi   vcmi   o1p    o1n    pa pab pi pib vcm ib1 vdda 0 ota1
C1p     o1p    0      0.5p
C1n     o1n    0      0.5p
Xd2     ib2    ib2    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd3     ib3    ib3    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd4     ib4    ib4    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd5     ib5    ib5    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd6     ib6    ib6    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd7     ib7    ib7    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u
Xd8     ib8    ib8    0      0      sg13_lv_nmos w=4.5u l=3u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u

* summing nodes of the stages in reset, about 4 pF
Cvcmi   vcmi   0      4p

* nineteen comparator inputs on vcmc, 20 fF each
Cvcmc   vcmc   0      0.38p

.control
set noaskquit
save vcmi vib1#branch xbias.st
let trs = vector(2)
let trs[0] = 1e-6
let trs[1] = 1e-4
let res = vector(6)

* settle time after the ramp ends: last time outside 2% of the final value
* A reference that never starts has no final value to settle to and reports 999.
* The 15 us after the ramp still show a settle time past the 10 us limit. The
* 100 us ramp moves the supply by 1.2 mV in each 100 ns step.
foreach k 0 1
  let trv = const.trs[$k]
  alterparam tramp = $&trv
  reset
  let tstop = trv + 15e-6
  let tmax = max(20e-9, trv/1000)
  tran 10n $&tstop 0 $&tmax
  let n = length(time)
  let ibf = vib1#branch[n-1]
  let cmf = v(vcmi)[n-1]
  let bad = (abs(vib1#branch - ibf) gt 0.02*abs(ibf)) or (abs(v(vcmi) - cmf) gt 0.02*abs(cmf))
  let st = 1e6*(vecmax(time*bad) - trv)
  if st lt 0
    let st = 0
  end
  if ibf lt 5e-6
    let st = 999
  end
  let const.res[$k] = st
  let const.res[$k + 2] = 1e6*ibf
  let const.res[$k + 4] = v(xbias.st)[n-1]
end

let settle_1us_us = const.res[0]
let settle_100us_us = const.res[1]
let settle_us = vecmax(const.res[0,1])
let ib1_ua = const.res[2]
let ib1_100us_ua = const.res[3]
let st_end_v = const.res[4]
echo "ib1_ua = $&ib1_ua"
echo "ib1_100us_ua = $&ib1_100us_ua"
echo "st_end_v = $&st_end_v"
echo "settle_1us_us = $&settle_1us_us"
echo "settle_100us_us = $&settle_100us_us"
echo "settle_us = $&settle_us"
.endc
.end

* ==============================================================================
* stress.sp - bootstrapped switch device voltages over full input range
* ==============================================================================

.option num_threads=1
* 10 Gohm from every node to ground, as in the converter deck: without it
* no DC search (Newton, gmin or source stepping) found the operating point
* at ss, 1.14 V, -20 C (crossings run of 062d4b5), and the configuration
* allows no transient fallback. With it, the DC search finds the point at
* tt, ss and ff. It leaks 0.06 nA at 0.6 V.
.options rshunt=1e10

* ------------------------------------------------------------------------------
* supplies, clock and phase generator, 20 MS/s
* ------------------------------------------------------------------------------
* The switches run on phase 1 of a phase generator. Each line is 1 mm of
* 0.5 um Metal3 (200 ohm, 150 fF of wire estimate in four sections), with
* the rest of its load at the far end, so the far end sees the largest skew
* between the edges of p1, bg1 and pg1.
Vddd  vddd 0 {vddd}
Vdda  vdda 0 {vdd}
Vclk  clks 0 pulse(0 {vddd} 5n 100p 100p 24.9n 50n)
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

Xpg   clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2
+     sh1 sh1b stb1 sh2 sh2b stb2 vddd 0 phasegen
Xw01  p1   p1f   line load=1.0p
Xw02  p1b  p1bf  line load=1.0p
Xw03  p1e  p1ef  line load=0.5p
Xw04  p1eb p1ebf line load=0.5p
Xw05  p2   p2f   line load=1.0p
Xw06  p2b  p2bf  line load=1.0p
Xw07  p2e  p2ef  line load=0.5p
Xw08  p2eb p2ebf line load=0.5p
Xw09  bg1  bg1f  line load=210f
Xw10  pg1  pg1f  line load=90f
Xw11  bg2  bg2f  line load=224f
Xw12  pg2  pg2f  line load=96f
Xw13  sh1  sh1f  line load=110f
Xw14  sh1b sh1bf line load=220f
Xw15  stb1 stb1f line load=220f
Xw16  sh2  sh2f  line load=80f
Xw17  sh2b sh2bf line load=160f
Xw18  stb2 stb2f line load=160f

* ------------------------------------------------------------------------------
* one switch per input level and line end
* ------------------------------------------------------------------------------
* The far side of each device is pulled to the opposite rail while the switch
* is off, as the MDAC's DAC does to the sampling capacitors, so the off state
* sees the full supply across it. lo, hi and mid sit at the far end of the
* lines, nlo and nhi at the near end. The mid-range switch has its own
* supply for the power figure.
.subckt stresscase on bg pg vdda level=0 far=1.2
Vlev  lev  0 {level}
Rlev  lev  in 25
Vfar  fars 0 pulse({level} {far} 32n 200p 200p 23.3n 50n)
Rout  fars out 1k
Rex1  fars ex1 2k
Rex2  fars ex2 2k
Cout  out 0 0.5p
Cex1  ex1 0 0.25p
Cex2  ex2 0 0.25p
Xbs   in out gate on bg pg vdda 0 bootstrap
Xex1  ex1 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
Xex2  ex2 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends stresscase

Xlo   p1f bg1f pg1f vdda  stresscase level=0       far={vdd}
Xhi   p1f bg1f pg1f vdda  stresscase level={vdd}   far=0
Vddam vddam 0 {vdd}
Xmid  p1f bg1f pg1f vddam stresscase level={vdd/2} far=0
Xnlo  p1  bg1  pg1  vdda  stresscase level=0       far={vdd}
Xnhi  p1  bg1  pg1  vdda  stresscase level={vdd}   far=0

.control
* Without a step limit ngspice keeps every step within 20 ps, also where
* the voltages rest between the edges. At ff a 200 ps limit read the peak
* 0.5 mV low, and 50 ps reads every figure within 0.2 mV of 20 ps.
tran 20p 157n 0 50p

* ------------------------------------------------------------------------------
* largest |Vgs|, |Vgd| and |Vds| of each device over the five cases
* ------------------------------------------------------------------------------
* One block per MOS of bootstrap.sp, named after its instance, with its
* drain, gate and source. A device added to the cell needs a block here.
foreach c lo hi mid
  let on_{$c} = v(p1f)
  let bg_{$c} = v(bg1f)
  let pg_{$c} = v(pg1f)
  let vdda_{$c} = v(vdda)
end
foreach c nlo nhi
  let on_{$c} = v(p1)
  let bg_{$c} = v(bg1)
  let pg_{$c} = v(pg1)
  let vdda_{$c} = v(vdda)
end
let vdda_mid = v(vddam)

let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.out))))
  let worst = max(worst, vecmax(abs(v(x{$c}.out)-v(x{$c}.in))))
end
let stress_sw_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-vdda_{$c})))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.top))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.top)-vdda_{$c})))
end
let stress_chg_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(bg_{$c})))
  let worst = max(worst, vecmax(abs(bg_{$c}-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bot))))
end
let stress_botg_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.top))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.gate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.top))))
end
let stress_top_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bot)-v(x{$c}.in))))
end
let stress_botin_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(on_{$c}-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(on_{$c}-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.bot))))
end
let stress_ctlon_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.bot))))
end
let stress_ctlbt_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid)-vdda_{$c})))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid)-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-vdda_{$c})))
end
let stress_ctloff_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(vdda_{$c}-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(vdda_{$c}-v(x{$c}.gate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.mid))))
end
let stress_casc_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(pg_{$c})))
  let worst = max(worst, vecmax(abs(pg_{$c}-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid))))
end
let stress_pd_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(pg_{$c}-vdda_{$c})))
  let worst = max(worst, vecmax(abs(pg_{$c}-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid)-vdda_{$c})))
end
let stress_midup_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.ex1))))
  let worst = max(worst, vecmax(abs(v(x{$c}.ex1)-v(x{$c}.in))))
end
let stress_ex1_v = worst
let worst = 0
foreach c lo hi mid nlo nhi
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.ex2))))
  let worst = max(worst, vecmax(abs(v(x{$c}.ex2)-v(x{$c}.in))))
end
let stress_ex2_v = worst

* the two extra devices on the boosted gate count as switch devices
let stress_max_v = 0
let stress_max_v = max(stress_max_v, stress_sw_v)
let stress_max_v = max(stress_max_v, stress_chg_v)
let stress_max_v = max(stress_max_v, stress_botg_v)
let stress_max_v = max(stress_max_v, stress_top_v)
let stress_max_v = max(stress_max_v, stress_botin_v)
let stress_max_v = max(stress_max_v, stress_ctlon_v)
let stress_max_v = max(stress_max_v, stress_ctlbt_v)
let stress_max_v = max(stress_max_v, stress_ctloff_v)
let stress_max_v = max(stress_max_v, stress_casc_v)
let stress_max_v = max(stress_max_v, stress_pd_v)
let stress_max_v = max(stress_max_v, stress_midup_v)
let stress_max_v = max(stress_max_v, stress_ex1_v)
let stress_max_v = max(stress_max_v, stress_ex2_v)

print stress_sw_v stress_chg_v stress_botg_v stress_top_v stress_botin_v stress_ctlon_v stress_ctlbt_v stress_ctloff_v stress_casc_v stress_pd_v stress_midup_v stress_ex1_v stress_ex2_v
print stress_max_v

* ------------------------------------------------------------------------------
* bottom plate below vss at turn-on
* ------------------------------------------------------------------------------
* The gate draws its charge from the top plate while the bottom plate is
* grounded. If bg1 lets the plate go too early, the plate is pulled below
* vss and its junctions start to conduct.
let lowest = 0
foreach c lo hi mid nlo nhi
  let lowest = min(lowest, vecmin(v(x{$c}.xbs.bot)))
end
let boot_bottom_min_v = lowest
print boot_bottom_min_v

* ------------------------------------------------------------------------------
* supply power of one switch, third cycle
* ------------------------------------------------------------------------------
meas tran iddam avg i(vddam) from=105n to=155n
let power_uw = -1e6*iddam*v(vddam)[0]
print power_uw
.endc

.end

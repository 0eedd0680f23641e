* ==============================================================================
* stress.sp - bootstrapped switch device voltages over full input range
* ==============================================================================

.option num_threads=1

* ------------------------------------------------------------------------------
* supplies and clock, 20 MS/s
* ------------------------------------------------------------------------------
Vddd  vddd 0 {vddd}
Vdda  vdda 0 {vdd}
Von   ons  0 pulse(0 {vddd} 2n 200p 200p 24n 50n)
Vonb  onbs 0 pulse({vddd} 0 2n 200p 200p 24n 50n)
Rons  ons  on  100
Ronb  onbs onb 100

* ------------------------------------------------------------------------------
* one switch per input level: vss, vdda and mid-range
* ------------------------------------------------------------------------------
* The far side of each device is pulled to the opposite rail while the switch
* is off, as the MDAC's DAC does to the sampling capacitors, so the off state
* sees the full supply across it. The mid-range switch has its own supply
* for the power figure.
.subckt stresscase on onb vdda level=0 far=1.2
Vlev  lev  0 {level}
Rlev  lev  in 25
Vfar  fars 0 pulse({level} {far} 26.5n 200p 200p 24.5n 50n)
Rout  fars out 1k
Rex1  fars ex1 2k
Rex2  fars ex2 2k
Cout  out 0 0.5p
Cex1  ex1 0 0.25p
Cex2  ex2 0 0.25p
Xbs   in out gate on onb vdda 0 bootstrap
Xex1  ex1 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
Xex2  ex2 gate in 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u
.ends stresscase

Xlo  on onb vdda stresscase level=0        far={vdd}
Xhi  on onb vdda stresscase level={vdd}    far=0
Vddam vddam 0 {vdd}
Xmid on onb vddam stresscase level={vdd/2}  far=0

.control
tran 20p 152n

* ------------------------------------------------------------------------------
* largest |Vgs|, |Vgd| and |Vds| of each device over the three levels
* ------------------------------------------------------------------------------
* One block per MOS of bootstrap.sp, named after its instance, with its
* drain, gate and source. A device added to the cell needs a block here.
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.out))))
  let worst = max(worst, vecmax(abs(v(x{$c}.out)-v(x{$c}.in))))
end
let stress_sw_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(onb)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(onb)-v(x{$c}.xbs.dl1))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1)-v(vdda))))
end
let stress_dl1p_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(onb))))
  let worst = max(worst, vecmax(abs(v(onb)-v(x{$c}.xbs.dl1))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1))))
end
let stress_dl1n_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1)-v(x{$c}.xbs.dl2))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2)-v(vdda))))
end
let stress_dl2p_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl1)-v(x{$c}.xbs.dl2))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2))))
end
let stress_dl2n_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2)-v(x{$c}.xbs.ond))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(vdda))))
end
let stress_dl3p_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.dl2)-v(x{$c}.xbs.ond))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond))))
end
let stress_dl3n_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(on)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.bgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgate)-v(vdda))))
end
let stress_bga_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.bgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgate)-v(vdda))))
end
let stress_bgb_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.bgs))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.bgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgate)-v(x{$c}.xbs.bgs))))
end
let stress_bgc_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(on))))
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.bgs))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgs))))
end
let stress_bgd_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(on)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.pgs))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgs)-v(vdda))))
end
let stress_pga_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.pgs))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.pgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(x{$c}.xbs.pgs))))
end
let stress_pgb_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(on))))
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.pgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate))))
end
let stress_pgc_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ond)-v(x{$c}.xbs.pgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate))))
end
let stress_pgd_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(x{$c}.xbs.pgateb))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgateb)-v(vdda))))
end
let stress_pgip_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(x{$c}.xbs.pgateb))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgateb))))
end
let stress_pgin_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.top))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.top)-v(vdda))))
end
let stress_chg_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bgate)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bot))))
end
let stress_botg_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.top))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.gate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.top))))
end
let stress_top_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.bot)-v(x{$c}.in))))
end
let stress_botin_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(on)-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.bot))))
end
let stress_ctlon_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.bot))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(x{$c}.xbs.bot))))
end
let stress_ctlbt_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgateb)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgateb)-v(x{$c}.xbs.ctl))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.ctl)-v(vdda))))
end
let stress_ctloff_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(vdda)-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(v(vdda)-v(x{$c}.gate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.xbs.mid))))
end
let stress_casc_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid))))
end
let stress_pd_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(vdda))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.pgate)-v(x{$c}.xbs.mid))))
  let worst = max(worst, vecmax(abs(v(x{$c}.xbs.mid)-v(vdda))))
end
let stress_midup_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.ex1))))
  let worst = max(worst, vecmax(abs(v(x{$c}.ex1)-v(x{$c}.in))))
end
let stress_ex1_v = worst
let worst = 0
foreach c lo hi mid
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.in))))
  let worst = max(worst, vecmax(abs(v(x{$c}.gate)-v(x{$c}.ex2))))
  let worst = max(worst, vecmax(abs(v(x{$c}.ex2)-v(x{$c}.in))))
end
let stress_ex2_v = worst

* the two extra devices on the boosted gate count as switch devices
let stress_max_v = 0
let stress_max_v = max(stress_max_v, stress_sw_v)
let stress_max_v = max(stress_max_v, stress_dl1p_v)
let stress_max_v = max(stress_max_v, stress_dl1n_v)
let stress_max_v = max(stress_max_v, stress_dl2p_v)
let stress_max_v = max(stress_max_v, stress_dl2n_v)
let stress_max_v = max(stress_max_v, stress_dl3p_v)
let stress_max_v = max(stress_max_v, stress_dl3n_v)
let stress_max_v = max(stress_max_v, stress_bga_v)
let stress_max_v = max(stress_max_v, stress_bgb_v)
let stress_max_v = max(stress_max_v, stress_bgc_v)
let stress_max_v = max(stress_max_v, stress_bgd_v)
let stress_max_v = max(stress_max_v, stress_pga_v)
let stress_max_v = max(stress_max_v, stress_pgb_v)
let stress_max_v = max(stress_max_v, stress_pgc_v)
let stress_max_v = max(stress_max_v, stress_pgd_v)
let stress_max_v = max(stress_max_v, stress_pgip_v)
let stress_max_v = max(stress_max_v, stress_pgin_v)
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

print stress_sw_v stress_dl1p_v stress_dl1n_v stress_dl2p_v stress_dl2n_v stress_dl3p_v stress_dl3n_v stress_bga_v stress_bgb_v stress_bgc_v stress_bgd_v stress_pga_v stress_pgb_v stress_pgc_v stress_pgd_v stress_pgip_v stress_pgin_v stress_chg_v stress_botg_v stress_top_v stress_botin_v stress_ctlon_v stress_ctlbt_v stress_ctloff_v stress_casc_v stress_pd_v stress_midup_v stress_ex1_v stress_ex2_v
print stress_max_v

* ------------------------------------------------------------------------------
* supply power of one switch, third cycle
* ------------------------------------------------------------------------------
meas tran iddam avg i(vddam) from=101.5n to=151.5n
let power_uw = -1e6*iddam*v(vddam)[0]
print power_uw
.endc

.end

* ==============================================================================
* bootstrap.sp - bootstrapped NMOS sampling switch
* ==============================================================================

.subckt bootstrap in out gate on onb vdda vss

* ------------------------------------------------------------------------------
* switch device
* ------------------------------------------------------------------------------
* 16 um gives 75 ohm at ss, -20 C with 0.85 V of source-to-bulk, well
* under 200 ohm, so the tracking error stays small as Ron moves with level
Xsw     out  gate in   vss  sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u

* ------------------------------------------------------------------------------
* turn-on and turn-off order
* ------------------------------------------------------------------------------
* A copy of on, delayed by three inverters of which two drive 38 fF, orders
* the edges. At turn-off the bottom plate is grounded first, so the boosted
* gate falls with it to about vdda + |Vtp| before the cascoded pull-down
* starts. Pulling a 2.4 V gate straight down would put 1.6 V across the
* cascode while its source sits at vdda - Vth. At turn-on the bottom plate
* stays grounded until the gate has taken its charge, so the plate never
* goes below vss. Note that in is loaded by the bottom-plate ground for
* the length of the delay at turn-off, after the sampling instant.
Xdl1p   dl1  onb  vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdl1n   dl1  onb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCdl1   dl1  vss  cap_cmim w=5u l=5u
Xdl2p   dl2  dl1  vdda vdda sg13_lv_pmos w=0.6u  l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdl2n   dl2  dl1  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCdl2   dl2  vss  cap_cmim w=5u l=5u
Xdl3p   ond  dl2  vdda vdda sg13_lv_pmos w=4u    l=0.13u ng=2 ad=0.76p  as=1.36p  pd=4.76u ps=9.36u
Xdl3n   ond  dl2  vss  vss  sg13_lv_nmos w=2u    l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* The early input of each stack sits next to the rail, so the inner node
* is never left floating when the late input couples into it.

* bottom-plate ground: NAND(on, ond), rises at once, falls late
Xbga    bgate on   vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xbgb    bgate ond  vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xbgc    bgate ond  bgs  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xbgd    bgs   on   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* gate pull-down: NOR(on, ond), rises late, falls at once
Xpga    pgs   on   vdda vdda sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpgb    pgate ond  pgs  vdda sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u
Xpgc    pgate on   vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpgd    pgate ond  vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpgip   pgateb pgate vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xpgin   pgateb pgate vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* boost capacitor
* ------------------------------------------------------------------------------
* top plate on the boosted node; 1.1 pF keeps the boost above 90 % of vdda
* with three switch devices on the gate
XCb     top  bot  cap_cmim w=27u l=27u

* precharge to vdda while off; its gate is the boosted gate, so it opens
* once boosted
Xchg    top  gate vdda top  sg13_lv_pmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xbotg   bot  bgate vss vss  sg13_lv_nmos w=6u  l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u

* ------------------------------------------------------------------------------
* on path
* ------------------------------------------------------------------------------
* top plate to the gate; wide so the gate follows the top plate down when
* the bottom plate is grounded at turn-off
Xtop    gate ctl  top  top  sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
Xbotin  bot  gate in   vss  sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* ctl follows the bottom plate while on, so the top device never sees more
* than the boost across its gate. It is released to vdda only with the late
* pull-down, so the gate still follows the top plate down at turn-off. The
* weak on device slows the gate's rise, which keeps the bottom plate above
* vss while the gate draws its charge.
Xctlon  ctl  on   bot  vss  sg13_lv_nmos w=0.3u l=1u   ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xctlbt  ctl  gate bot  vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xctloff ctl  pgateb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* cascoded gate pull-down
* ------------------------------------------------------------------------------
* mid is held at vdda while on, so the cascode sees gate - vdda at most
Xcasc   gate vdda mid  vss  sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xpd     mid  pgate vss vss  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmidup  mid  pgate vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
Cw_gate gate vss 10f
Cw_top  top  vss 5f

.ends bootstrap

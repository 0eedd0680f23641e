* ==============================================================================
* bootstrap.sp - bootstrapped NMOS sampling switch
* ==============================================================================

.subckt bootstrap_devices in out gate on bg pg top bot ctl mid vdda vss

* ------------------------------------------------------------------------------
* switch device
* ------------------------------------------------------------------------------
* 16 um gives 75 ohm at ss, -20 C with 0.85 V of source-to-bulk, well
* under 200 ohm, so the tracking error stays small as Ron moves with level
Xsw     out  gate in   vss  sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19u ps=23.6u

* ------------------------------------------------------------------------------
* boost capacitor
* ------------------------------------------------------------------------------
* top plate on the boosted node; 1.1 pF keeps the boost above 90 % of vdda
* with three switch devices on the gate
XCb     top  bot  cap_cmim w=27u l=27u

* Precharge to vdda while off. Its gate is the boosted gate, so it opens
* once boosted.
Xchg    top  gate vdda top  sg13_lv_pmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* bottom plate to ground while bg is high
Xbotg   bot  bg   vss  vss  sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u

* ------------------------------------------------------------------------------
* on path
* ------------------------------------------------------------------------------
* top plate to the gate; wide so the gate follows the top plate down when
* the bottom plate is grounded at turn-off
Xtop    gate ctl  top  top  sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.3u ps=18.9u
* The bottom plate is grounded before the gate is pulled down, and in that
* interval this device still shorts in to ground. It is narrow so that the
* stage driving in barely moves.
Xbotin  bot  gate in   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ctl follows the bottom plate while on, so the top device never sees more
* than the boost across its gate. The weak on device slows the gate's rise,
* which keeps the bottom plate near vss while the gate draws its charge.
* ctl is released to vdda only by the late pull-down (mid low), so the
* gate still follows the top plate down at turn-off.
Xctlon  ctl  on   bot  vss  sg13_lv_nmos w=0.4u l=0.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xctlbt  ctl  gate bot  vss  sg13_lv_nmos w=1u   l=0.5u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xctloff ctl  mid  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* cascoded gate pull-down
* ------------------------------------------------------------------------------
* mid is held at vdda while on, so the cascode sees gate - vdda at most
Xcasc   gate vdda mid  vss  sg13_lv_nmos w=4u  l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xpd     mid  pg   vss  vss  sg13_lv_nmos w=2u  l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmidup  mid  pg   vdda vdda sg13_lv_pmos w=1u  l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends bootstrap_devices

* ------------------------------------------------------------------------------
* schematic view with wire estimates
* ------------------------------------------------------------------------------
* The drawn stage 1 uses bootstrap_devices, whose wires come from its extraction.
.subckt bootstrap in out gate on bg pg vdda vss
Xdev    in   out  gate on   bg   pg   top  bot  ctl  mid  vdda vss  bootstrap_devices
Cw_gate gate vss 10f
Cw_top  top  vss 5f
.ends bootstrap

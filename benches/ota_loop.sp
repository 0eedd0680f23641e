ota_loop: loop gain, phase margin and DC gain of ota1 and ota2 in their stages
* ==============================================================================
* ota_loop.sp - OTA loop gain and phase margin in their own stages
* ==============================================================================
* Every loop is opened by Tian's double injection: a 0 V source in series with
* the loop and a current source into its driving side, driven in turn in two
* AC runs. The return ratio follows exactly from the two runs, both sides keep
* their loading, and the injection sources leave the operating point alone.

.include $ROOT/circuits/mdac.sp

* ------------------------------------------------------------------------------
* supplies, references and static phases
* ------------------------------------------------------------------------------
Vdda    vdda   0      {vdd}
Vddd    vddd   0      {vddd}
Vcm     vcmx   0      0.6
Rcm     vcmx   vcm    25
Ccm     vcm    0      20p
Vrefp   refpx  0      0.85
Rrefp   refpx  refp   25
Crefp   refp   0      20p
Vrefn   refnx  0      0.35
Rrefn   refnx  refn   25
Crefn   refn   0      20p
Vtrk    trkx   0      0.6
Rtrk    trkx   trk    25
Ctrk    trk    0      20p

Rhi     vddd   hi     100
Rlo     0      lo     100
Rqa     0      qa     100
Rqab    vddd   qab    100
Rqi     vddd   qi     100
Rqib    0      qib    100

* Static phases never lift the bootstraps, so the boosted gates of the
* switches that must be on are held at their boosted level (the 0.6 V signal
* common mode plus vdda) through 1 Mohm. Each bootstrap's own 1.1 pF still
* carries the gate with its input above 150 kHz, as in a clocked phase.
Vbst    vbst   0      {vdd+0.6}

* ------------------------------------------------------------------------------
* bias, one cell per ota1 copy
* ------------------------------------------------------------------------------
Xbias1  iba    ibc    ibd    ibe    ibg    ila    ilc    ild    vcmi   vcmc   vdda 0 bias
Xbias2  ibb    ilb    ile    nc24   nc25   nc26   nc27   nc28   nc2i   nc2c   vdda 0 bias
Xbias3  ibf    nc32   nc33   nc34   nc35   nc36   nc37   nc38   nc3i   nc3c   vdda 0 bias

* unused outputs see an OTA-like diode
.subckt ibload ib vss w=3u
Xd      ib     ib     vss    vss sg13_lv_nmos w={w} l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends ibload
Xl24 nc24 0 ibload
Xl25 nc25 0 ibload
Xl26 nc26 0 ibload
Xl27 nc27 0 ibload
Xl28 nc28 0 ibload
Xl32 nc32 0 ibload
Xl33 nc33 0 ibload
Xl34 nc34 0 ibload
Xl35 nc35 0 ibload
Xl36 nc36 0 ibload
Xl37 nc37 0 ibload
Xl38 nc38 0 ibload

* ideal ladder taps
* The taps only bias the threshold side of the sampling comparators, which
* is in no loop. With the ladder itself the operating point was not found
* at ss and ff 85 C once its segments were resized; with these sources the
* figures at ff 85 C are those that the old ladder gave.
Vt2     t2     0      0.475
Vt3     t3     0      0.5375
Vt4     t4     0      0.6
Vt5     t5     0      0.6625
Vt6     t6     0      0.725

* ------------------------------------------------------------------------------
* next stage in its sampling phase
* ------------------------------------------------------------------------------
* The load of an amplifying stage is the next stage as it samples: its
* network with the input switches on and the summing nodes reset to vcmi,
* its OTA in the idle phase, its two comparators tracking, and 20 fF of
* residue line on each side.
.subckt sample2 inp inn refp refn vcm vcmi vcmc t3 t5 ibias hi lo vbst vdda vddd vss
XSC     inp inn sp sn op on refp refn vcmi hi lo lo hi lo hi hi lo hi lo hi lo hi lo hi
+       gip gin gfp gfn vdda vss mdac2_sc
Rgip    vbst   gip    1meg
Rgin    vbst   gin    1meg
XOTA    sn sp op on lo hi hi lo vcm ibias vdda vss ota2
XCH     inp inn t5 t3 hi lo hi lo lo hi lo lo uh uhb dh dhb qh qhb vcmc vdda vddd vss comparator
XCL     inp inn t3 t5 hi lo hi lo lo hi lo lo ul ulb dl dlb ql qlb vcmc vdda vddd vss comparator
Cwp     inp    vss    20f                                                      $ wire estimate
Cwn     inn    vss    20f                                                      $ wire estimate
.ends sample2

.subckt sample3 inp inn refp refn vcm vcmi vcmc t3 t5 ibias hi lo vbst vdda vddd vss
XSC     inp inn sp sn op on refp refn vcmi hi lo lo hi lo hi hi lo hi lo hi lo hi lo hi
+       gip gin gfp gfn vdda vss mdac3_sc
Rgip    vbst   gip    1meg
Rgin    vbst   gin    1meg
XOTA    sn sp op on lo hi hi lo vcm ibias vdda vss ota2
XCH     inp inn t5 t3 hi lo hi lo lo hi lo lo uh uhb dh dhb qh qhb vcmc vdda vddd vss comparator
XCL     inp inn t3 t5 hi lo hi lo lo hi lo lo ul ulb dl dlb ql qlb vcmc vdda vddd vss comparator
Cwp     inp    vss    20f                                                      $ wire estimate
Cwn     inn    vss    20f                                                      $ wire estimate
.ends sample3

* Idle phase: the summing nodes are reset to vcmi, Cs and Cf track the input,
* and the outputs carry only their own CMFB and wiring.
.subckt idle sp sn trk vcmi vdda vss cs=25.8u
Xsrp    sp     vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xsrn    sn     vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xctp    sp     trk    cap_cmim w={cs} l={cs}
Xctn    sn     trk    cap_cmim w={cs} l={cs}
.ends idle

* ------------------------------------------------------------------------------
* loops in the amplify phase
* ------------------------------------------------------------------------------
* Amplify state of a stage: sampling and summing resets off, feedback
* switches on, and the DAC at D = 0 (half a of each side on refp, half b on
* refn). Port order after ibias: ps psb pse bgs pgs pa pab bga pga, then the
* DAC enables lup lupb ldn ldnb hup hupb hdn hdnb.
* The summing nodes float in this phase. A 1 TH inductor gives each the level
* that the sampling phase leaves (vcmi), and a second one shorts the OTA's
* outputs at DC, as the idle-phase shorts do. The operating point is then that
* of the stage in its reset state: inputs on vcmi, no differential gain, and
* the output common mode set by the CMFB. Every inductor is open above 1 Hz
* (6 Tohm at the 10 Hz start of the sweep), far below the loop's poles. The
* stage-1 summing nodes are reached by their names inside mdac1_core.

* a: stage 1, differential, opened at the OTA's output pins
Xa      va     va     wap    wan    oap    oan    refp   refn   vcm    vcmi   iba
+       lo hi lo hi hi hi lo lo lo  hi lo lo hi lo hi hi lo
+       gia    gina   gfa    gfna   vdda_a 0 mdac1_core
Rva     vcm    va     50
Rgfa    vbst   gfa    1meg
Rgfna   vbst   gfna   1meg
Lsap    xa.sump vcmi  1e12
Lsan    xa.sumn vcmi  1e12
Loa     oap    oan    1e12
Vsa1    oap    wap    dc 0 ac 0
Vsa2    oan    wan    dc 0 ac 0
Ija1    0      oap    dc 0 ac 0
Ija2    0      oan    dc 0 ac 0
Vma     vdda   vdda_a 0
Xla     wap    wan    refp   refn   vcm    vcmi   vcmc   t3 t5 ila hi lo vbst vdda vddd 0 sample2

* b: stage 1, common mode, opened between the OTA core and its outputs
Xbc     sbn    sbp    cbp    cbn    vctlb  vrefb  lo hi ibb vdda 0 ota1_core
Xbm     obp    obn    vctlb  vrefb  vcm    hi lo lo hi ibb vdda 0 ota1_cmfb
Xnb     vb     vb     sbp    sbn    obp    obn    refp   refn   vcmi
+       lo hi hi lo hi lo lo  hi lo lo hi lo hi hi lo
+       gib    ginb   gfb    gfnb   vdda 0 mdac1_sc
Rvb     vcm    vb     50
Rgfb    vbst   gfb    1meg
Rgfnb   vbst   gfnb   1meg
Lsbp    sbp    vcmi   1e12
Lsbn    sbn    vcmi   1e12
Lob     cbp    cbn    1e12
Vsb1    cbp    obp    dc 0 ac 0
Vsb2    cbn    obn    dc 0 ac 0
Ijb1    0      cbp    dc 0 ac 0
Ijb2    0      cbn    dc 0 ac 0
Xlb     obp    obn    refp   refn   vcm    vcmi   vcmc   t3 t5 ilb hi lo vbst vdda vddd 0 sample2

* c: stage 2, differential, opened at the OTA's output pins
Xc      scn    scp    ocp    ocn    hi lo lo hi vcm ibc vdda_c 0 ota2
Xnc     vc     vc     scp    scn    wcp    wcn    refp   refn   vcmi
+       lo hi hi lo hi lo lo  hi lo lo hi lo hi hi lo
+       gic    ginc   gfc    gfnc   vdda 0 mdac2_sc
Rvc     vcm    vc     50
Rgfc    vbst   gfc    1meg
Rgfnc   vbst   gfnc   1meg
Lscp    scp    vcmi   1e12
Lscn    scn    vcmi   1e12
Loc     ocp    ocn    1e12
Vsc1    ocp    wcp    dc 0 ac 0
Vsc2    ocn    wcn    dc 0 ac 0
Ijc1    0      ocp    dc 0 ac 0
Ijc2    0      ocn    dc 0 ac 0
Vmc     vdda   vdda_c 0
Xlc     wcp    wcn    refp   refn   vcm    vcmi   vcmc   t3 t5 ilc hi lo vbst vdda vddd 0 sample3

* d: stage 2, common mode
Xdc     sdn    sdp    cdp    cdn    vctld  vrefd  lo hi ibd vdda 0 ota2_core
Xdm     odp    odn    vctld  vrefd  vcm    hi lo lo hi ibd vdda 0 ota2_cmfb
Xnd     vd     vd     sdp    sdn    odp    odn    refp   refn   vcmi
+       lo hi hi lo hi lo lo  hi lo lo hi lo hi hi lo
+       gid    gind   gfd    gfnd   vdda 0 mdac2_sc
Rvd     vcm    vd     50
Rgfd    vbst   gfd    1meg
Rgfnd   vbst   gfnd   1meg
Lsdp    sdp    vcmi   1e12
Lsdn    sdn    vcmi   1e12
Lod     cdp    cdn    1e12
Vsd1    cdp    odp    dc 0 ac 0
Vsd2    cdn    odn    dc 0 ac 0
Ijd1    0      cdp    dc 0 ac 0
Ijd2    0      cdn    dc 0 ac 0
Xld     odp    odn    refp   refn   vcm    vcmi   vcmc   t3 t5 ild hi lo vbst vdda vddd 0 sample3

* e: stage 3, differential, opened at the OTA's output pins
Xe      sen    sep    oep    oen    hi lo lo hi vcm ibe vdda 0 ota2
Xne     ve     ve     sep    sen    wep    wen    refp   refn   vcmi
+       lo hi hi lo hi lo lo  hi lo lo hi lo hi hi lo
+       gie    gine   gfe    gfne   vdda 0 mdac3_sc
Rve     vcm    ve     50
Rgfe    vbst   gfe    1meg
Rgfne   vbst   gfne   1meg
Lsep    sep    vcmi   1e12
Lsen    sen    vcmi   1e12
Loe     oep    oen    1e12
Vse1    oep    wep    dc 0 ac 0
Vse2    oen    wen    dc 0 ac 0
Ije1    0      oep    dc 0 ac 0
Ije2    0      oen    dc 0 ac 0
Xle     wep    wen    refp   refn   vcm    vcmi   vcmc   t3 t5 ile hi lo vbst vdda vddd 0 sample3

* ------------------------------------------------------------------------------
* loops in the idle phase, common mode
* ------------------------------------------------------------------------------
* f: ota1
Xnf     sfp    sfn    trk    vcmi   vdda 0 idle
Vsf1    cfp    ofp    dc 0 ac 0
Vsf2    cfn    ofn    dc 0 ac 0
Ijf1    0      cfp    dc 0 ac 0
Ijf2    0      cfn    dc 0 ac 0
Xfc     sfp    sfn    cfp    cfn    vctlf  vreff  qi qib ibf vdda 0 ota1_core
Xfm     ofp    ofn    vctlf  vreff  vcm    qa qab qi qib ibf vdda 0 ota1_cmfb
Cwfp    ofp    0      10f                                                      $ wire estimate
Cwfn    ofn    0      10f                                                      $ wire estimate

* g: ota2
Xng     sgp    sgn    trk    vcmi   vdda 0 idle cs=18.2u
Vsg1    cgp    ogp    dc 0 ac 0
Vsg2    cgn    ogn    dc 0 ac 0
Ijg1    0      cgp    dc 0 ac 0
Ijg2    0      cgn    dc 0 ac 0
Xgc     sgp    sgn    cgp    cgn    vctlg  vrefg  qi qib ibg vdda 0 ota2_core
Xgm     ogp    ogn    vctlg  vrefg  vcm    qa qab qi qib ibg vdda 0 ota2_cmfb
Cwgp    ogp    0      10f                                                      $ wire estimate
Cwgn    ogn    0      10f                                                      $ wire estimate

* ------------------------------------------------------------------------------
* feedback switch on-resistance
* ------------------------------------------------------------------------------
* A copy of the feedback bootstrap, on, with its gate held as in the loops
* and its input at the output common mode; 20 uA through it gives its Ron.
Vron    ron_in 0      0.6
Iron    ron_out 0     20u
Rgron   vbst   ron_g  1meg
Xron    ron_in ron_out ron_g hi lo lo vdda 0 bootstrap

.control
set noaskquit

* ------------------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------------------
* Newton iteration, then gmin and source stepping, on a netlist whose every
* node has 10 Gohm to ground (rshunt). The boost-capacitor plates of the
* bootstraps and the CMFB control nodes have almost no DC path, and without
* the shunt gmin stepping failed at ss -20 C and tt 85 C and source stepping
* at three other points. The shunt moves a keeper-held vctl by under 0.1 mV
* of output common mode. The step of 0 deselects the pseudo-transient
* fallback, so an operating point that cannot be found stops the run and
* fails every row. Each AC run keeps its operating point as a plot (op1,
* op2), so no separate op run is needed.
* Each AC run searches the operating point again, and the search is almost
* the whole run: about 2100 iterations at tt 85 C and 4600 at ss 85 C,
* against 3.5 s for a sweep. Source stepping alone needs about 500 at tt and
* reaches the same point within 2 uV, but it fails at ss 85 C (near 18% of
* the supply) and at both ff points, so the order above stays.
optran 1 1 1 0 2u 0
option rshunt=1e10
option keepopinfo
let op_ok = 0

* run 1: voltage injection
alter Vsa1 acmag=0.5
alter Vsa2 acmag=-0.5
alter Vsc1 acmag=0.5
alter Vsc2 acmag=-0.5
alter Vse1 acmag=0.5
alter Vse2 acmag=-0.5
alter Vsb1 acmag=0.5
alter Vsb2 acmag=0.5
alter Vsd1 acmag=0.5
alter Vsd2 acmag=0.5
alter Vsf1 acmag=0.5
alter Vsf2 acmag=0.5
alter Vsg1 acmag=0.5
alter Vsg2 acmag=0.5
ac dec 50 10 10g

* A summing node off vcmi by 5 mV or more marks a wrong operating point: the
* gains, margins and bandwidths below then report -1 and the output levels
* 999 mV.
setplot op1
let sumv = vector(10)
let sumv[0] = v(xa.sump) - v(vcmi)
let sumv[1] = v(xa.sumn) - v(vcmi)
let sumv[2] = v(sbp) - v(vcmi)
let sumv[3] = v(sbn) - v(vcmi)
let sumv[4] = v(scp) - v(vcmi)
let sumv[5] = v(scn) - v(vcmi)
let sumv[6] = v(sdp) - v(vcmi)
let sumv[7] = v(sdn) - v(vcmi)
let sumv[8] = v(sep) - v(vcmi)
let sumv[9] = v(sen) - v(vcmi)
let sum_mv = 1e3*vecmax(abs(sumv))
echo "sum_mv = $&sum_mv"
let const.op_ok = sum_mv lt 5
let ota1_ua = 1e6*i(vma)
let ota2_ua = 1e6*i(vmc)
let ocm1_mv = 1e3*(0.5*(v(oap)+v(oan)) - v(vcm))
let ocm2_mv = 1e3*(0.5*(v(ocp)+v(ocn)) - v(vcm))
if const.op_ok eq 0
  let ocm1_mv = 999
  let ocm2_mv = 999
end
let fb_switch_ohm = (v(ron_in) - v(ron_out))/20u
let fb_gate_v = v(gfa)
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "ocm1_mv = $&ocm1_mv"
echo "ocm2_mv = $&ocm2_mv"
echo "fb_switch_ohm = $&fb_switch_ohm"
echo "fb_gate_v = $&fb_gate_v"

* run 2: current injection
foreach src vsa1 vsa2 vsc1 vsc2 vse1 vse2 vsb1 vsb2 vsd1 vsd2 vsf1 vsf2 vsg1 vsg2
  alter $src acmag=0
end
alter Ija1 acmag=0.5
alter Ija2 acmag=-0.5
alter Ijc1 acmag=0.5
alter Ijc2 acmag=-0.5
alter Ije1 acmag=0.5
alter Ije2 acmag=-0.5
alter Ijb1 acmag=0.5
alter Ijb2 acmag=0.5
alter Ijd1 acmag=0.5
alter Ijd2 acmag=0.5
alter Ijf1 acmag=0.5
alter Ijf2 acmag=0.5
alter Ijg1 acmag=0.5
alter Ijg2 acmag=0.5
ac dec 50 10 10g

* return ratios, T = -1/(1 - 1/(2(A1 B2 - B1 A2) + B1 + A2))
let t_a = -1/(1 - 1/(2*((ac1.i(vsa1)-ac1.i(vsa2))*(ac2.v(oap)-ac2.v(oan)) - (ac1.v(oap)-ac1.v(oan))*(ac2.i(vsa1)-ac2.i(vsa2))) + (ac1.v(oap)-ac1.v(oan)) + (ac2.i(vsa1)-ac2.i(vsa2))))
let t_c = -1/(1 - 1/(2*((ac1.i(vsc1)-ac1.i(vsc2))*(ac2.v(ocp)-ac2.v(ocn)) - (ac1.v(ocp)-ac1.v(ocn))*(ac2.i(vsc1)-ac2.i(vsc2))) + (ac1.v(ocp)-ac1.v(ocn)) + (ac2.i(vsc1)-ac2.i(vsc2))))
let t_e = -1/(1 - 1/(2*((ac1.i(vse1)-ac1.i(vse2))*(ac2.v(oep)-ac2.v(oen)) - (ac1.v(oep)-ac1.v(oen))*(ac2.i(vse1)-ac2.i(vse2))) + (ac1.v(oep)-ac1.v(oen)) + (ac2.i(vse1)-ac2.i(vse2))))
let t_b = -1/(1 - 1/(2*((ac1.i(vsb1)+ac1.i(vsb2))*(ac2.v(cbp)+ac2.v(cbn)) - (ac1.v(cbp)+ac1.v(cbn))*(ac2.i(vsb1)+ac2.i(vsb2))) + (ac1.v(cbp)+ac1.v(cbn)) + (ac2.i(vsb1)+ac2.i(vsb2))))
let t_d = -1/(1 - 1/(2*((ac1.i(vsd1)+ac1.i(vsd2))*(ac2.v(cdp)+ac2.v(cdn)) - (ac1.v(cdp)+ac1.v(cdn))*(ac2.i(vsd1)+ac2.i(vsd2))) + (ac1.v(cdp)+ac1.v(cdn)) + (ac2.i(vsd1)+ac2.i(vsd2))))
let t_f = -1/(1 - 1/(2*((ac1.i(vsf1)+ac1.i(vsf2))*(ac2.v(cfp)+ac2.v(cfn)) - (ac1.v(cfp)+ac1.v(cfn))*(ac2.i(vsf1)+ac2.i(vsf2))) + (ac1.v(cfp)+ac1.v(cfn)) + (ac2.i(vsf1)+ac2.i(vsf2))))
let t_g = -1/(1 - 1/(2*((ac1.i(vsg1)+ac1.i(vsg2))*(ac2.v(cgp)+ac2.v(cgn)) - (ac1.v(cgp)+ac1.v(cgn))*(ac2.i(vsg1)+ac2.i(vsg2))) + (ac1.v(cgp)+ac1.v(cgn)) + (ac2.i(vsg1)+ac2.i(vsg2))))

* open-loop DC gain from the summing nodes to the outputs at 10 Hz
let g_a = (ac1.v(oap)-ac1.v(oan))/(ac1.v(xa.sumn)-ac1.v(xa.sump))
let g_c = (ac1.v(ocp)-ac1.v(ocn))/(ac1.v(scn)-ac1.v(scp))
let gain_db = db(g_a[0])
let gain2_db = db(g_c[0])
if const.op_ok eq 0
  let gain_db = -1
  let gain2_db = -1
end
echo "gain_db = $&gain_db"
echo "gain2_db = $&gain2_db"

* phase margin at every unity crossing, the worst one kept; gain margin where
* the phase is past -180 degrees above the loop bandwidth
* A loop that never crosses unity has lost its measurement and reports -1.
let fr = real(frequency)
let n = length(fr)
let f0 = fr[0,n-2]
let f1 = fr[1,n-1]
foreach l a c e b d f g
  let tm = mag(t_$l)
  let tp = 57.29577951*cph(t_$l)
  let m0 = tm[0,n-2]
  let m1 = tm[1,n-1]
  let p0 = tp[0,n-2]
  let p1 = tp[1,n-1]
  let cr = (m0 ge 1) ne (m1 ge 1)
  let x = (1 - m0)/(m1 - m0 + 1e-30)
  let pmx = 180 + p0 + x*(p1 - p0)
  let pmx = pmx - 360*floor((pmx + 180)/360)
  let pmw = vecmin(cr*pmx + (1 - cr)*999)
  let bw = 1e-6*vecmin(cr*(f0 + x*(f1 - f0)) + (1 - cr)*1e30)
  let pmj = 180 + tp
  let pmj = pmj - 360*floor((pmj + 180)/360)
  let tmax = vecmax(((fr gt 1e6*bw) and (pmj le 0))*tm) + 1e-5
  let gmw = -20*log10(tmax)
  if (pmw gt 900) or (const.op_ok eq 0)
    let pmw = -1
    let bw = -1
    let gmw = -1
  end
  let pm_$l = pmw
  let bw_$l = bw
  let gm_$l = gmw
end

let cmv = vector(4)
let cmv[0] = pm_b
let cmv[1] = pm_d
let cmv[2] = pm_f
let cmv[3] = pm_g
let cm_pm_deg = vecmin(cmv)
echo "cm_pm_deg = $&cm_pm_deg"
let gmv = vector(3)
let gmv[0] = gm_a
let gmv[1] = gm_c
let gmv[2] = gm_e
let gm_db = vecmin(gmv)
echo "gm_db = $&gm_db"
echo "gm1_db = $&gm_a"
echo "gm2_db = $&gm_c"
echo "gm3_db = $&gm_e"
echo "pm_deg = $&pm_a"
echo "loop_bw_mhz = $&bw_a"
echo "pm2_deg = $&pm_c"
echo "loop2_bw_mhz = $&bw_e"
echo "pm3_deg = $&pm_e"
echo "cm1_pm_deg = $&pm_b"
echo "cm2_pm_deg = $&pm_d"
echo "cm1_idle_pm_deg = $&pm_f"
echo "cm2_idle_pm_deg = $&pm_g"
echo "cm1_bw_mhz = $&bw_b"
echo "cm2_bw_mhz = $&bw_d"
.endc
.end

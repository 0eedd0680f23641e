ota_loop: loop gain, phase margin and DC gain of ota1 and ota2
* ==============================================================================
* ota_loop.sp - OTA loop gain and phase margin at their stages
* ==============================================================================
* Every loop is opened by Tian's double injection: a 0 V source in series with
* the loop and a current source into its return side, driven in turn in two AC
* runs. The return ratio follows exactly from the two runs, both sides keep
* their loading, and the DC operating point is the closed loop's.

* ------------------------------------------------------------------------------
* supplies, references and static phases (amplify state)
* ------------------------------------------------------------------------------
Vdda    vdda   0      {vdd}
Vddd    vddd   0      {vddd}
Vcm     vcmx   0      0.6
Rcm     vcmx   vcm    25
Ccm     vcm    0      20p
Vrefn   refnx  0      0.35
Rrefn   refnx  refn   25
Crefn   refn   0      20p
Vtrk    trkx   0      0.6
Rtrk    trkx   trk    25
Ctrk    trk    0      20p

Rpa     vddd   pa     100
Rpab    0      pab    100
Rpi     0      pi     100
Rpib    vddd   pib    100
Rqa     0      qa     100
Rqab    vddd   qab    100
Rqi     vddd   qi     100
Rqib    0      qib    100

* ------------------------------------------------------------------------------
* bias, one cell per ota1 copy
* ------------------------------------------------------------------------------
Xbias1  iba    ibc    ibd    ibe    ibg    nc16   nc17   nc18   vcmi   vcmc   vdda 0 bias
Xbias2  ibb    nc22   nc23   nc24   nc25   nc26   nc27   nc28   nc2i   nc2c   vdda 0 bias
Xbias3  ibf    nc32   nc33   nc34   nc35   nc36   nc37   nc38   nc3i   nc3c   vdda 0 bias

* unused outputs see an OTA-like diode
.subckt ibload ib vss w=3u
Xd      ib     ib     vss    vss sg13_lv_nmos w={w} l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends ibload
Xl16 nc16 0 ibload
Xl17 nc17 0 ibload
Xl18 nc18 0 ibload
Xl22 nc22 0 ibload
Xl23 nc23 0 ibload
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

* ------------------------------------------------------------------------------
* stand-in switched-capacitor networks (to be replaced by mdac1_sc and stage 2)
* ------------------------------------------------------------------------------
* Amplify phase, per side: Cf from the output through the on feedback switch to
* the opposite summing node, Cs from the summing node through the on DAC switch
* to refn, the next stage's sampling capacitor through its on sampling switch
* to its own summing node (held at vcmi by its reset switch), and the next
* stage's comparator input capacitor to vcmc. The switches are NMOS with the
* gate at vdda, sized for about 200 Ohm at tt (L = 0.3 um for its lower
* threshold); at ss -20 C they reach 580 Ohm, where the bootstrapped switches
* of the real network stay near 200 Ohm, so this stand-in is pessimistic there.
* The summing nodes float in this phase; a 1 GH inductor to vcmi gives them
* their reset level in DC and is open above a few Hz.
.subckt amp outp outn sp sn refn vcmi vcmc vdda vss cs=18.2u ld=18.2u sw=20u ng=4 swd=6u cw=20f
Xsfp    outn   vdda   bfp    vss  sg13_lv_nmos w={sw} l=0.3u ng={ng} ad={0.19u*sw} as={0.29u*sw} pd={2*sw+ng*0.38u} ps={2*sw+ng*0.58u}
Xcfp    sp     bfp    cap_cmim w={cs} l={cs}
Xsfn    outp   vdda   bfn    vss  sg13_lv_nmos w={sw} l=0.3u ng={ng} ad={0.19u*sw} as={0.29u*sw} pd={2*sw+ng*0.38u} ps={2*sw+ng*0.58u}
Xcfn    sn     bfn    cap_cmim w={cs} l={cs}
Xsdp    bsp    vdda   refn   vss  sg13_lv_nmos w={swd} l=0.13u ng=1 ad={0.19u*swd} as={0.29u*swd} pd={2*swd+1*0.38u} ps={2*swd+1*0.58u}
Xcsp    sp     bsp    cap_cmim w={cs} l={cs}
Xsdn    bsn    vdda   refn   vss  sg13_lv_nmos w={swd} l=0.13u ng=1 ad={0.19u*swd} as={0.29u*swd} pd={2*swd+1*0.38u} ps={2*swd+1*0.58u}
Xcsn    sn     bsn    cap_cmim w={cs} l={cs}
Cwsp    sp     vss    {cw}                                                     $ wire estimate
Cwsn    sn     vss    {cw}                                                     $ wire estimate
Lsp     sp     vcmi   1e9
Lsn     sn     vcmi   1e9
Xslp    outp   vdda   blp    vss  sg13_lv_nmos w={sw} l=0.3u ng={ng} ad={0.19u*sw} as={0.29u*sw} pd={2*sw+ng*0.38u} ps={2*sw+ng*0.58u}
Xclp    nlp    blp    cap_cmim w={ld} l={ld}
Xsrp    nlp    vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xsln    outn   vdda   bln    vss  sg13_lv_nmos w={sw} l=0.3u ng={ng} ad={0.19u*sw} as={0.29u*sw} pd={2*sw+ng*0.38u} ps={2*sw+ng*0.58u}
Xcln    nln    bln    cap_cmim w={ld} l={ld}
Xsrn    nln    vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xckp    vcmc   outp   cap_cmim w=3.6u l=3.6u
Xckn    vcmc   outn   cap_cmim w=3.6u l=3.6u
Cwop    outp   vss    10f                                                      $ wire estimate
Cwon    outn   vss    10f                                                      $ wire estimate
.ends amp

* Idle phase: the summing nodes are reset to vcmi, Cs and Cf track the input,
* and the outputs carry only their own CMFB and wiring.
.subckt idle sp sn trk vcmi vdda vss cs=25.8u
Xsrp    sp     vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xsrn    sn     vdda   vcmi   vss  sg13_lv_nmos w=4u l=0.13u ng=1 ad={0.19u*4u} as={0.29u*4u} pd={2*4u+1*0.38u} ps={2*4u+1*0.58u}
Xctp    sp     trk    cap_cmim w={cs} l={cs}
Xctn    sn     trk    cap_cmim w={cs} l={cs}
.ends idle

* ------------------------------------------------------------------------------
* loops
* ------------------------------------------------------------------------------
* a: ota1 at stage 1, differential, probes at the gates (wire estimate 20 fF)
Xna     oap    oan    sap    san    refn   vcmi   vcmc   vdda 0 amp
Vsa1    sap    gap    dc 0 ac 0
Vsa2    san    gan    dc 0 ac 0
Ija1    0      sap    dc 0 ac 0
Ija2    0      san    dc 0 ac 0
Vma     vdda   vdda_a 0
Xa      gap    gan    oap    oan    pa pab pi pib vcm iba vdda_a 0 ota1

* b: ota1 at stage 1, common mode, probes at the outputs
Xnb     obp    obn    sbp    sbn    refn   vcmi   vcmc   vdda 0 amp
Vsb1    cbp    obp    dc 0 ac 0
Vsb2    cbn    obn    dc 0 ac 0
Ijb1    0      cbp    dc 0 ac 0
Ijb2    0      cbn    dc 0 ac 0
Xbc     sbp    sbn    cbp    cbn    vctlb  vrefb  pi pib ibb vdda 0 ota1_core
Xbm     obp    obn    vctlb  vrefb  vcm    pa pab pi pib ibb vdda 0 ota1_cmfb

* c: ota2 at stage 2, differential (Cs = Cf = 0.25 pF, load 0.25 pF + 0.02 pF)
Xnc     ocp    ocn    scp    scn    refn   vcmi   vcmc   vdda 0 amp cs=12.87u ld=12.87u sw=10u ng=2 swd=4u cw=10f
Vsc1    scp    gcp    dc 0 ac 0
Vsc2    scn    gcn    dc 0 ac 0
Ijc1    0      scp    dc 0 ac 0
Ijc2    0      scn    dc 0 ac 0
Vmc     vdda   vdda_c 0
Xc      gcp    gcn    ocp    ocn    pa pab pi pib vcm ibc vdda_c 0 ota2

* d: ota2 at stage 2, common mode
Xnd     odp    odn    sdp    sdn    refn   vcmi   vcmc   vdda 0 amp cs=12.87u ld=12.87u sw=10u ng=2 swd=4u cw=10f
Vsd1    cdp    odp    dc 0 ac 0
Vsd2    cdn    odn    dc 0 ac 0
Ijd1    0      cdp    dc 0 ac 0
Ijd2    0      cdn    dc 0 ac 0
Xdc     sdp    sdn    cdp    cdn    vctld  vrefd  pi pib ibd vdda 0 ota2_core
Xdm     odp    odn    vctld  vrefd  vcm    pa pab pi pib ibd vdda 0 ota2_cmfb

* e: ota2 at stage 3, differential (Cs = Cf = 0.125 pF, load 0.25 pF + 0.02 pF)
Xne     oep    oen    sep    sen    refn   vcmi   vcmc   vdda 0 amp cs=9.08u ld=12.87u sw=5u ng=1 swd=2u cw=10f
Vse1    sep    gep    dc 0 ac 0
Vse2    sen    gen    dc 0 ac 0
Ije1    0      sep    dc 0 ac 0
Ije2    0      sen    dc 0 ac 0
Xe      gep    gen    oep    oen    pa pab pi pib vcm ibe vdda 0 ota2

* f: ota1 in the idle phase, common mode
Xnf     sfp    sfn    trk    vcmi   vdda 0 idle
Vsf1    cfp    ofp    dc 0 ac 0
Vsf2    cfn    ofn    dc 0 ac 0
Ijf1    0      cfp    dc 0 ac 0
Ijf2    0      cfn    dc 0 ac 0
Xfc     sfp    sfn    cfp    cfn    vctlf  vreff  qi qib ibf vdda 0 ota1_core
Xfm     ofp    ofn    vctlf  vreff  vcm    qa qab qi qib ibf vdda 0 ota1_cmfb
Cwfp    ofp    0      10f                                                      $ wire estimate
Cwfn    ofn    0      10f                                                      $ wire estimate

* g: ota2 in the idle phase, common mode
Xng     sgp    sgn    trk    vcmi   vdda 0 idle cs=18.2u
Vsg1    cgp    ogp    dc 0 ac 0
Vsg2    cgn    ogn    dc 0 ac 0
Ijg1    0      cgp    dc 0 ac 0
Ijg2    0      cgn    dc 0 ac 0
Xgc     sgp    sgn    cgp    cgn    vctlg  vrefg  qi qib ibg vdda 0 ota2_core
Xgm     ogp    ogn    vctlg  vrefg  vcm    qa qab qi qib ibg vdda 0 ota2_cmfb
Cwgp    ogp    0      10f                                                      $ wire estimate
Cwgn    ogn    0      10f                                                      $ wire estimate

.control
set noaskquit
* Newton first: this deck's operating point converges directly, while the
* project-wide pseudo-transient would leave the inductors short of DC. If the
* summing nodes still miss vcmi, the operating point is wrong and the gains
* and margins below report -1.
optran 1 1 1 1n 2u 1u
let op_ok = 0
op
let sumv = vector(5)
let sumv[0] = v(sap) - v(vcmi)
let sumv[1] = v(sbp) - v(vcmi)
let sumv[2] = v(scp) - v(vcmi)
let sumv[3] = v(sdp) - v(vcmi)
let sumv[4] = v(sep) - v(vcmi)
let sum_mv = 1e3*vecmax(abs(sumv))
echo "sum_mv = $&sum_mv"
let const.op_ok = sum_mv lt 5
let ota1_ua = 1e6*i(vma)
let ota2_ua = 1e6*i(vmc)
let ocm1_mv = 1e3*(0.5*(v(oap)+v(oan)) - v(vcm))
let ocm2_mv = 1e3*(0.5*(v(ocp)+v(ocn)) - v(vcm))
echo "ota1_ua = $&ota1_ua"
echo "ota2_ua = $&ota2_ua"
echo "ocm1_mv = $&ocm1_mv"
echo "ocm2_mv = $&ocm2_mv"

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
let t_a = -1/(1 - 1/(2*((ac1.i(vsa1)-ac1.i(vsa2))*(ac2.v(sap)-ac2.v(san)) - (ac1.v(sap)-ac1.v(san))*(ac2.i(vsa1)-ac2.i(vsa2))) + (ac1.v(sap)-ac1.v(san)) + (ac2.i(vsa1)-ac2.i(vsa2))))
let t_c = -1/(1 - 1/(2*((ac1.i(vsc1)-ac1.i(vsc2))*(ac2.v(scp)-ac2.v(scn)) - (ac1.v(scp)-ac1.v(scn))*(ac2.i(vsc1)-ac2.i(vsc2))) + (ac1.v(scp)-ac1.v(scn)) + (ac2.i(vsc1)-ac2.i(vsc2))))
let t_e = -1/(1 - 1/(2*((ac1.i(vse1)-ac1.i(vse2))*(ac2.v(sep)-ac2.v(sen)) - (ac1.v(sep)-ac1.v(sen))*(ac2.i(vse1)-ac2.i(vse2))) + (ac1.v(sep)-ac1.v(sen)) + (ac2.i(vse1)-ac2.i(vse2))))
let t_b = -1/(1 - 1/(2*((ac1.i(vsb1)+ac1.i(vsb2))*(ac2.v(cbp)+ac2.v(cbn)) - (ac1.v(cbp)+ac1.v(cbn))*(ac2.i(vsb1)+ac2.i(vsb2))) + (ac1.v(cbp)+ac1.v(cbn)) + (ac2.i(vsb1)+ac2.i(vsb2))))
let t_d = -1/(1 - 1/(2*((ac1.i(vsd1)+ac1.i(vsd2))*(ac2.v(cdp)+ac2.v(cdn)) - (ac1.v(cdp)+ac1.v(cdn))*(ac2.i(vsd1)+ac2.i(vsd2))) + (ac1.v(cdp)+ac1.v(cdn)) + (ac2.i(vsd1)+ac2.i(vsd2))))
let t_f = -1/(1 - 1/(2*((ac1.i(vsf1)+ac1.i(vsf2))*(ac2.v(cfp)+ac2.v(cfn)) - (ac1.v(cfp)+ac1.v(cfn))*(ac2.i(vsf1)+ac2.i(vsf2))) + (ac1.v(cfp)+ac1.v(cfn)) + (ac2.i(vsf1)+ac2.i(vsf2))))
let t_g = -1/(1 - 1/(2*((ac1.i(vsg1)+ac1.i(vsg2))*(ac2.v(cgp)+ac2.v(cgn)) - (ac1.v(cgp)+ac1.v(cgn))*(ac2.i(vsg1)+ac2.i(vsg2))) + (ac1.v(cgp)+ac1.v(cgn)) + (ac2.i(vsg1)+ac2.i(vsg2))))

* open-loop DC gain from the gate to the output at 10 Hz
let g_a = (ac1.v(oap)-ac1.v(oan))/(ac1.v(gap)-ac1.v(gan))
let g_c = (ac1.v(ocp)-ac1.v(ocn))/(ac1.v(gcp)-ac1.v(gcn))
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
  if (pmw gt 900) or (const.op_ok eq 0)
    let pmw = -1
  end
  let bw = 1e-6*vecmin(cr*(f0 + x*(f1 - f0)) + (1 - cr)*1e30)
  let pmj = 180 + tp
  let pmj = pmj - 360*floor((pmj + 180)/360)
  let tmax = vecmax(((fr gt 1e6*bw) and (pmj le 0))*tm) + 1e-5
  let pm_$l = pmw
  let bw_$l = bw
  let gm_$l = -20*log10(tmax)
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

* ==============================================================================
* ota1.sp - stage-1 two-stage folded-cascode OTA
* ==============================================================================

* ------------------------------------------------------------------------------
* core: bias, folded cascode, second stage, idle shorts
* ------------------------------------------------------------------------------
.subckt ota1_core_devices inp inn outp outn vctl vref pi pib ibias x1 x2 vdda vss

* reference diode, drain held at the folding-node level
Xmbn     nr    ibias vss   vss  sg13_lv_nmos w=9u l=3u ng=1    ad=3.06p as=3.06p pd=18.68u ps=18.68u             $ unit sink, 10 uA, density of mb1/mb2
Xmrc     ibias vbn2  nr    vss  sg13_lv_nmos w=4.5u l=1u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ unit cascode, density of mcn1/mcn2

* cascode gate generators
Xmbp0    vbp0  ibias vss   vss  sg13_lv_nmos w=9u l=3u ng=1    ad=3.06p as=3.06p pd=18.68u ps=18.68u             $ no cascode, so this chain cannot rest at zero
Xmpd0    vbp0  vbp0  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ unit source
Xmpn2    vbn2  vbp0  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ unit source
Xmnb2    vbn2  vbn2  vss   vss  sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u          $ short like m2n1, so f1/f2 follow x1/x2 over corners
Xmnp2    vbp2  ibias vss   vss  sg13_lv_nmos w=9u l=3u ng=1    ad=3.06p as=3.06p pd=18.68u ps=18.68u             $ unit sink
Xmpb2    vbp2  vbp2  vdda  vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              $ puts t1/t2 0.2 to 0.3 V below vdda

* PMOS reference, drain held at the t1/t2 level
Xmbp     nbp   ibias vss   vss  sg13_lv_nmos w=9u l=3u ng=1    ad=3.06p as=3.06p pd=18.68u ps=18.68u             $ unit sink
Xmbpc    vbp1  vbn2  nbp   vss  sg13_lv_nmos w=4.5u l=1u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ unit cascode
Xmpd     tpd   vbp1  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ unit source, density of tail, tops and loads
Xmpdc    vbp1  vbp2  tpd   vdda sg13_lv_pmos w=4u l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ unit cascode, density of mcp1/mcp2

* vref, replica of the CMFB control device at its nominal current
Xmpr     tpr   vbp1  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ unit source
Xmprc    vref  vbp2  tpr   vdda sg13_lv_pmos w=4u l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ unit cascode
Xmnrc    vref  vbn2  nrr   vss  sg13_lv_nmos w=4.5u l=1u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ unit cascode, as mcc
Xmnr     nrr   vref  vss   vss  sg13_lv_nmos w=3u l=1u ng=1    ad=1.02p as=1.02p pd=6.68u ps=6.68u               $ one fifth of mc

* input pair and tail
Xmtail   tail  vbp1  vdda  vdda sg13_lv_pmos w=128u l=1u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u           $ 16 units, 160 uA, long for accurate mirroring
Xmi1     f1    inp   tail  tail sg13_lv_pmos w=125u l=0.25u ng=20 ad=23.75p as=25.63p pd=132.6u ps=145.7u       $ 80 uA, bulk on the source for headroom; 0.25 um for output resistance at f1
Xmi2     f2    inn   tail  tail sg13_lv_pmos w=125u l=0.25u ng=20 ad=23.75p as=25.63p pd=132.6u ps=145.7u       $ as mi1

* folded cascode
Xmb1     f1    ibias vss   vss  sg13_lv_nmos w=126u l=3u ng=14 ad=23.94p as=26.64p pd=131.3u ps=149.9u           $ 14 units, 140 uA; L = 3 um for output resistance at 0.3 V
Xmcn1    x1    vbn2  f1    vss  sg13_lv_nmos w=27u l=0.5u ng=6 ad=5.13p as=6.48p pd=29.28u ps=38.88u             $ 60 uA; at 1 um the Cc loop through f1 peaks near 0.7 GHz
Xmcp1    x1    vbp2  t1    vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u             $ 60 uA, unit density
Xmt1     t1    vbp1  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ fixed part of the top current, 10 uA
Xmm1     t1    vcp   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u                 $ CMFB part, 1:1 with mcd, 50 uA nominal
Xmb2     f2    ibias vss   vss  sg13_lv_nmos w=126u l=3u ng=14 ad=23.94p as=26.64p pd=131.3u ps=149.9u           $ as mb1
Xmcn2    x2    vbn2  f2    vss  sg13_lv_nmos w=27u l=0.5u ng=6 ad=5.13p as=6.48p pd=29.28u ps=38.88u             $ as mcn1
Xmcp2    x2    vbp2  t2    vdda sg13_lv_pmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=26.28u ps=34.88u             $ as mcp1
Xmt2     t2    vbp1  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ as mt1
Xmm2     t2    vcp   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u                 $ as mm1

* CMFB control
Xmc      nc    vctl  vss   vss  sg13_lv_nmos w=15u l=1u ng=5   ad=3.3p as=3.3p pd=20.2u ps=20.2u                 $ 50 uA at vref
Xmcc     vcp   vbn2  nc    vss  sg13_lv_nmos w=22.5u l=1u ng=5 ad=4.95p as=4.95p pd=29.2u ps=29.2u               $ cascode at unit density
Xmcd     tcd   vcp   vdda  vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u                 $ diode of mm1/mm2
Xmcdc    vcp   vbp2  tcd   vdda sg13_lv_pmos w=20u l=0.5u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u                 $ holds mcd at the drain level of mm1/mm2

* second stage and compensation
Xm2n1    outp  x1    vss   vss  sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u              $ gm 2 mS; minimum L lifts x1 for mcn1 at ff 85 C
Xm2p1    outp  vbp1  vdda  vdda sg13_lv_pmos w=144u l=1u ng=18 ad=27.36p as=29.76p pd=150.8u ps=167.4u           $ 18 units, 180 uA
Xcc1     f1    outp  cap_cmim w=23.04u l=23.04u                                                                  $ Cc 0.8 pF
Xm2n2    outn  x2    vss   vss  sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u              $ as m2n1
Xm2p2    outn  vbp1  vdda  vdda sg13_lv_pmos w=144u l=1u ng=18 ad=27.36p as=29.76p pd=150.8u ps=167.4u           $ as m2p1
Xcc2     f2    outn  cap_cmim w=23.04u l=23.04u

* idle-phase shorts
Xmxs     x1    pi    x2    vss  sg13_lv_nmos w=4u l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ keeps outp - outn below 50 mV at 10 mV of input offset
Xmosn    outp  pi    outn  vss  sg13_lv_nmos w=4u l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ transmission gate at 0.6 V
Xmosp    outp  pib   outn  vdda sg13_lv_pmos w=8u l=0.5u ng=1  ad=2.72p as=2.72p pd=16.68u ps=16.68u

.ends ota1_core_devices

* schematic view with wire estimates; the drawn stage 1 uses ota1_core_devices
.subckt ota1_core inp inn outp outn vctl vref pi pib ibias vdda vss
Xdev     inp   inn   outp  outn vctl vref pi pib ibias x1 x2 vdda vss ota1_core_devices
Cwo1     outp  vss   10f                                                                                         $ wire estimate
Cwo2     outn  vss   10f                                                                                         $ wire estimate
Cwx1     x1    vss   5f                                                                                          $ wire estimate
Cwx2     x2    vss   5f                                                                                          $ wire estimate
.ends ota1_core

* ------------------------------------------------------------------------------
* CMFB: switched-capacitor sense and refresh, continuous-time keeper
* ------------------------------------------------------------------------------
.subckt ota1_cmfb outp outn vctl vref vcm pa pab pi pib ibias vdda vss

* sense and refresh capacitors
Xcs1     vctl  outp  cap_cmim w=8.11u l=8.11u                                                                    $ sense, 100 fF
Xcr1     ra1   rb1   cap_cmim w=8.11u l=8.11u                                                                    $ refresh, 100 fF
Xcg1     vctl  vss   cap_cmim w=9.95u l=9.95u                                                                    $ sets the common-mode loop bandwidth near 30 MHz
Xcs2     vctl  outn  cap_cmim w=8.11u l=8.11u
Xcr2     ra2   rb2   cap_cmim w=8.11u l=8.11u
Xcg2     vctl  vss   cap_cmim w=9.95u l=9.95u

* refresh switches: NMOS on the vctl side, long-channel transmission gates at the outputs
* The vctl-side switches are kept small because their channel charge lands on cs1/cs2 and
* shifts the output common mode of the next amplify phase.
Xsa1     ra1   pi    vctl  vss  sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u            $ 0.3 ns with cr1 at ss
Xsr1     ra1   pa    vref  vss  sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xso1n    rb1   pi    outp  vss  sg13_lv_nmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u               $ 5 um: at ss -20 C mid-rail is near threshold, so Ron falls only with width
Xso1p    rb1   pib   outp  vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xsv1n    rb1   pa    vcm   vss  sg13_lv_nmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xsv1p    rb1   pab   vcm   vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xsa2     ra2   pi    vctl  vss  sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xsr2     ra2   pa    vref  vss  sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xso2n    rb2   pi    outn  vss  sg13_lv_nmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xso2p    rb2   pib   outn  vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
Xsv2n    rb2   pa    vcm   vss  sg13_lv_nmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xsv2p    rb2   pab   vcm   vdda sg13_lv_pmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* keeper
* Two weak pairs compare outp and outn with vcm and feed vctl at most 0.1 uA. This gives
* vctl its DC level in every static phase, so the operating point needs no .ic and holds the
* outputs at vcm, and over many cycles it removes the level error of the switched-capacitor
* loop (vref against the gate voltage that mc needs).
Xmka     sa    ibias vss   vss  sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u             $ about 0.1 uA
Xmkb     sb    ibias vss   vss  sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u             $ as mka
Xmka1    d1    outp  sa    vss  sg13_lv_nmos w=2u l=2u ng=1    ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ 4 um2 for a few mV of offset
Xmka2    d2    vcm   sa    vss  sg13_lv_nmos w=2u l=2u ng=1    ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmkb1    d1    outn  sb    vss  sg13_lv_nmos w=2u l=2u ng=1    ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmkb2    d2    vcm   sb    vss  sg13_lv_nmos w=2u l=2u ng=1    ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xmkp1    d1    d1    vdda  vdda sg13_lv_pmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u               $ small mirrors, long for output resistance
Xmkp1o   vctl  d1    vdda  vdda sg13_lv_pmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmkp2    d2    d2    vdda  vdda sg13_lv_pmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmkp2o   d3    d2    vdda  vdda sg13_lv_pmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmkn3    d3    d3    vss   vss  sg13_lv_nmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xmkn3o   vctl  d3    vss   vss  sg13_lv_nmos w=0.5u l=2u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends ota1_cmfb

* ------------------------------------------------------------------------------
* ota1
* ------------------------------------------------------------------------------
* The core and the CMFB are separate subcircuits so that the loop-gain bench can open the
* common-mode loop at the outputs, the one place that the feedback and external paths share.
.subckt ota1 inp inn outp outn pa pab pi pib vcm ibias vdda vss
xcore inp inn outp outn vctl vref pi pib ibias vdda vss ota1_core
xcmfb outp outn vctl vref vcm pa pab pi pib ibias vdda vss ota1_cmfb
.ends ota1

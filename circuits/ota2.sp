* ==============================================================================
* ota2.sp - OTA of stages 2 to 8, ota1 at half current
* ==============================================================================

* ------------------------------------------------------------------------------
* core: bias, folded cascode, second stage, idle shorts
* ------------------------------------------------------------------------------
.subckt ota2_core inp inn outp outn vctl vref pi pib ibias vdda vss

* reference diode, drain held at the folding-node level
Xmbn     nr    ibias vss   vss  sg13_lv_nmos w=4.5u l=3u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ unit sink, 5 uA, density of mb1/mb2
Xmrc     ibias vbn2  nr    vss  sg13_lv_nmos w=2.25u l=1u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u             $ unit cascode, density of mcn1/mcn2

* cascode gate generators
Xmbp0    vbp0  ibias vss   vss  sg13_lv_nmos w=4.5u l=3u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ no cascode, so this chain cannot rest at zero
Xmpd0    vbp0  vbp0  vdda  vdda sg13_lv_pmos w=4u l=1u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ unit source
Xmpn2    vbn2  vbp0  vdda  vdda sg13_lv_pmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ two units, so mnb2 keeps the width of ota1
Xmnb2    vbn2  vbn2  vss   vss  sg13_lv_nmos w=0.35u l=0.13u ng=1 ad=0.119p as=0.119p pd=1.38u ps=1.38u          $ short like m2n1, so f1/f2 follow x1/x2 over corners
Xmnp2    vbp2  ibias vss   vss  sg13_lv_nmos w=9u l=3u ng=1    ad=3.06p as=3.06p pd=18.68u ps=18.68u             $ 10 uA in both OTAs, for mpb2
Xmpb2    vbp2  vbp2  vdda  vdda sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              $ puts t1/t2 0.2 to 0.3 V below vdda

* PMOS reference, drain held at the t1/t2 level
Xmbp     nbp   ibias vss   vss  sg13_lv_nmos w=4.5u l=3u ng=1  ad=1.53p as=1.53p pd=9.68u ps=9.68u               $ unit sink
Xmbpc    vbp1  vbn2  nbp   vss  sg13_lv_nmos w=2.25u l=1u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u             $ unit cascode
Xmpd     tpd   vbp1  vdda  vdda sg13_lv_pmos w=4u l=1u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ unit source, density of tail, tops and loads
Xmpdc    vbp1  vbp2  tpd   vdda sg13_lv_pmos w=2u l=0.5u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ unit cascode, density of mcp1/mcp2

* vref, replica of the CMFB control device at its nominal current
Xmpr     tpr   vbp1  vdda  vdda sg13_lv_pmos w=4u l=1u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ unit source
Xmprc    vref  vbp2  tpr   vdda sg13_lv_pmos w=2u l=0.5u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ unit cascode
Xmnrc    vref  vbn2  nrr   vss  sg13_lv_nmos w=2.25u l=1u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u             $ unit cascode, as mcc
Xmnr     nrr   vref  vss   vss  sg13_lv_nmos w=1.5u l=1u ng=1  ad=0.51p as=0.51p pd=3.68u ps=3.68u               $ one fifth of mc

* input pair and tail
Xmtail   tail  vbp1  vdda  vdda sg13_lv_pmos w=64u l=1u ng=16  ad=12.16p as=13.36p pd=70.08u ps=78.68u           $ 16 units, 80 uA, long for accurate mirroring
Xmi1     f1    inp   tail  tail sg13_lv_pmos w=75u l=0.3u ng=20 ad=14.25p as=15.38p pd=82.6u ps=90.7u            $ 40 uA, bulk on the source for headroom; 0.3 um for output resistance at f1
Xmi2     f2    inn   tail  tail sg13_lv_pmos w=75u l=0.3u ng=20 ad=14.25p as=15.38p pd=82.6u ps=90.7u            $ as mi1

* folded cascode
Xmb1     f1    ibias vss   vss  sg13_lv_nmos w=63u l=3u ng=14  ad=11.97p as=13.32p pd=68.32u ps=77.92u           $ 14 units, 70 uA; L = 3 um for output resistance at 0.3 V
Xmcn1    x1    vbn2  f1    vss  sg13_lv_nmos w=13.5u l=0.5u ng=6 ad=2.565p as=3.24p pd=15.78u ps=20.88u          $ 30 uA; at 1 um the Cc loop through f1 peaks near 0.7 GHz
Xmcp1    x1    vbp2  t1    vdda sg13_lv_pmos w=12u l=0.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u             $ 30 uA, unit density
Xmt1     t1    vbp1  vdda  vdda sg13_lv_pmos w=4u l=1u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ fixed part of the top current, 5 uA
Xmm1     t1    vcp   vdda  vdda sg13_lv_pmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u                 $ CMFB part, 1:1 with mcd, 25 uA nominal
Xmb2     f2    ibias vss   vss  sg13_lv_nmos w=63u l=3u ng=14  ad=11.97p as=13.32p pd=68.32u ps=77.92u           $ as mb1
Xmcn2    x2    vbn2  f2    vss  sg13_lv_nmos w=13.5u l=0.5u ng=6 ad=2.565p as=3.24p pd=15.78u ps=20.88u          $ as mcn1
Xmcp2    x2    vbp2  t2    vdda sg13_lv_pmos w=12u l=0.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u             $ as mcp1
Xmt2     t2    vbp1  vdda  vdda sg13_lv_pmos w=4u l=1u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mt1
Xmm2     t2    vcp   vdda  vdda sg13_lv_pmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u                 $ as mm1

* CMFB control
Xmc      nc    vctl  vss   vss  sg13_lv_nmos w=7.5u l=1u ng=5  ad=1.65p as=1.65p pd=11.2u ps=11.2u               $ 25 uA at vref
Xmcc     vcp   vbn2  nc    vss  sg13_lv_nmos w=11.25u l=1u ng=5 ad=2.475p as=2.475p pd=15.7u ps=15.7u            $ cascode at unit density
Xmcd     tcd   vcp   vdda  vdda sg13_lv_pmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u                 $ diode of mm1/mm2
Xmcdc    vcp   vbp2  tcd   vdda sg13_lv_pmos w=10u l=0.5u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u                 $ holds mcd at the drain level of mm1/mm2

* second stage and compensation
Xm2n1    outp  x1    vss   vss  sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u           $ gm 1 mS; minimum L lifts x1 for mcn1 at ff 85 C
Xm2p1    outp  vbp1  vdda  vdda sg13_lv_pmos w=72u l=1u ng=18  ad=13.68p as=14.88p pd=78.84u ps=87.44u           $ 18 units, 90 uA
Xcc1     f1    outp  cap_cmim w=15u l=15u                                                                        $ Cc 0.34 pF, for the loop bandwidth at stage 3
Xm2n2    outn  x2    vss   vss  sg13_lv_nmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u           $ as m2n1
Xm2p2    outn  vbp1  vdda  vdda sg13_lv_pmos w=72u l=1u ng=18  ad=13.68p as=14.88p pd=78.84u ps=87.44u           $ as m2p1
Xcc2     f2    outn  cap_cmim w=15u l=15u

* idle-phase shorts
Xmxs     x1    pi    x2    vss  sg13_lv_nmos w=2u l=0.5u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ keeps outp - outn below 50 mV at 10 mV of input offset
Xmosn    outp  pi    outn  vss  sg13_lv_nmos w=2u l=0.5u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ transmission gate at 0.6 V
Xmosp    outp  pib   outn  vdda sg13_lv_pmos w=4u l=0.5u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u

Cwo1     outp  vss   5f                                                                                          $ wire estimate
Cwo2     outn  vss   5f                                                                                          $ wire estimate
Cwx1     x1    vss   2.5f                                                                                        $ wire estimate
Cwx2     x2    vss   2.5f                                                                                        $ wire estimate
.ends ota2_core

* ------------------------------------------------------------------------------
* CMFB: switched-capacitor sense and refresh, continuous-time keeper
* ------------------------------------------------------------------------------
.subckt ota2_cmfb outp outn vctl vref vcm pa pab pi pib ibias vdda vss

* sense and refresh capacitors
Xcs1     vctl  outp  cap_cmim w=5.72u l=5.72u                                                                    $ sense, 50 fF
Xcr1     ra1   rb1   cap_cmim w=5.72u l=5.72u                                                                    $ refresh, 50 fF
Xcg1     vctl  vss   cap_cmim w=7.02u l=7.02u                                                                    $ sets the common-mode loop bandwidth near 30 MHz
Xcs2     vctl  outn  cap_cmim w=5.72u l=5.72u
Xcr2     ra2   rb2   cap_cmim w=5.72u l=5.72u
Xcg2     vctl  vss   cap_cmim w=7.02u l=7.02u

* refresh switches: NMOS on the vctl side, long-channel transmission gates at the outputs
* The vctl-side switches are kept small because their channel charge lands on cs1/cs2 and
* shifts the output common mode of the next amplify phase.
Xsa1     ra1   pi    vctl  vss  sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u           $ 0.3 ns with cr1 at ss
Xsr1     ra1   pa    vref  vss  sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xso1n    rb1   pi    outp  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u              $ half of ota1, as is its capacitor
Xso1p    rb1   pib   outp  vdda sg13_lv_pmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xsv1n    rb1   pa    vcm   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xsv1p    rb1   pab   vcm   vdda sg13_lv_pmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xsa2     ra2   pi    vctl  vss  sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xsr2     ra2   pa    vref  vss  sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xso2n    rb2   pi    outn  vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xso2p    rb2   pib   outn  vdda sg13_lv_pmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u
Xsv2n    rb2   pa    vcm   vss  sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
Xsv2p    rb2   pab   vcm   vdda sg13_lv_pmos w=5u l=0.5u ng=1  ad=1.7p as=1.7p pd=10.68u ps=10.68u

* keeper
* Two weak pairs compare outp and outn with vcm and feed vctl at most 0.1 uA. This gives
* vctl its DC level in every static phase, so the operating point needs no .ic and holds the
* outputs at vcm, and over many cycles it removes the level error of the switched-capacitor
* loop (vref against the gate voltage that mc needs).
Xmka     sa    ibias vss   vss  sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u             $ about 0.05 uA
Xmkb     sb    ibias vss   vss  sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u             $ as mka
Xmka1    d1    outp  sa    vss  sg13_lv_nmos w=1u l=2u ng=1    ad=0.34p as=0.34p pd=2.68u ps=2.68u               $ 4 um2 for a few mV of offset
Xmka2    d2    vcm   sa    vss  sg13_lv_nmos w=1u l=2u ng=1    ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmkb1    d1    outn  sb    vss  sg13_lv_nmos w=1u l=2u ng=1    ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmkb2    d2    vcm   sb    vss  sg13_lv_nmos w=1u l=2u ng=1    ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xmkp1    d1    d1    vdda  vdda sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u             $ small mirrors, long for output resistance
Xmkp1o   vctl  d1    vdda  vdda sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Xmkp2    d2    d2    vdda  vdda sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Xmkp2o   d3    d2    vdda  vdda sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Xmkn3    d3    d3    vss   vss  sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
Xmkn3o   vctl  d3    vss   vss  sg13_lv_nmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u
.ends ota2_cmfb

* ------------------------------------------------------------------------------
* ota2
* ------------------------------------------------------------------------------
* The core and the CMFB are separate subcircuits so that the loop-gain bench can open the
* common-mode loop at the outputs, the one place that the feedback and external paths share.
.subckt ota2 inp inn outp outn pa pab pi pib vcm ibias vdda vss
xcore inp inn outp outn vctl vref pi pib ibias vdda vss ota2_core
xcmfb outp outn vctl vref vcm pa pab pi pib ibias vdda vss ota2_cmfb
.ends ota2

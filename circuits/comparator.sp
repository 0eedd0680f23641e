* ==============================================================================
* comparator.sp - sampled-threshold StrongARM comparator with DAC decode
* ==============================================================================

.subckt comparator inp inn thp thn trk trkb rst rstb sh shb stb amp up upb dn dnb
+ q qb vcmc vdda vddd vss

* ------------------------------------------------------------------------------
* input and threshold sampling
* ------------------------------------------------------------------------------
* Gate gp takes the inp and thn capacitors, gate gn the inn and thp ones.
* After trk falls each pair of bottom plates is shorted, so the gates move
* by -/+(vd - td)/2 times the capacitive gain (about 0.3) around vcmc.
* 12.2 fF balances the load on each input (about 25 fF with its gates)
* against the latch offset, which the gain divides.
XCip    gp   bip  cap_cmim w=2.8u l=2.8u
XCtn    gp   btn  cap_cmim w=2.8u l=2.8u
XCin    gn   bin  cap_cmim w=2.8u l=2.8u
XCtp    gn   btp  cap_cmim w=2.8u l=2.8u

* bottom-plate tracking gates; 0.3 um long, where the NMOS Vth is 0.14 V
* below that of the minimum length, so Ron*C stays under 0.3 ns at
* mid-rail
XTipn   bip  trk  inp  vss  sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XTipp   bip  trkb inp  vdda sg13_lv_pmos w=1.6u l=0.3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XTinn   bin  trk  inn  vss  sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XTinp   bin  trkb inn  vdda sg13_lv_pmos w=1.6u l=0.3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XTtpn   btp  trk  thp  vss  sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XTtpp   btp  trkb thp  vdda sg13_lv_pmos w=1.6u l=0.3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XTtnn   btn  trk  thn  vss  sg13_lv_nmos w=0.8u l=0.3u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XTtnp   btn  trkb thn  vdda sg13_lv_pmos w=1.6u l=0.3u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* bottom-plate shorts, closed once the tracking gates are open; wider than
* the tracking gates, as they must settle before the stb
XSinn   bip  sh   bin  vss  sg13_lv_nmos w=1.8u l=0.3u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XSinp   bip  shb  bin  vdda sg13_lv_pmos w=3.6u l=0.3u ng=2 ad=0.684p as=1.22p  pd=4.36u ps=8.56u
XSthn   btp  sh   btn  vss  sg13_lv_nmos w=1.8u l=0.3u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
XSthp   btp  shb  btn  vdda sg13_lv_pmos w=3.6u l=0.3u ng=2 ad=0.684p as=1.22p  pd=4.36u ps=8.56u

* gate reset to vcmc, and a short between the gates for equal charge
XRpn    gp   rst  vcmc vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRpp    gp   rstb vcmc vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRnn    gn   rst  vcmc vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRnp    gn   rstb vcmc vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XReq    gp   rst  gn   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* sa1 falls when (inp - inn) > (thp - thn), which lifts gn above gp. The
* input pair is 0.5 um long, where Vth is about 0.2 V lower than at
* 0.13 um, so it still has overdrive at ss, -20 C with the gates at vcmc.
Xtail   tail stb vss vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xinp    xa   gp   tail vss   sg13_lv_nmos w=6u l=0.5u  ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
Xinn    xb   gn   tail vss   sg13_lv_nmos w=6u l=0.5u  ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* The stb edge lifts both floating gates through these capacitors by
* part of what the tail and drains pull them down when the latch fires.
* Without them the gates drop by 0.2 V and the pair nearly turns off at
* ss. Full compensation would be faster but lifts the pair's overdrive,
* which lowers its gain over the latch and raises the offset.
XKp     gp   stb cap_cmim w=1.6u l=1.6u
XKn     gn   stb cap_cmim w=1.6u l=1.6u

* The latch NMOS pair is wide and longer than minimum for matching, since
* its offset reaches the input through the capacitive gain.
Xlna    sa0  sa1  xa   vss   sg13_lv_nmos w=3u l=0.2u  ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlnb    sa1  sa0  xb   vss   sg13_lv_nmos w=3u l=0.2u  ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlpa    sa0  sa1  vdda vdda  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlpb    sa1  sa0  vdda vdda  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xrsa    sa0  stb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrsb    sa1  stb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrxa    xa   stb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrxb    xb   stb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* DAC enables
* ------------------------------------------------------------------------------
* up = amp AND NOT sa1, dn = amp AND NOT sa0. The NOR2s have weak PMOS
* stacks, so their threshold (about 0.35 V) lies well below the common
* mode that the latch outputs pass through while they regenerate. A slow
* decision therefore never shows both sides, or the wrong one, to the DAC.
Xampn   ampb amp  vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
Xampp   ampb amp  vddd vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u

Xun1    up   sa1  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xun2    up   ampb vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
Xup1    uph  ampb vddd vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xup2    up   sa1  uph  vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xupbn   upb  up   vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xupbp   upb  up   vddd vddd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

Xdn1    dn   sa0  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xdn2    dn   ampb vss  vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
Xdp1    dnh  ampb vddd vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xdp2    dn   sa0  dnh  vddd  sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xdnbn   dnb  dn   vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xdnbp   dnb  dn   vddd vddd  sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* decision copy for the logic
* ------------------------------------------------------------------------------
* Set by the DAC enables, so that nothing but the two symmetric NOR2s loads
* the latch outputs. A gate whose input load depends on its other input
* would unbalance them by the last decision. q follows a new decision once
* amp is high and holds through the latch's reset.
Xq      q    upb  qb               vddd vss sg13g2_nand2_1
Xqb     qb   dnb  q                vddd vss sg13g2_nand2_1

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
Cw_gp   gp   vss 2f
Cw_gn   gn   vss 2f
Cw_sa0  sa0  vss 2f
Cw_sa1  sa1  vss 2f
Cw_up   up   vss 5f
Cw_upb  upb  vss 5f
Cw_dn   dn   vss 5f
Cw_dnb  dnb  vss 5f

.ends comparator

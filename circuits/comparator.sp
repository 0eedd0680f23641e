* ==============================================================================
* comparator.sp - sampled-threshold StrongARM comparator with DAC decode
* ==============================================================================

.subckt comparator inp inn thp thn trk trkb rst rstb amp up upb dn dnb q qb
+ vcmc vdda vddd vss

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
* the tracking gates, as they must settle before the strobe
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
* strobe timing
* ------------------------------------------------------------------------------
* sh closes the shorts two gate delays after trk falls and opens as trk
* rises. The latch strobes three time constants of the shorts later (at
* ss) and resets as soon as trk rises.
Xtd1    trkn trk                   vddd vss sg13g2_inv_1
Xtd2    trkd trkn                  vddd vss sg13g2_inv_1
Xsh     sh   trk  trkd             vddd vss sg13g2_nor2_2
Xshb    shb  sh                    vddd vss sg13g2_inv_2
Xshd    shd  sh                    vddd vss sg13g2_buf_1
Xstb    strobe sh shd              vddd vss sg13g2_and2_2

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* sa1 falls when (inp - inn) > (thp - thn), which lifts gn above gp. The
* input pair is 0.5 um long, where Vth is about 0.2 V lower than at
* 0.13 um, so it still has overdrive at ss, -20 C with the gates at vcmc.
Xtail   tail strobe vss vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xinp    xa   gp   tail vss   sg13_lv_nmos w=6u l=0.5u  ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u
Xinn    xb   gn   tail vss   sg13_lv_nmos w=6u l=0.5u  ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.4u

* The strobe edge lifts both floating gates through these capacitors by
* part of what the tail and drains pull them down when the latch fires.
* Without them the gates drop by 0.2 V and the pair nearly turns off at
* ss. Full compensation would be faster but lifts the pair's overdrive,
* which lowers its gain over the latch and raises the offset.
XKp     gp   strobe cap_cmim w=1.6u l=1.6u
XKn     gn   strobe cap_cmim w=1.6u l=1.6u

* The latch NMOS pair is wide and longer than minimum for matching, since
* its offset reaches the input through the capacitive gain.
Xlna    sa0  sa1  xa   vss   sg13_lv_nmos w=3u l=0.2u  ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlnb    sa1  sa0  xb   vss   sg13_lv_nmos w=3u l=0.2u  ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlpa    sa0  sa1  vdda vdda  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xlpb    sa1  sa0  vdda vdda  sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xrsa    sa0  strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrsb    sa1  strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrxa    xa   strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xrxb    xb   strobe vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* decision detectors
* ------------------------------------------------------------------------------
* Low-threshold inverters: an output must fall well below the common-mode
* dip of the evaluation before it counts, so a slow decision never shows
* both sides, or the wrong one, to the DAC.
Xd1n    dec1 sa1  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xd1p    dec1 sa1  vdda vdda  sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xd0n    dec0 sa0  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
Xd0p    dec0 sa0  vdda vdda  sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* DAC enables, break-before-make
* ------------------------------------------------------------------------------
* up needs dec1 high and dec0 low, dn the reverse, so the two can never be
* high together, and both fall while the latch is reset or amp is low.
Xn1b    dec1b dec1                 vddd vss sg13g2_inv_1
Xn0b    dec0b dec0                 vddd vss sg13g2_inv_1
Xupn    upn  amp  dec1 dec0b       vddd vss sg13g2_nand3_1
Xdnn    dnn  amp  dec0 dec1b       vddd vss sg13g2_nand3_1
Xup     up   upn                   vddd vss sg13g2_inv_2
Xupbi   upbi upn                   vddd vss sg13g2_inv_1
Xupb    upb  upbi                  vddd vss sg13g2_inv_2
Xdn     dn   dnn                   vddd vss sg13g2_inv_2
Xdnbi   dnbi dnn                   vddd vss sg13g2_inv_1
Xdnb    dnb  dnbi                  vddd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* decision copy for the logic
* ------------------------------------------------------------------------------
Xq      q    dec1b qb              vddd vss sg13g2_nand2_1
Xqb     qb   dec0b q               vddd vss sg13g2_nand2_1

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

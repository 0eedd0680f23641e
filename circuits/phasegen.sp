* ==============================================================================
* phasegen.sp - non-overlapping phases, switch ordering and strobe lines
* ==============================================================================

.subckt phasegen clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2
+ sh1 sh1b stb1 sh2 sh2b stb2 vddd vss

* ------------------------------------------------------------------------------
* clock input
* ------------------------------------------------------------------------------
Xckb    ckb  clk                   vddd vss sg13g2_inv_1
Xck     ck   ckb                   vddd vss sg13g2_inv_2

* ------------------------------------------------------------------------------
* non-overlap latch
* ------------------------------------------------------------------------------
* Each side starts only after the other side's late lines have both turned
* off (p1 low and p1b high), so the gap holds for switches on either line.
Xon1    a1   ckb  hold2            vddd vss sg13g2_nor2_1
Xon2    a2   ck   hold1            vddd vss sg13g2_nor2_1

Xoff1   p1n  p1                    vddd vss sg13g2_inv_1
Xbusy1  busy1 p1n p1b              vddd vss sg13g2_nand2_1
Xoff2   p2n  p2                    vddd vss sg13g2_inv_1
Xbusy2  busy2 p2n p2b              vddd vss sg13g2_nand2_1

* gap delay
Xhold1  hold1 busy1                vddd vss sg13g2_dlygate4sd3_1
Xhold2  hold2 busy2                vddd vss sg13g2_dlygate4sd3_1

* ------------------------------------------------------------------------------
* delayed copies of each phase
* ------------------------------------------------------------------------------
* aNd ends the late line, so the early line leads it by one delay cell and
* two inverters, which spread less over process than a chain of inverters.
* aNs ends the comparators' tracking and lifts the bootstraps' bottom
* plates, and aNt fires the latches and starts the bootstraps' pull-down.
Xdly1   a1s0 a1                    vddd vss sg13g2_dlygate4sd3_1
Xtrim1a a1t0 a1s0                  vddd vss sg13g2_inv_1
Xtrim1b a1d  a1t0                  vddd vss sg13g2_inv_1
Xsd1    a1s  a1d                   vddd vss sg13g2_dlygate4sd2_1
Xgd1    a1g  a1s                   vddd vss sg13g2_dlygate4sd1_1
Xtd1    a1t  a1g                   vddd vss sg13g2_dlygate4sd1_1

Xdly2   a2s0 a2                    vddd vss sg13g2_dlygate4sd3_1
Xtrim2a a2t0 a2s0                  vddd vss sg13g2_inv_1
Xtrim2b a2d  a2t0                  vddd vss sg13g2_inv_1
Xsd2    a2s  a2d                   vddd vss sg13g2_dlygate4sd2_1
Xgd2    a2g  a2s                   vddd vss sg13g2_dlygate4sd1_1
Xtd2    a2t  a2g                   vddd vss sg13g2_dlygate4sd1_1

* ------------------------------------------------------------------------------
* phase decode
* ------------------------------------------------------------------------------
* Both rising edges go through one NMOS of a NOR2, so pNe and pN rise
* together. xN rises once the other phase is off, one gap delay before
* aN, so the comparators' shorts and latches let go well before pN rises.
Xle1    n1l  a1   a1d              vddd vss sg13g2_nor2_2
Xee1    n1e  a1   vss              vddd vss sg13g2_nor2_1
Xx1     x1   ckb  busy2            vddd vss sg13g2_nor2_1
Xsh1    n1s  x1   a1s              vddd vss sg13g2_nor2_2
Xstb1   n1t  x1   a1t              vddd vss sg13g2_nor2_2
Xbg1    n1b  a1d  a1s              vddd vss sg13g2_nand2_1
Xpg1    n1p  a1   a1g              vddd vss sg13g2_nor2_1

Xle2    n2l  a2   a2d              vddd vss sg13g2_nor2_2
Xee2    n2e  a2   vss              vddd vss sg13g2_nor2_1
Xx2     x2   ck   busy1            vddd vss sg13g2_nor2_1
Xsh2    n2s  x2   a2s              vddd vss sg13g2_nor2_2
Xstb2   n2t  x2   a2t              vddd vss sg13g2_nor2_2
Xbg2    n2b  a2d  a2s              vddd vss sg13g2_nand2_1
Xpg2    n2p  a2   a2g              vddd vss sg13g2_nor2_1

* ------------------------------------------------------------------------------
* line drivers, 1 pF late lines
* ------------------------------------------------------------------------------
Xl1t1   l1t1 n1l                   vddd vss sg13g2_inv_2
Xl1t2   l1t2 l1t1                  vddd vss sg13g2_inv_8
Xl1t3a  p1   l1t2                  vddd vss sg13g2_inv_16
Xl1t3b  p1   l1t2                  vddd vss sg13g2_inv_16
Xl1c1   l1c1 n1l                   vddd vss sg13g2_inv_4
Xl1c2a  p1b  l1c1                  vddd vss sg13g2_inv_16
Xl1c2b  p1b  l1c1                  vddd vss sg13g2_inv_16

Xl2t1   l2t1 n2l                   vddd vss sg13g2_inv_2
Xl2t2   l2t2 l2t1                  vddd vss sg13g2_inv_8
Xl2t3a  p2   l2t2                  vddd vss sg13g2_inv_16
Xl2t3b  p2   l2t2                  vddd vss sg13g2_inv_16
Xl2c1   l2c1 n2l                   vddd vss sg13g2_inv_4
Xl2c2a  p2b  l2c1                  vddd vss sg13g2_inv_16
Xl2c2b  p2b  l2c1                  vddd vss sg13g2_inv_16

* ------------------------------------------------------------------------------
* line drivers, 0.5 pF early lines
* ------------------------------------------------------------------------------
Xe1t1   e1t1 n1e                   vddd vss sg13g2_inv_1
Xe1t2   e1t2 e1t1                  vddd vss sg13g2_inv_4
Xe1t3   p1e  e1t2                  vddd vss sg13g2_inv_16
Xe1c1   e1c1 n1e                   vddd vss sg13g2_inv_2
Xe1c2   p1eb e1c1                  vddd vss sg13g2_inv_16

Xe2t1   e2t1 n2e                   vddd vss sg13g2_inv_1
Xe2t2   e2t2 e2t1                  vddd vss sg13g2_inv_4
Xe2t3   p2e  e2t2                  vddd vss sg13g2_inv_16
Xe2c1   e2c1 n2e                   vddd vss sg13g2_inv_2
Xe2c2   p2eb e2c1                  vddd vss sg13g2_inv_16

* ------------------------------------------------------------------------------
* line drivers, comparator short and strobe
* ------------------------------------------------------------------------------
* shNb is driven straight from the NOR so that it opens the PMOS halves
* of the shorts before pNb falls.
Xs1a    s1a  n1s                   vddd vss sg13g2_inv_4
Xs1b    sh1  s1a                   vddd vss sg13g2_inv_16
Xs1c    sh1b n1s                   vddd vss sg13g2_inv_16
Xt1a    t1a  n1t                   vddd vss sg13g2_inv_4
Xt1b    stb1 t1a                   vddd vss sg13g2_inv_16

Xs2a    s2a  n2s                   vddd vss sg13g2_inv_4
Xs2b    sh2  s2a                   vddd vss sg13g2_inv_16
Xs2c    sh2b n2s                   vddd vss sg13g2_inv_16
Xt2a    t2a  n2t                   vddd vss sg13g2_inv_4
Xt2b    stb2 t2a                   vddd vss sg13g2_inv_16

* ------------------------------------------------------------------------------
* line drivers, bootstrap ordering
* ------------------------------------------------------------------------------
Xb1a    b1a  n1b                   vddd vss sg13g2_inv_2
Xb1b    bg1  b1a                   vddd vss sg13g2_inv_8
Xg1a    g1a  n1p                   vddd vss sg13g2_inv_2
Xg1b    pg1  g1a                   vddd vss sg13g2_inv_8

Xb2a    b2a  n2b                   vddd vss sg13g2_inv_2
Xb2b    bg2  b2a                   vddd vss sg13g2_inv_8
Xg2a    g2a  n2p                   vddd vss sg13g2_inv_2
Xg2b    pg2  g2a                   vddd vss sg13g2_inv_8

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
Cw_p1   p1   vss 20f
Cw_p1b  p1b  vss 20f
Cw_p2   p2   vss 20f
Cw_p2b  p2b  vss 20f
Cw_p1e  p1e  vss 10f
Cw_p1eb p1eb vss 10f
Cw_p2e  p2e  vss 10f
Cw_p2eb p2eb vss 10f
Cw_bg1  bg1  vss 10f
Cw_pg1  pg1  vss 10f
Cw_bg2  bg2  vss 10f
Cw_pg2  pg2  vss 10f
Cw_sh1  sh1  vss 10f
Cw_sh1b sh1b vss 10f
Cw_stb1 stb1 vss 10f
Cw_sh2  sh2  vss 10f
Cw_sh2b sh2b vss 10f
Cw_stb2 stb2 vss 10f

.ends phasegen

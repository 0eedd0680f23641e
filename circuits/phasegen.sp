* ==============================================================================
* phasegen.sp - non-overlapping clock phases with early edges
* ==============================================================================

.subckt phasegen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vddd vss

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
* early edge delay
* ------------------------------------------------------------------------------
* The late line falls when the delayed copy falls. The delay cell spreads
* less over process than a chain of inverters of the same delay.
Xdly1   a1s  a1                    vddd vss sg13g2_dlygate4sd3_1
Xtrim1a a1t  a1s                   vddd vss sg13g2_inv_1
Xtrim1b a1d  a1t                   vddd vss sg13g2_inv_1
Xdly2   a2s  a2                    vddd vss sg13g2_dlygate4sd3_1
Xtrim2a a2t  a2s                   vddd vss sg13g2_inv_1
Xtrim2b a2d  a2t                   vddd vss sg13g2_inv_1

* Both rising edges go through one NMOS of a NOR2, so p1e and p1 rise together.
Xle1    n1l  a1   a1d              vddd vss sg13g2_nor2_2
Xee1    n1e  a1   vss              vddd vss sg13g2_nor2_1
Xle2    n2l  a2   a2d              vddd vss sg13g2_nor2_2
Xee2    n2e  a2   vss              vddd vss sg13g2_nor2_1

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

.ends phasegen

* ==============================================================================
* flash.sp - 2-bit flash after stage 8
* ==============================================================================
* Three comparators at +250, 0 and -250 mV sample stage 8's residue with the
* odd stages. Their amplify input is the strobe, so a decision sets the held
* copy q while the latch is fired, and q holds through the latch's reset.
* The thermometer code is encoded on vddd: b1 is the middle decision and b0
* the parity of all three, which is the binary LSB of a thermometer code.

.subckt flash vinp vinn t2 t4 t6 vcmc p1 p1b p1e p1eb sh1 sh1b stb1 b1 b0 vdda vddd vss
XCHI vinp vinn t6 t2 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 uhi uhib dhi dhib qhi qhib vcmc vdda vddd vss comparator
XCMI vinp vinn t4 t4 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 umi umib dmi dmib qmi qmib vcmc vdda vddd vss comparator
XCLO vinp vinn t2 t6 p1 p1b p1e p1eb sh1 sh1b stb1 stb1 ulo ulob dlo dlob qlo qlob vcmc vdda vddd vss comparator

* encoder
XX1 x1 qhi qlo vddd vss sg13g2_xor2_1
XX2 b0 x1 qmi vddd vss sg13g2_xor2_1
XB1 b1 qmi vddd vss sg13g2_buf_1
.ends flash

* ==============================================================================
* roan.sp - ROAN converter core, eight stages and flash
* ==============================================================================
* Odd stages sample in p1 and amplify in p2, even stages the other way round.
* raw(2k-1) and raw(2k-2) are stage k's H and L decisions, raw17 and raw16
* the flash pair. The correction logic is a separate synthesised block.

.subckt roan vinp vinn refp refn vcm clk vdda vddd vss
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17

* ------------------------------------------------------------------------------
* clocks, bias and references
* ------------------------------------------------------------------------------
XPG clk p1 p1b p1e p1eb p2 p2b p2e p2eb bg1 pg1 bg2 pg2 sh1 sh1b stb1 sh2 sh2b stb2
+ vddd vss phasegen
XBIAS ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda vss bias
XLAD refp refn t2 t3 t4 t5 t6 vss ladder
XDEC refp refn vcm vss refdecap

* ------------------------------------------------------------------------------
* pipeline
* ------------------------------------------------------------------------------
XS1 vinp vinn o1p o1n refp refn vcm vcmi vcmc ib1 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 raw1 raw0 vdda vddd vss stage1
XS2 o1p o1n o2p o2n refp refn vcm vcmi vcmc ib2 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw3 raw2 vdda vddd vss stage2
XS3 o2p o2n o3p o3n refp refn vcm vcmi vcmc ib3 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 raw5 raw4 vdda vddd vss stage3
XS4 o3p o3n o4p o4n refp refn vcm vcmi vcmc ib4 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw7 raw6 vdda vddd vss stage3
XS5 o4p o4n o5p o5n refp refn vcm vcmi vcmc ib5 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 raw9 raw8 vdda vddd vss stage3
XS6 o5p o5n o6p o6n refp refn vcm vcmi vcmc ib6 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw11 raw10 vdda vddd vss stage3
XS7 o6p o6n o7p o7n refp refn vcm vcmi vcmc ib7 t3 t5
+ p1 p1b p1e p1eb bg1 pg1 sh1 sh1b stb1 p2 p2b bg2 pg2 raw13 raw12 vdda vddd vss stage3
XS8 o7p o7n o8p o8n refp refn vcm vcmi vcmc ib8 t3 t5
+ p2 p2b p2e p2eb bg2 pg2 sh2 sh2b stb2 p1 p1b bg1 pg1 raw15 raw14 vdda vddd vss stage3
XFL o8p o8n t2 t4 t6 vcmc p1 p1b p1e p1eb sh1 sh1b stb1 raw17 raw16 vdda vddd vss flash

* ------------------------------------------------------------------------------
* wire estimates
* ------------------------------------------------------------------------------
* stage-to-stage residue lines, about 150 um of Metal2 each
CWO1P o1p vss 20f
CWO1N o1n vss 20f
CWO2P o2p vss 20f
CWO2N o2n vss 20f
CWO3P o3p vss 20f
CWO3N o3n vss 20f
CWO4P o4p vss 20f
CWO4N o4n vss 20f
CWO5P o5p vss 20f
CWO5N o5n vss 20f
CWO6P o6p vss 20f
CWO6N o6n vss 20f
CWO7P o7p vss 20f
CWO7N o7n vss 20f
CWO8P o8p vss 20f
CWO8N o8n vss 20f
* phase, ordering and strobe lines along the pipeline, about 1 mm of Metal3 each
CWP1 p1 vss 150f
CWP1B p1b vss 150f
CWP1E p1e vss 150f
CWP1EB p1eb vss 150f
CWP2 p2 vss 150f
CWP2B p2b vss 150f
CWP2E p2e vss 150f
CWP2EB p2eb vss 150f
CWBG1 bg1 vss 150f
CWPG1 pg1 vss 150f
CWBG2 bg2 vss 150f
CWPG2 pg2 vss 150f
CWSH1 sh1 vss 150f
CWSH1B sh1b vss 150f
CWSTB1 stb1 vss 150f
CWSH2 sh2 vss 150f
CWSH2B sh2b vss 150f
CWSTB2 stb2 vss 150f
* tap, vcmi and vcmc lines along the pipeline
CWT2 t2 vss 100f
CWT3 t3 vss 100f
CWT4 t4 vss 100f
CWT5 t5 vss 100f
CWT6 t6 vss 100f
CWVCMI vcmi vss 100f
CWVCMC vcmc vss 100f

.ends roan

* ==============================================================================
* ladder.sp - comparator threshold ladder from refp to refn
* ==============================================================================
* Eight equal rppd segments of 50 kohm (400 kohm in all) draw 1.25 uA at
* 0.5 V, which drops 31 uV across each 25 ohm reference pin. The taps see
* only the comparators' threshold capacitors, so each is held on a cap_cmim.

.subckt ladder refp refn t2 t3 t4 t5 t6 vss

* segments: 0.5 um wide, 96 um long, 192 squares at 260 ohm/sq
XR1 refp t7   vss rppd w=0.5u l=96u b=0
XR2 t7   t6   vss rppd w=0.5u l=96u b=0
XR3 t6   t5   vss rppd w=0.5u l=96u b=0
XR4 t5   t4   vss rppd w=0.5u l=96u b=0
XR5 t4   t3   vss rppd w=0.5u l=96u b=0
XR6 t3   t2   vss rppd w=0.5u l=96u b=0
XR7 t2   t1   vss rppd w=0.5u l=96u b=0
XR8 t1   refn vss rppd w=0.5u l=96u b=0

* tap decoupling
* The comparators' threshold capacitors act as a switched-capacitor load
* between t3 and t5 (and t2, t4, t6 for the flash), which the ladder's 75 to
* 100 kohm tap resistance sees. 1 pF a tap smooths the kick of each strobe.
XC2 t2 vss cap_cmim w=25.8u l=25.8u
XC3 t3 vss cap_cmim w=25.8u l=25.8u
XC4 t4 vss cap_cmim w=25.8u l=25.8u
XC5 t5 vss cap_cmim w=25.8u l=25.8u
XC6 t6 vss cap_cmim w=25.8u l=25.8u

.ends ladder

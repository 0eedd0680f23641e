* ==============================================================================
* ladder.sp - comparator threshold ladder from refp to refn
* ==============================================================================
* The 19 comparators draw charge from the taps each time they track, about
* 1.17 fC a comparator and cycle at 125 mV, which loads t5 to t3 like
* 5.3 Mohm a comparator (0.33 Mohm for the 16 stage comparators) and t6 to
* t2 like 5.3 Mohm for each of the two outer flash comparators. An equal
* ladder of 400 kohm leaves t5 - t3 at 102.5 mV and t6 - t2 at 227 mV when
* the comparators sample. The inner segments are therefore shorter than the
* outer ones, so that the taps carry +-125 and +-250 mV at the sampling
* instants under that load. The ladder stays above 400 kohm, which holds the
* drop across each 25 ohm reference pin near 30 uV.

.subckt ladder refp refn t2 t3 t4 t5 t6 vss

* segments: rppd 0.5 um wide at 260 ohm/sq and 70 ohm a head
* outer      44.4 kohm   refp to t6 and t2 to refn, two each
* t6 to t5   49.6 kohm   and t3 to t2
* t5 to t4   63.0 kohm   and t4 to t3
XR1 refp t7   vss rppd w=0.5u l=86.2u  b=0
XR2 t7   t6   vss rppd w=0.5u l=86.2u  b=0
XR3 t6   t5   vss rppd w=0.5u l=96.3u  b=0
XR4 t5   t4   vss rppd w=0.5u l=122.3u b=0
XR5 t4   t3   vss rppd w=0.5u l=122.3u b=0
XR6 t3   t2   vss rppd w=0.5u l=96.3u  b=0
XR7 t2   t1   vss rppd w=0.5u l=86.2u  b=0
XR8 t1   refn vss rppd w=0.5u l=86.2u  b=0

* tap decoupling
* 1 pF a tap holds the step of each group's sampling near 9 mV, which the
* tap recovers within the track phase, so both groups sample within 1 mV of
* each other.
XC2 t2 vss cap_cmim w=25.8u l=25.8u
XC3 t3 vss cap_cmim w=25.8u l=25.8u
XC4 t4 vss cap_cmim w=25.8u l=25.8u
XC5 t5 vss cap_cmim w=25.8u l=25.8u
XC6 t6 vss cap_cmim w=25.8u l=25.8u

.ends ladder

* ==============================================================================
* refdecap.sp - on-chip decoupling of refp, refn and vcm
* ==============================================================================
* 20 pF on each line, as eight 2.5 pF cap_cmim tiles (40.7 um square).
* The DACs draw up to about 1 pC from refp in one amplify phase, so 20 pF
* holds the step near 50 mV, and the 25 ohm pin restores it with tau 0.5 ns.

.subckt refdecap refp refn vcm vss

* refp
XP1 refp vss cap_cmim w=40.7u l=40.7u
XP2 refp vss cap_cmim w=40.7u l=40.7u
XP3 refp vss cap_cmim w=40.7u l=40.7u
XP4 refp vss cap_cmim w=40.7u l=40.7u
XP5 refp vss cap_cmim w=40.7u l=40.7u
XP6 refp vss cap_cmim w=40.7u l=40.7u
XP7 refp vss cap_cmim w=40.7u l=40.7u
XP8 refp vss cap_cmim w=40.7u l=40.7u

* refn
XN1 refn vss cap_cmim w=40.7u l=40.7u
XN2 refn vss cap_cmim w=40.7u l=40.7u
XN3 refn vss cap_cmim w=40.7u l=40.7u
XN4 refn vss cap_cmim w=40.7u l=40.7u
XN5 refn vss cap_cmim w=40.7u l=40.7u
XN6 refn vss cap_cmim w=40.7u l=40.7u
XN7 refn vss cap_cmim w=40.7u l=40.7u
XN8 refn vss cap_cmim w=40.7u l=40.7u

* vcm
XV1 vcm vss cap_cmim w=40.7u l=40.7u
XV2 vcm vss cap_cmim w=40.7u l=40.7u
XV3 vcm vss cap_cmim w=40.7u l=40.7u
XV4 vcm vss cap_cmim w=40.7u l=40.7u
XV5 vcm vss cap_cmim w=40.7u l=40.7u
XV6 vcm vss cap_cmim w=40.7u l=40.7u
XV7 vcm vss cap_cmim w=40.7u l=40.7u
XV8 vcm vss cap_cmim w=40.7u l=40.7u

.ends refdecap

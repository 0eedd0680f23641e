* ==============================================================================
* mdac3_sc.sp - stage-3 to stage-8 switched-capacitor network
* ==============================================================================
* The stage-1 network at Cs = Cf = 0.125 pF per side, in half-size units.
* sump goes to the OTA's inverting input (the one of outp), sumn to the other.

.subckt mdac3_sc vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss

* ------------------------------------------------------------------------------
* input switches, bootstrapped (one gate generator drives Cf's, Csa's, Csb's)
* ------------------------------------------------------------------------------
* extra devices: the bootstrap's own switch size, on its gate node
XBIP vinp bfp gip ps bgs pgs vdda vss bootstrap
XMIAP vinp gip bap vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMIBP vinp gip bbp vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XBIN vinn bfn gin ps bgs pgs vdda vss bootstrap
XMIAN vinn gin ban vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMIBN vinn gin bbn vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u

* ------------------------------------------------------------------------------
* summing-node resets to vcmi, opened by pse (bottom-plate sampling)
* ------------------------------------------------------------------------------
* 2 um: 900 ohm at ss -20 C, tau 0.25 ns on the 0.28 pF of a side
XMSP sump pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN sumn pse vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* feedback switches, bootstrapped from the OTA output
* ------------------------------------------------------------------------------
XBFP outp bfp gfp pa bga pga vdda vss bootstrap
XBFN outn bfn gfn pa bga pga vdda vss bootstrap

* ------------------------------------------------------------------------------
* DAC switches, to refp (PMOS) and refn (NMOS) only
* ------------------------------------------------------------------------------
* PMOS 2 um, NMOS 1 um: 2.6 and 2.4 kohm at ss -20 C, tau 0.16 ns on a half of Cs
XMDAPP bap lupb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDAPN bap ldn refn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDBPP bbp hupb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDBPN bbp hdn refn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDANP ban ldnb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDANN ban lup refn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDBNP bbn hdnb refp vdda sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDBNN bbn hup refn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* capacitor array: 0.0625 pF units, top plates on the summing node
* ------------------------------------------------------------------------------
* Cf: two units per side; Cs half a and half b: one unit each
XCFP1 sump bfp cap_cmim w=6.4u l=6.4u
XCFP2 sump bfp cap_cmim w=6.4u l=6.4u
XCFN1 sumn bfn cap_cmim w=6.4u l=6.4u
XCFN2 sumn bfn cap_cmim w=6.4u l=6.4u
XCAP1 sump bap cap_cmim w=6.4u l=6.4u
XCBP1 sump bbp cap_cmim w=6.4u l=6.4u
XCAN1 sumn ban cap_cmim w=6.4u l=6.4u
XCBN1 sumn bbn cap_cmim w=6.4u l=6.4u

* ------------------------------------------------------------------------------
* wire and bottom-plate estimates
* ------------------------------------------------------------------------------
* summing nodes: Metal2 to the OTA inputs
CWSP sump vss 6f
CWSN sumn vss 6f
* bottom plates: MIM bottom plate to substrate, about 5% of the plate, plus wire
CWFP bfp vss 8f
CWFN bfn vss 8f
CWAP bap vss 4f
CWBP bbp vss 4f
CWAN ban vss 4f
CWBN bbn vss 4f

.ends mdac3_sc

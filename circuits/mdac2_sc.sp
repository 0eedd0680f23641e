* ==============================================================================
* mdac2_sc.sp - stage-2 switched-capacitor network, 1.5-bit MDAC
* ==============================================================================
* The stage-1 network at Cs = Cf = 0.25 pF per side.
* sump goes to the OTA's inverting input (the one of outp), sumn to the other.

.subckt mdac2_sc vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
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
* 4 um: 450 ohm at ss -20 C, tau 0.25 ns on the 0.55 pF of a side
XMSP sump pse vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMSN sumn pse vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* ------------------------------------------------------------------------------
* feedback switches, bootstrapped from the OTA output
* ------------------------------------------------------------------------------
XBFP outp bfp gfp pa bga pga vdda vss bootstrap
XBFN outn bfn gfn pa bga pga vdda vss bootstrap

* ------------------------------------------------------------------------------
* DAC switches, to refp (PMOS) and refn (NMOS) only
* ------------------------------------------------------------------------------
* PMOS 4 um, NMOS 2 um: 1.3 and 1.2 kohm at ss -20 C, tau 0.16 ns on a half of Cs
XMDAPP bap lupb refp vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDAPN bap ldn refn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDBPP bbp hupb refp vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDBPN bbp hdn refn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDANP ban ldnb refp vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDANN ban lup refn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDBNP bbn hdnb refp vdda sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u
XMDBNN bbn hup refn vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ------------------------------------------------------------------------------
* capacitor array: 0.125 pF units, top plates on the summing node
* ------------------------------------------------------------------------------
* Cf: two units per side; Cs half a and half b: one unit each
XCFP1 sump bfp cap_cmim w=9.08u l=9.08u
XCFP2 sump bfp cap_cmim w=9.08u l=9.08u
XCFN1 sumn bfn cap_cmim w=9.08u l=9.08u
XCFN2 sumn bfn cap_cmim w=9.08u l=9.08u
XCAP1 sump bap cap_cmim w=9.08u l=9.08u
XCBP1 sump bbp cap_cmim w=9.08u l=9.08u
XCAN1 sumn ban cap_cmim w=9.08u l=9.08u
XCBN1 sumn bbn cap_cmim w=9.08u l=9.08u

* ------------------------------------------------------------------------------
* wire and bottom-plate estimates
* ------------------------------------------------------------------------------
* summing nodes: Metal2 to the OTA inputs
CWSP sump vss 8f
CWSN sumn vss 8f
* bottom plates: MIM bottom plate to substrate, about 5% of the plate, plus wire
CWFP bfp vss 15f
CWFN bfn vss 15f
CWAP bap vss 8f
CWBP bbp vss 8f
CWAN ban vss 8f
CWBN bbn vss 8f

.ends mdac2_sc

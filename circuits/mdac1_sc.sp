* ==============================================================================
* mdac1_sc.sp - stage-1 switched-capacitor network, 1.5-bit MDAC
* ==============================================================================
* Flip-around MDAC, Cs = Cf = 0.5 pF per side. Both halves of Cs and Cf
* sample the input in ps; in pa, Cf closes around the OTA and each half of Cs
* goes to refp or refn. Half a follows comparator L and half b comparator H,
* so the zero level is one half on each reference.
* sump goes to the OTA's inverting input (the one of outp), sumn to the other.

.subckt mdac1_sc_devices vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn bfp bfn bap bbp ban bbn topip topin topfp topfn vdda vss

* ------------------------------------------------------------------------------
* input switches, bootstrapped (one gate generator drives Cf's, Csa's, Csb's)
* ------------------------------------------------------------------------------
* extra devices: the bootstrap's own switch size, on its gate node
XBIP vinp bfp gip ps bgs pgs topip botip ctlip midip vdda vss bootstrap_devices
XMIAP vinp gip bap vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMIBP vinp gip bbp vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XBIN vinn bfn gin ps bgs pgs topin botin ctlin midin vdda vss bootstrap_devices
XMIAN vinn gin ban vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u
XMIBN vinn gin bbn vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u

* ------------------------------------------------------------------------------
* summing-node resets to vcmi, opened by pse (bottom-plate sampling)
* ------------------------------------------------------------------------------
* 12 um: 210 ohm at ss -20 C with vcmi at 0.25 to 0.35 V, tau 0.25 ns on 1.2 pF
XMSP sump pse vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u
XMSN sumn pse vcmi vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u

* ------------------------------------------------------------------------------
* feedback switches, bootstrapped from the OTA output
* ------------------------------------------------------------------------------
XBFP outp bfp gfp pa bga pga topfp botfp ctlfp midfp vdda vss bootstrap_devices
XBFN outn bfn gfn pa bga pga topfn botfn ctlfn midfn vdda vss bootstrap_devices

* ------------------------------------------------------------------------------
* DAC switches, to refp (PMOS) and refn (NMOS) only
* ------------------------------------------------------------------------------
* PMOS 8 um: 650 ohm at ss -20 C (0.85 V source, gate at 0), tau 0.16 ns on a half of Cs
* NMOS 4 um: 600 ohm at ss -20 C (0.35 V source, gate at vdda), tau 0.15 ns
XMDAPP bap lupb refp vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMDAPN bap ldn refn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDBPP bbp hupb refp vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMDBPN bbp hdn refn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDANP ban ldnb refp vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMDANN ban lup refn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDBNP bbn hdnb refp vdda sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XMDBNN bbn hup refn vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* capacitor array: 0.125 pF units, top plates on the summing node
* ------------------------------------------------------------------------------
* Cf: four units per side; Cs half a and half b: two units each
XCFP1 sump bfp cap_cmim w=9.08u l=9.08u
XCFP2 sump bfp cap_cmim w=9.08u l=9.08u
XCFP3 sump bfp cap_cmim w=9.08u l=9.08u
XCFP4 sump bfp cap_cmim w=9.08u l=9.08u
XCFN1 sumn bfn cap_cmim w=9.08u l=9.08u
XCFN2 sumn bfn cap_cmim w=9.08u l=9.08u
XCFN3 sumn bfn cap_cmim w=9.08u l=9.08u
XCFN4 sumn bfn cap_cmim w=9.08u l=9.08u
XCAP1 sump bap cap_cmim w=9.08u l=9.08u
XCAP2 sump bap cap_cmim w=9.08u l=9.08u
XCBP1 sump bbp cap_cmim w=9.08u l=9.08u
XCBP2 sump bbp cap_cmim w=9.08u l=9.08u
XCAN1 sumn ban cap_cmim w=9.08u l=9.08u
XCAN2 sumn ban cap_cmim w=9.08u l=9.08u
XCBN1 sumn bbn cap_cmim w=9.08u l=9.08u
XCBN2 sumn bbn cap_cmim w=9.08u l=9.08u

.ends mdac1_sc_devices

* ------------------------------------------------------------------------------
* schematic view with wire and bottom-plate estimates
* ------------------------------------------------------------------------------
* The drawn stage 1 uses mdac1_sc_devices, whose wires come from its extraction.
.subckt mdac1_sc vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+ lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn vdda vss
Xdev vinp vinn sump sumn outp outn refp refn vcmi ps bgs pgs pse pa bga pga
+    lup lupb ldn ldnb hup hupb hdn hdnb gip gin gfp gfn bfp bfn bap bbp ban bbn topip topin topfp topfn
+    vdda vss mdac1_sc_devices
* summing nodes: Metal2 to the OTA inputs
CWSP sump vss 10f
CWSN sumn vss 10f
* bottom plates: MIM bottom plate to substrate, about 5% of the plate, plus wire
CWFP bfp vss 30f
CWFN bfn vss 30f
CWAP bap vss 15f
CWBP bbp vss 15f
CWAN ban vss 15f
CWBN bbn vss 15f

* bootstraps: boosted gate and boost capacitor top plate
CWGIP gip vss 10f
CWGIN gin vss 10f
CWGFP gfp vss 10f
CWGFN gfn vss 10f
CWTOPIP topip vss 5f
CWTOPIN topin vss 5f
CWTOPFP topfp vss 5f
CWTOPFN topfn vss 5f

.ends mdac1_sc

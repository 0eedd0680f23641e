* ==============================================================================
* bias.sp - beta-multiplier reference, OTA currents, vcmi and vcmc
* ==============================================================================

.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda vss

* beta multiplier, 10 uA at tt 27 C
Xm1      n1    n1    vss   vss  sg13_lv_nmos w=8u l=1u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ moderate inversion
Xm2      n2    n1    nr    vss  sg13_lv_nmos w=32u l=1u ng=4   ad=6.08p as=8.48p pd=33.52u ps=50.12u             $ four times m1
Xr1      nr    vss   vss   rppd w=1u l=27u b=0                                                                   $ about 7 kOhm, sets 10 uA from the m1 to m2 gate-source difference
Xm3      n1    n2    vdda  vdda sg13_lv_pmos w=8u l=2u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ as m4
Xm4      n2    n2    vdda  vdda sg13_lv_pmos w=8u l=2u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ long, so the mirrors hold at 0.4 to 0.8 V of drain

* start-up
* The weak pull-up raises st, and ms1 pulls the PMOS gates down until the loop runs. ms3 then
* carries a quarter of the reference, far more than the pull-up, so st sits at vss in operation.
Xms2     st    vss   vdda  vdda sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u            $ about 0.3 uA
Xms3     st    n1    vss   vss  sg13_lv_nmos w=2u l=1u ng=1    ad=0.68p as=0.68p pd=4.68u ps=4.68u               $ a quarter of m1, 2.5 uA against 0.3 uA
Xms1     n2    st    vss   vss  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u              $ only has to start the loop

* OTA currents, sourced into each OTA's ibias diode
Xmo1     ib1   n2    vdda  vdda sg13_lv_pmos w=8u l=2u ng=1    ad=2.72p as=2.72p pd=16.68u ps=16.68u             $ 10 uA to ota1
Xmo2     ib2   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ 5 uA to ota2
Xmo3     ib3   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2
Xmo4     ib4   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2
Xmo5     ib5   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2
Xmo6     ib6   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2
Xmo7     ib7   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2
Xmo8     ib8   n2    vdda  vdda sg13_lv_pmos w=4u l=2u ng=1    ad=1.36p as=1.36p pd=8.68u ps=8.68u               $ as mo2

* vcmi at 6/24 and vcmc at 14/24 of vdda
* A low-resistance string (15 kOhm) keeps the summing-node reset kicks below 10 mV of DC shift.
Xrd1     d1    vss   vss   rppd w=2u l=4.6u b=0                                                                  $ 625 Ohm unit
Xrd2     d2    d1    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd3     d3    d2    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd4     d4    d3    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd5     d5    d4    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd6     vcmi  d5    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd7     d7    vcmi  vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd8     d8    d7    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd9     d9    d8    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd10    d10   d9    vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd11    d11   d10   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd12    d12   d11   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd13    d13   d12   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd14    vcmc  d13   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd15    d15   vcmc  vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd16    d16   d15   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd17    d17   d16   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd18    d18   d17   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd19    d19   d18   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd20    d20   d19   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd21    d21   d20   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd22    d22   d21   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd23    d23   d22   vss   rppd w=2u l=4.6u b=0                                                                  $ unit
Xrd24    vdda  d23   vss   rppd w=2u l=4.6u b=0                                                                  $ unit

* decoupling
Xcmi1    vcmi  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 4 x 5 pF
Xcmi2    vcmi  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 5 pF
Xcmi3    vcmi  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 5 pF
Xcmi4    vcmi  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 5 pF
Xcmc1    vcmc  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 2 x 5 pF
Xcmc2    vcmc  vss   cap_cmim w=57.7u l=57.7u                                                                    $ 5 pF
.ends bias

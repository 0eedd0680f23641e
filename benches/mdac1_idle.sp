mdac1_idle: output common mode of the drawn stage 1 in the sample phase
* ==============================================================================
* mdac1_idle.sp - stage-1 idle output level
* ==============================================================================
.include $ROOT/circuits/bias.sp

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
Vdda    vdda   0      {vdd}
Vddd    vddd   0      {vddd}
Vcm     vcmx   0      0.6
Rcm     vcmx   vcm    25
Ccm     vcm    0      20p
Vrefp   refpx  0      0.85
Rrefp   refpx  refp   25
Crefp   refp   0      20p
Vrefn   refnx  0      0.35
Rrefn   refnx  refn   25
Crefn   refn   0      20p

* ------------------------------------------------------------------------------
* static sample phase
* ------------------------------------------------------------------------------
* ps and pse high, pa low; the input bootstraps are on (bottom plate
* released, pull-down off), the feedback ones are off and precharging.
* The DAC lines are all off: up low and its complement high, down low.
Rps     vddd   ps     100
Rpsb    0      psb    100
Rpse    vddd   pse    100
Rbgs    0      bgs    100
Rpgs    0      pgs    100
Rpa     0      pa     100
Rpab    vddd   pab    100
Rbga    vddd   bga    100
Rpga    vddd   pga    100
Rlup    0      lup    100
Rlupb   vddd   lupb   100
Rldn    0      ldn    100
Rldnb   vddd   ldnb   100
Rhup    0      hup    100
Rhupb   vddd   hupb   100
Rhdn    0      hdn    100
Rhdnb   vddd   hdnb   100

* ------------------------------------------------------------------------------
* input at vcm, bias
* ------------------------------------------------------------------------------
Vin     vinx   0      0.6
Rinp    vinx   vinp   25
Rinn    vinx   vinn   25
Xbias   ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcmi vcmc vdda 0 bias
.subckt ibload ib vss
Xd      ib     ib     vss    vss sg13_lv_nmos w=3u l=2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
.ends ibload
Xl2 ib2 0 ibload
Xl3 ib3 0 ibload
Xl4 ib4 0 ibload
Xl5 ib5 0 ibload
Xl6 ib6 0 ibload
Xl7 ib7 0 ibload
Xl8 ib8 0 ibload

* ------------------------------------------------------------------------------
* stage under test, loaded by the stage-2 sampling capacitors
* ------------------------------------------------------------------------------
Xdut    vinp vinn outp outn refp refn vcm vcmi ib1 ps psb pse bgs pgs pa pab bga pga
+       lup lupb ldn ldnb hup hupb hdn hdnb vdda 0 mdac1
XCLP    ldp    outp   cap_cmim w=20u l=20u
XCLN    ldn2   outn   cap_cmim w=20u l=20u
Rldp    ldp    vcmi   1k
Rldn2   ldn2   vcmi   1k

.control
op
let ocm_mv = 1e3*(0.5*(v(outp)+v(outn)) - v(vcm))
let odiff_mv = 1e3*(v(outp)-v(outn))
echo "ocm_mv = $&ocm_mv"
echo "odiff_mv = $&odiff_mv"
.endc
.end

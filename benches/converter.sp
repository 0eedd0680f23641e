ROAN converter, 64-sample full-scale ramp at 20 MS/s
* ==============================================================================
* converter.sp - whole converter from the operating point
* ==============================================================================
.include $ROOT/circuits/mdac.sp
.include $ROOT/circuits/stage.sp
.include $ROOT/circuits/flash.sp
.include $ROOT/circuits/roan.sp
.csparam vdda_v={vdd}
.csparam vddd_v={vddd}

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFP refp_src 0 0.85
VREFN refn_src 0 0.35
VVCM  vcm_src  0 0.6
RREFP refp_src refp 25
RREFN refn_src refn 25
RVCM  vcm_src  vcm  25

* ------------------------------------------------------------------------------
* clock and staircase input through their source resistances
* ------------------------------------------------------------------------------
* The clock is a PWL with every corner listed. A PULSE source lost the
* breakpoint at the end of one edge at these tolerances, and the phase
* generator was then solved inside a single 0.4 ns step.
.include $ROOT/tests/cases/ramp64.inc
RCLK clk_src clk 50
RINP vsp vinp 50
RINN vsn vinn 50

* ------------------------------------------------------------------------------
* converter
* ------------------------------------------------------------------------------
XADC vinp vinn refp refn vcm clk vdda vddd 0
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15 raw16 raw17
+ roan

.save v(clk) v(vsp) v(vsn) v(vcm)
+ v(xadc.sh1) v(xadc.stb1) v(xadc.sh2) v(xadc.stb2)
+ v(xadc.o1p) v(xadc.o1n) v(xadc.p2e)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17)
+ i(VDDA) i(VDDD) i(VVCM)

* 2 warm-up cycles, 64 samples, 6 cycles for the pipeline and the logic.
* Two warm-up cycles gave the same 64 codes as four at tt and ss.
* The whole converter runs at reltol 1e-3, trtol 20 and a 2 ns step limit,
* not the sign-off's reltol 1e-4 and trtol 7, which take about three times
* the Newton iterations. Over 300 ns at tt (extracted stage 1) the stage-1
* residues at the end of amplify agree within 12 uV between the two from
* the third cycle on. The clock guard in the post refuses any run whose
* steps skip a clk edge.
* trtol 50 took 27% fewer iterations, but the run then stopped with
* "timestep too small" on refp within 2 ns after a clk edge (tt at 0.556
* and 0.631 us, ss at 0.732 us): a Newton step left a NaN that ngspice
* carried down to steps of 2.5e-21 s. At 0.556 us stb2 was rising and stb1
* falling.
* Every node has 10 Gohm to ground (rshunt), which leaks 0.06 nA at 0.6 V,
* 1.5 uV on a held stage-1 sample. With it, gmin stepping finds the DC
* operating point (about 30 s at tt), and the run starts from it rather
* than from a pseudo-transient.
.options reltol=1e-3 trtol=20 klu rshunt=1e10
.tran 0.1n 3.6u 0 2n

.control
set wr_singlescale
set wr_vecnames
run

* power over the 64 samples (clk falling edges 2 to 66)
meas tran idda avg i(VDDA) from=130n to=3330n
meas tran iddd avg i(VDDD) from=130n to=3330n
let power_mw = -1e3 * (vdda_v * idda + vddd_v * iddd)
echo "power_mw = $&power_mw"

* vcm pin load (no OTA node may hang on it)
meas tran ivcm_avg avg i(VVCM) from=130n to=3330n
meas tran ivcm_max max i(VVCM) from=130n to=3330n
meas tran ivcm_min min i(VVCM) from=130n to=3330n
let vcm_current_avg_ua = 1e6 * ivcm_avg
let vcm_current_peak_ua = 1e6 * max(abs(ivcm_max), abs(ivcm_min))
echo "vcm_current_avg_ua = $&vcm_current_avg_ua"
echo "vcm_current_peak_ua = $&vcm_current_peak_ua"

wrdata converter.dat v(clk) v(vsp) v(vsn)
+ v(xadc.sh1) v(xadc.stb1) v(xadc.sh2) v(xadc.stb2)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
+ v(raw9) v(raw10) v(raw11) v(raw12) v(raw13) v(raw14) v(raw15) v(raw16) v(raw17)
wrdata residue.dat v(xadc.o1p) v(xadc.o1n) v(xadc.p2e)
echo "warmup = 2" > converter.cfg
echo "samples = 64" >> converter.cfg
.endc
.end

# ROAN

ROAN is a 10-bit, 20 MS/s pipeline ADC hard macro on IHP SG13G2 at 1.2 V, for
the IF receive path of a radio SoC. It carries the published 1.5-bit-per-stage
pipeline from 1.8 V, 0.18 um to a 1.2 V supply. Eight 1.5-bit MDAC stages and a
2-bit flash resolve 18 raw bits, and the correction logic aligns them in time
and adds them with one bit of overlap per stage. The input is fully
differential, 1.0 Vpp full scale around vcm = 0.6 V, with refp = 0.85 V and
refn = 0.35 V. 1 LSB is 0.977 mV.

```
  vinp,vinn ─►[stage 1]─►[stage 2]─►[stage 3]─► ··· ─►[stage 8]─►[flash]
                 │2          │2         │2                │2        │2
                 └───────────┴──────────┴── raw[17:0] ────┴─────────┘
                                               │
  clk ─►[phasegen]─► p1 p1e p2 p2e       [roan_correct]─► code[9:0], valid
  [bias]─► ib1..ib8, vcmi, vcmc      refp,refn,vcm ─►[ladder, refdecap]
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices.
Stage 1 (ota1 with its CMFB, the bootstrapped switches, the summing-node and
DAC switches and the common-centroid MIM array) is drawn by a klayout.db
script (layout/mdac1.py, described in doc/mdac1_layout.rst), and its
capacitance-only extraction is what the stage-1 benches and the converter
simulate. Every other block is simulated from its schematic with junction
areas and estimated wire loads.

## 1 Results

The table below gives every row of the sign-off configuration with its worst
figure over the runs of its bench, from `signoff run signoff/roan.toml` in the
CI run (`make check` on a clean clone, 8 cores) of revision 3d3dd9b, at the corner,
temperature or mismatch sample named under Where. The Netlist column says what
was simulated: layout means that the stage-1 MDAC in that bench is the
capacitance-only extraction of the drawn mdac1 (settling, psrr and converter),
and schematic that every block is simulated from its schematic with junction
areas and estimated wire loads. The sign-off prints "schematic" for the rows
of those benches because their locked rows name no cell, but the run's
netlist holds the extraction of mdac1, or in ota_loop that of mdac1_core
(the differential loops; the stage-1 common-mode loop is opened between
ota1's core and its CMFB, which the drawn core does not expose, so it runs
on the schematic leaves). Rows that are not met are listed in
signoff/pending with their reasons.

| Row | Bench | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|---|
| function_typical | converter | at most 1.5 | 0.9921 | LSB | tt | layout (mdac1) | met |
| ramp | converter | at most 1.5 | 1.245 | LSB | ff | layout (mdac1) | met |
| power | converter | at most 14 | 4.98853 | mW | tt | layout (mdac1) | met |
| agreement | converter | at most 2 |  | LSB |  |  | not measured (pending) |
| settling | settling | at most 0.25 | 0.0329728 | LSB | tt temp=-20 | layout (mdac1) | met |
| ota_gain | ota_loop | at least 72 | 72.9422 | dB | ff temp=85 | layout (mdac1_core) | met |
| ota_phase_margin | ota_loop | at least 60 | 76.351 | deg | ff temp=85 | layout (mdac1_core) | met |
| psrr | psrr | at most 0.5 | 0.0424894 | LSB | ff | layout (mdac1) | met |
| ota2_phase_margin | ota_loop | at least 60 | 76.1243 | deg | ff temp=85 | layout (mdac1_core) | met |
| cm_phase_margin | ota_loop | at least 45 | 71.5862 | deg | ff temp=85 | layout (mdac1_core) | met |
| bias_startup | startup | at most 10 | 0.180955 | us | ss temp=-20 | schematic | met |
| sndr | model | at least 55 |  | dB |  |  | not measured (pending) |
| sndr_stretch | model | at least 58 |  | dB |  |  | (stretch) not measured |
| rate_40msps | converter40 | at most 1.5 |  | LSB |  |  | (stretch) not measured |
| logic_bench | logic_bench | at most 0 |  |  |  |  | not measured (pending) |
| logic_reset | logic_reset | at most 0 |  |  |  |  | not measured (pending) |
| logic_setup_slack | logic_flow | at least 0 |  | ns |  |  | not measured (pending) |
| logic_hold_slack | logic_flow | at least 0 |  | ns |  |  | not measured (pending) |
| logic_route | logic_flow | at most 0 |  |  |  |  | not measured (pending) |
| ota_loop_bw | ota_loop | at least 90 | 106.325 | MHz | ss temp=85 | layout (mdac1_core) | met |
| ota2_loop_bw | ota_loop | at least 90 | 98.2289 | MHz | ss temp=85 | layout (mdac1_core) | met |
| ota2_gain | ota_loop | at least 72 | 72.6849 | dB | ss temp=85 | layout (mdac1_core) | met |
| ota3_phase_margin | ota_loop | at least 60 | 79.9349 | deg | ff temp=85 | layout (mdac1_core) | met |
| ota_gain_margin | ota_loop | at least 6 | 7.29948 | dB | ff temp=-20 | layout (mdac1_core) | met |
| ota1_cm_level | ota_loop | at least -10, at most 10 | 4.46467 | mV | ss temp=85 | layout (mdac1_core) | met |
| ota2_cm_level | ota_loop | at least -10, at most 10 | 3.09951 | mV | ff temp=85 | layout (mdac1_core) | met |
| settling_mismatch | settling | at most 0.25 | 0.0352256 | LSB | tt sample 2 | layout (mdac1) | met |
| psrr_mismatch | psrr | at most 0.5 | 0.0443939 | LSB | tt sample 1 | layout (mdac1) | met |
| comparator_threshold | comparator | at most 50 | 7.6875 | mV | ss | schematic | met |
| comparator_threshold_mismatch | comparator | at most 50 | 40.0625 | mV | tt sample 2 | schematic | met |
| comparator_undecided | comparator | at most 0 | 0 |  | tt | schematic | met |
| comparator_decision | comparator | at most 0.5 | 0.672898 | ns | ss | schematic | missed (pending) |
| comparator_dac_wrong | comparator | at most 100 | 4.58039 | mV | tt | schematic | met |
| comparator_q_hold | comparator | at most 0 | 0 |  | tt | schematic | met |
| switch_boot_resistance | switches | at most 200 | 72.03506 | ohm | ss | schematic | met |
| switch_sum_tau | switches | at most 0.3 | 0.2218077 | ns | ss | schematic | met |
| switch_dac_tau | switches | at most 0.3 | 0.1705223 | ns | ss | schematic | met |
| switch_cmfb_tau | switches | at most 0.3 | 0.2020323 | ns | ss | schematic | met |
| switch_comparator_tau | switches | at most 0.3 | 0.2369489 | ns | ss | schematic | met |
| bootstrap_stress | stress | at most 1.32 | 1.308841 | V | ff | schematic | met |
| phase_gap_min | phasegen | at least 0.5 | 0.67565 | ns | ff | schematic | met |
| phase_gap_max | phasegen | at most 1.5 | 1.119705 | ns | ss | schematic | met |
| phase_early_min | phasegen | at least 0.3 | 0.361376 | ns | ff | schematic | met |
| phase_early_max | phasegen | at most 0.6 | 0.48285 | ns | ss | schematic | met |

### 1.1 CPU time

CI must finish within 120 minutes of wall time on a machine that may have
only 2 cores, so `make check` must stay within 150 CPU-minutes for the rows
that exist now, and within 200 once the model, the logic flow and the
40 MS/s run are in. .ci/run prints the whole run's wall and CPU time (user
plus system time of every process, from /usr/bin/time) at its end: 1718 s
and 124.5 CPU-minutes in the CI run of 3d3dd9b on an 8-core machine (`nproc`
8), within the 150, with nothing else running on the machine.

The table below gives each bench's runs in that CI run, with the minutes
from the first to the last file of each run's folder (a run's folder is
written when the run starts). ngspice runs on one thread, and the benches
sum to about 123 minutes against the 124.5 CPU-minutes of the whole run. A
row's cost is its bench's, shared with the other rows of that bench.

| Bench | Rows | Runs | Minutes a run | Minutes in all |
|---|---|---|---|---|
| converter | function_typical, ramp, power | 3 | tt 23.4, ss 25.4, ff 22.3 | 71.1 |
| ota_loop | the eleven ota and cm rows | 6 (3 corners, 2 temperatures) | 1.4 to 4.0 | 14.6 |
| ota_loop for the planted fault | ota2_phase_margin | 6 | 1.3 to 2.5 | 11.8 |
| psrr | psrr, psrr_mismatch | 6 (3 corners, 3 mismatch samples) | 1.4 to 1.8 | 9.1 |
| settling | settling, settling_mismatch | 9 (3 corners, 2 temperatures, 3 mismatch samples) | 0.7 to 0.9 | 6.8 |
| comparator | the six comparator rows | 6 (3 corners, 3 mismatch samples) | 0.7 to 0.8 | 4.6 |
| phasegen | the four phase rows | 3 | 0.6 to 0.8 | 2.0 |
| stress | bootstrap_stress | 3 | 0.4 | 1.2 |
| switches | the five switch rows | 3 | 0.2 to 0.5 | 1.1 |
| startup | bias_startup | 6 | under 0.1 | 0.3 |
| mdac1.toml | DRC, LVS, extraction, mdac1_idle_cm, the layout fault | 3 for mdac1_idle | under 0.1 | 0.5 (DRC 13 s, LVS 4 s, extraction 4 s, mdac1_idle 8 s, fault 4 s) |

The converter on the extracted stage 1 takes most of it (71.1 of the 123
minutes above). It runs at reltol 1e-3 and trtol 20 with KLU and two
warm-up cycles. About three quarters of its time points fall in the 3 ns
after each clk edge, where the phase generator, the bootstraps and 19
comparator latches switch one after the other, and the extraction holds 387
devices for the 122 of the schematic stage 1. The attempts that cut CI from
the 264.5 CPU-minutes of the CI run of 8b5b901 are in doc/design_notes.rst
(section 1.4). That run was on a slower machine, where the same comparator,
settling and psrr decks took about twice the CPU time that they take here.
The first CI run on this machine, of 59fa5f8, took 107.2 CPU-minutes, and
each converter run has taken about 3 minutes more since the change to DC
operating points in 9ec39e4. A 2-core machine of the slower kind would need
about 250 CPU-minutes, about 125 minutes of wall time, which is over CI's
stop of 120.

## 2 Use

The project needs the `signoff` command (the sign-off tool of this design
flow), ngspice, Icarus Verilog, Python 3 with NumPy and the klayout module, make,
and the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk). Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

The main job converts a 64-sample full-scale ramp on the whole converter at
typical, and prints the codes (build/signoff/roan.sim.converter/spec/converter/tt/codes.txt)
and the error:

    make converter

The converter's clock and ramp are PWL sources in tests/cases/ramp64.inc,
which tests/cases/gen_ramp.py writes (`make tests/cases/ramp64.inc`). The
clock lists every corner of its edges, because a PULSE clock lost the
breakpoint at the end of an edge at the converter deck's tolerances. The
converter, settling and psrr runs pass a clock guard (post/clock_guard.py),
which refuses a run with a time step over 0.2 ns within 2.5 ns after any
clk edge, or with a comparator strobe (stb1, stb2) that does not rise after
its short (sh1, sh2) once in every other half period.

Every bench starts from a DC operating point: Newton iteration, then gmin
and source stepping, with ngspice's pseudo-transient fallback off, so a
point that is not found stops the run and voids its figures rather than
leaving a node floating or unsettled. The converter, settling, psrr,
phasegen, stress and switches decks have 10 Gohm from every node to ground
(0.06 nA at 0.6 V), which gives nodes with almost no DC path of their own,
such as the boost-capacitor plates, the path that the search needs.

The tests (the project's own tests, then `signoff run` on each configuration
in signoff/, then the pending list):

    make check

One bench at one corner while designing:

    make bench BENCH=settling CORNER=ss

The drawn stage 1 is built from its script into build/layout (`make layout`,
which `make check` runs before the sign-off), and the block benches run at
the crossings of the supply, temperature and passive ranges with `make
crossings`, which rewrites crossings/record.txt.

## 3 Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| circuits/ | One block a file: bootstrap, ota1, ota2, comparator, mdac1_sc, mdac2_sc, mdac3_sc, phasegen, ladder, bias, refdecap, the drawn cells' views mdac1_core and mdac1, and the levels above (mdac, stage, flash, roan) |
| layout/ | Layout script of the drawn stage 1 (`make layout` writes build/layout/mdac1_core.gds and mdac1.gds) |
| benches/ | ngspice decks: converter, settling, ota_loop, psrr, startup, comparator, switches, stress, phasegen, the stage-1 testbench that settling and psrr share, the drawn stage's own mdac1_idle, taps and dip, which run by hand from the crossings configuration, and tapload, which checks the comparator bench's stand-in for the other comparators' tap load |
| rtl/ | Correction logic (SystemVerilog) |
| post/ | Converter post step (raw bits at the logic's capture edges, RTL in Icarus, error and codes) and the clock guard of the converter, settling and psrr runs |
| signoff/ | Sign-off configurations (roan.toml of kind models, mdac1.toml of kind analog for the drawn stage), the locked limits copy and the pending list |
| crossings/ | Configuration of the block benches at the crossings of the ranges, run by `make crossings` outside CI, and its record |
| tests/ | Tests of the post step, the clock guard and the logic, planted faults, and in tests/cases the converter's clock and ramp with their generator |
| doc/ | Design review, design notes, the drawn stage 1 and its layout plot with the plot's generator |

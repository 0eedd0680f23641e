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
figure over the runs of its bench, on the schematic netlists with junction
areas and estimated wire loads (no layout is extracted yet), at the corner
and temperature named under Where. The rows of the converter, settling and
psrr benches come from `signoff sim` of each bench on this revision, with
its PWL clocks, clock guard and 200 ns pseudo-transient start, at the
corners and samples that the Status column names. The other rows come from `signoff run
signoff/roan.toml` (`make check`) on revision fa971cc, whose benches differ
from these only in the 2 us pseudo-transient start. Rows that are not met
are listed in signoff/pending with their reasons.

| Row | Bench | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| function_typical | converter | at most 1.5 | 0.5948 | LSB | tt | met on the schematic |
| ramp | converter | at most 1.5 | 0.5948 | LSB | tt, ff | met on the schematic |
| power | converter | at most 14 | 4.9414 | mW | tt | met on the schematic |
| agreement | converter | at most 2 |  | LSB |  | not measured |
| settling | settling | at most 0.25 | 0.0010752 | LSB | tt temp=85 | met on the schematic at tt and ss 85 C, not yet run at ss -20 C and ff |
| ota_gain | ota_loop | at least 72 | 73.714 | dB | ff temp=85 | met on the schematic |
| ota_phase_margin | ota_loop | at least 60 | 76.744 | deg | ss temp=-20 | met on the schematic |
| psrr | psrr | at most 0.5 | 0.013767 | LSB | ss | met on the schematic at tt and ss, not yet run at ff |
| ota2_phase_margin | ota_loop | at least 60 | 75.69 | deg | ss temp=85 | met on the schematic |
| cm_phase_margin | ota_loop | at least 45 | 78.196 | deg | ff temp=85 | met on the schematic |
| bias_startup | startup | at most 10 | 0.18335 | us | ss temp=85 | met on the schematic |
| sndr | model | at least 55 |  | dB |  | not measured |
| sndr_stretch | model | at least 58 |  | dB |  | not measured (stretch) |
| rate_40msps | converter40 | at most 1.5 |  | LSB |  | not measured (stretch) |
| logic_bench | logic_bench | at most 0 |  |  |  | not measured |
| logic_reset | logic_reset | at most 0 |  |  |  | not measured |
| logic_setup_slack | logic_flow | at least 0 |  | ns |  | not measured |
| logic_hold_slack | logic_flow | at least 0 |  | ns |  | not measured |
| logic_route | logic_flow | at most 0 |  |  |  | not measured |
| ota_loop_bw | ota_loop | at least 90 | 112.53 | MHz | ss temp=-20 | met on the schematic |
| ota2_loop_bw | ota_loop | at least 90 | 99.567 | MHz | ss temp=-20 | met on the schematic |
| ota2_gain | ota_loop | at least 72 | 73.095 | dB | ss temp=85 | met on the schematic |
| ota3_phase_margin | ota_loop | at least 60 | 77.599 | deg | ss temp=-20 | met on the schematic |
| ota_gain_margin | ota_loop | at least 6 | 4.152 | dB | ff temp=-20 | missed on the schematic |
| ota1_cm_level | ota_loop | at least -10, at most 10 | 4.2926 | mV | ss temp=85 | met on the schematic |
| ota2_cm_level | ota_loop | at least -10, at most 10 | 3.0173 | mV | ff temp=85 | met on the schematic |
| settling_mismatch | settling | at most 0.25 | 0.019251 | LSB | tt sample 3 | met on the schematic |
| psrr_mismatch | psrr | at most 0.5 | 0.097862 | LSB | tt sample 3 | met on the schematic |
| comparator_threshold | comparator | at most 50 | 5.1875 | mV | ss | met on the schematic |
| comparator_undecided | comparator | at most 0 | 0 |  | tt | met on the schematic |
| comparator_decision | comparator | at most 0.5 | 0.65477 | ns | ss | missed on the schematic |
| comparator_dac_wrong | comparator | at most 100 | 4.7086 | mV | tt | met on the schematic |
| comparator_q_hold | comparator | at most 0 | 0 |  | tt | met on the schematic |
| switch_boot_resistance | switches | at most 200 | 72.032 | ohm | ss | met on the schematic |
| switch_sum_tau | switches | at most 0.3 | 0.40925 | ns | ss | missed on the schematic |
| switch_dac_tau | switches | at most 0.3 | 0.17052 | ns | ss | met on the schematic |
| switch_cmfb_tau | switches | at most 0.3 | 1.1776 | ns | ss | missed on the schematic |
| switch_comparator_tau | switches | at most 0.3 | 0.23696 | ns | ss | met on the schematic |
| bootstrap_stress | stress | at most 1.32 | 1.3087 | V | ff | met on the schematic |
| phase_gap_min | phasegen | at least 0.5 | 0.67572 | ns | ff | met on the schematic |
| phase_gap_max | phasegen | at most 1.5 | 1.1192 | ns | ss | met on the schematic |
| phase_early_min | phasegen | at least 0.3 | 0.36175 | ns | ff | met on the schematic |
| phase_early_max | phasegen | at most 0.6 | 0.48304 | ns | ss | met on the schematic |

The phasegen rows were measured by the same bench and corners in a run of the
phase generator rows alone, after the full run had stopped on a configuration
error in them (their deck uses vddd only, which the rows now state).

### 1.1 CPU time

CI must finish within 120 minutes of wall time on a machine that may have
only 2 cores, so `make check` must stay within 150 CPU-minutes for the rows
that exist now. The table below gives each bench's runs in `make check`
(corners times temperatures, mismatch samples, and the planted fault's
reruns of ota_loop at every corner and temperature) and its CPU time. A run's
time is the user plus system time of `signoff sim` with one core, measured
at tt with /usr/bin/time on an 8-core machine (`nproc` 8) that other jobs
shared, which spreads repeated runs by up to 20%.

| Bench | Rows | Runs | CPU-min a run | CPU-min in make check |
|---|---|---|---|---|
| converter | function_typical, ramp, power, agreement | 3 | 37.1 tt, 37.8 ss, 35.5 ff | 110 |
| settling | settling, settling_mismatch | 9 | 3.5 (ss, 85 C) | 31 |
| psrr | psrr, psrr_mismatch | 6 | 6.0 (ss) | 36 |
| comparator | comparator_threshold, comparator_undecided, comparator_decision, comparator_dac_wrong, comparator_q_hold | 3 | 4.5 | 13.4 |
| phasegen | phase_gap_min, phase_gap_max, phase_early_min, phase_early_max | 3 | 2.8 | 8.4 |
| stress | bootstrap_stress | 3 | 1.6 | 4.9 |
| switches | switch_boot_resistance, switch_sum_tau, switch_dac_tau, switch_cmfb_tau, switch_comparator_tau | 3 | 0.76 | 2.3 |
| ota_loop | ota_gain, ota_phase_margin, ota2_phase_margin, cm_phase_margin, ota_loop_bw, ota2_loop_bw, ota2_gain, ota3_phase_margin, ota_gain_margin, ota1_cm_level, ota2_cm_level | 6 and 6 fault reruns | 0.24 | 2.9 |
| startup | bias_startup | 6 | 0.09 | 0.6 |
| unit tests | | 1 | 0.8 | 0.8 |
| total | | | | 211 |

The total is over the 150 CPU-minutes that CI allows, and the converter
takes most of it. The settling and psrr benches went from 8.5 and 17
CPU-minutes a run to 3.5 and 6.0, and the 200 ns pseudo-transient start
took the comparator bench from 7.1 to 4.5 and the switches from 2.0 to
0.76 CPU-minutes at tt.

The converter runs 74 clock cycles at reltol 1e-3 and trtol 20, and about
70% of its 194 time points a cycle fall in the 3 ns after each
clk edge, where the phase generator, the bootstraps and 19 comparator
latches switch one after the other. About a quarter of its time points are
rejected. They are truncation-error rejections, not Newton failures, as a
330 ns run took the same 7911 iterations with itl4 at 10 and at 40, and the
step cuts that follow them gather in the same windows after the edges. trtol 7 instead of 20 raised
both the accepted (1273 to 2090) and the rejected points (474 to 842) of
that run. The PWL clock costs nothing against the PULSE clock (the same 7911
iterations), KLU had saved 12% on a 13-cycle run, and the 200 ns
pseudo-transient start saved 10% at ss (42.2 to 37.8 CPU-minutes).

## 2 Use

The project needs the `signoff` command (the sign-off tool of this design
flow), ngspice, Icarus Verilog, Python 3 with NumPy, make, and the IHP SG13G2
kit under `PDK_ROOT` (default /opt/pdk). Only a `signoff run` whose last line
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

The tests (the project's own tests, then `signoff run` on each configuration
in signoff/, then the pending list):

    make check

One bench at one corner while designing:

    make bench BENCH=settling CORNER=ss

## 3 Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| circuits/ | One block a file: bootstrap, ota1, ota2, comparator, mdac1_sc, mdac2_sc, mdac3_sc, phasegen, ladder, bias, refdecap, the drawn cells' views mdac1_core and mdac1, and the levels above (mdac, stage, flash, roan) |
| layout/ | Layout script of the drawn stage 1 (`make layout` writes build/layout/mdac1_core.gds and mdac1.gds) |
| benches/ | ngspice decks: converter, settling, ota_loop, psrr, startup, comparator, switches, stress, phasegen, the stage-1 testbench that settling and psrr share, the drawn stage's own mdac1_idle, and taps and dip, which run by hand from the crossings configuration |
| rtl/ | Correction logic (SystemVerilog) |
| post/ | Converter post step (raw bits at the logic's capture edges, RTL in Icarus, error and codes) and the clock guard of the converter, settling and psrr runs |
| signoff/ | Sign-off configurations (roan.toml of kind models, mdac1.toml of kind analog for the drawn stage), the locked limits copy and the pending list |
| crossings/ | Configuration of the block benches at the crossings of the ranges, run by `make crossings` outside CI, and its record |
| tests/ | Tests of the post step, the clock guard and the logic, planted faults, and in tests/cases the converter's clock and ramp with their generator |
| doc/ | Design review, design notes, the drawn stage 1 and its layout plot with the plot's generator |

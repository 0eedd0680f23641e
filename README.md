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

This is a first cut on transistors. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, simulated from its schematic with junction
areas and estimated wire loads. Nothing is drawn yet.

## 1 Results

The table below gives every row of the sign-off configuration with its worst
figure over the runs of its bench. Each figure comes from `signoff run
signoff/roan.toml` (`make check`) on this revision, on the schematic netlists
with junction areas and estimated wire loads (no layout is extracted yet), at
the corner and temperature named under Where. Rows that are not met are listed
in signoff/pending with their reasons.

RESULTS_TABLE

The whole-converter run at tt takes CONV_CPU of CPU (CONV_DETAIL). The
converter bench allows 90 minutes a run. The whole of `make check` took
CI_TIME on an 8-core machine.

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

The tests (the project's own tests, then `signoff run` on each configuration
in signoff/, then the pending list):

    make check

One bench at one corner while designing:

    make bench BENCH=settling CORNER=ss

## 3 Files

The sources are arranged as follows.

| Path | Contents |
|---|---|
| circuits/ | One block a file: bootstrap, ota1, ota2, comparator, mdac1_sc, mdac2_sc, mdac3_sc, phasegen, ladder, bias, refdecap, and the levels above (mdac, stage, flash, roan) |
| benches/ | ngspice decks: converter, settling, ota_loop, psrr, startup, comparator, switches, stress, phasegen |
| rtl/ | Correction logic (SystemVerilog) |
| post/ | Converter post step: raw bits at the logic's capture edges, RTL in Icarus, error and codes |
| signoff/ | Sign-off configuration, the locked limits copy and the pending list |
| tests/ | Tests of the post step and the logic, and planted faults |
| doc/ | Design review and design notes |

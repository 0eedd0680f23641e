==============================
ROAN design review of the plan
==============================

1 Findings
==========

The plan was reviewed against the requirements before design work. Each
finding below came with a failing case and was fixed in the plan before the
first circuit was drawn.
The last column names the row or run of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - At ss, 1.14 V, -20 C a transmission gate passing 0.6 V is near cut-off
       (Vgs 0.54 V, Vsg 0.60 V against 0.66 to 0.70 V of threshold with body
       effect). A DAC zero switch to vcm would be 10 to 20 kohm and leave 2.7
       LSB after 22 ns, and a feedback switch of that kind costs 20 degrees of
       phase margin.
     - The DAC zero level drives one half of Cs to refp and the other to refn.
       Input and feedback switches are bootstrapped. Switches at mid-rail that
       need not be fast are long-channel transmission gates.
     - Rows switch_boot_resistance, switch_sum_tau, switch_dac_tau,
       switch_cmfb_tau and switch_comparator_tau (switches bench) at every
       corner, ss -20 C among them; settling and ota_loop rows at -20 C.
   * - R2
     - major
     - At an input common mode of 0.55 V a four-input StrongARM's thresholds
       move from +-125 mV to about +-220 mV, beyond the 1.5-bit redundancy with
       a 2 sigma offset (vin = +0.27 V gives code 767 for 788).
     - The comparator samples its input and threshold on capacitors, so its
       pair sits at vcmc whatever the input common mode.
     - Rows comparator_threshold and comparator_threshold_mismatch (taps
       bench: all 16 stage comparators and the 3 flash comparators on the
       ladder, input common mode 0.55 and 0.65 V, every corner and three
       fixed-seed mismatch samples).
   * - R3
     - major
     - A two-pole loop at 60 degrees needs 8.3 tau to settle to 10 bits, not
       6.9. With 20.9 ns at 55% duty and 0.8 V of initial error, a 60 MHz loop
       leaves 0.37 to 0.64 LSB against 0.25 LSB.
     - beta*fu of at least 90 MHz at every corner, 130 MHz at tt, with Cc and
       gm1 raised together.
     - Locked row settling, from the settling bench at 55% duty with the
       worst preceding sample, at -20 and 85 C.
   * - R4
     - major
     - At +-0.5 V every stage's error peaks on the same codes. Stages 2 to 8
       add 0.37 LSB, and the ladder's 2.5 uA through 25 ohm shortens VR by 125
       uV, for 1.65 LSB in all against 1.5.
     - Settling held below 0.1 LSB, stages 2 to 8 budgeted as a geometric
       sum, ladder of 400 kohm or more.
     - Locked ramp row at every corner; the converter post prints the error at
       both ends of the ramp (error_low_lsb, error_high_lsb).
   * - R5
     - major
     - In the idle phase a 1 mV offset saturates the OTA's second stage. A
       reset to the vcm pin then carries 1 to 2 mA and moves vcm by 25 to 55 mV
       for the stages that are amplifying.
     - Idle-phase shorts of the folded-stage outputs and of the outputs inside
       each OTA. No OTA node connects to the vcm pin.
     - Row settling_mismatch (three fixed-seed mismatch samples); the
       converter bench prints the vcm pin's current.
   * - R6
     - major
     - At ff, 1.26 V, a pin at 0.90 V boosts the switch gate to 2.0 V, so an
       uncascoded pull-down sees the kit's minimum BVDSS. An input driven to
       vdda takes the node to about 2.4 V.
     - Every device from the boosted node to ground is cascoded with its gate
       at vdda. Gate-to-bulk above the supply only on the switch while its
       channel is inverted.
     - Row bootstrap_stress (stress bench, input pins at both rails, every
       corner with ff 1.26 V 85 C among them).
   * - R7
     - major
     - The plan's CPU budget left out runs and faults, and the sum of 320 to
       400 CPU-minutes would pass CI's stop on 2 cores.
     - A CPU table of every run and fault, about 185 CPU-minutes, no fault on
       the converter rows.
     - The converter's CPU time at tt and the whole CI run's time are recorded
       in the README.
   * - R8
     - minor
     - The folded stage's noise factor is about 3.5, so OTA noise is about
       240 uV and SNDR has only 0.5 dB over the 58 dB stretch row.
     - Cc raised to 0.8 pF with gm1 at fixed beta*fu.
     - The model's noise estimate from .noise (the model is not built yet and
       stands in signoff/pending).
   * - R9
     - minor
     - A decision that arrives after phi2 rises leaves the old decision on the
       DAC, which first drives the old reference.
     - DAC switches close only once the StrongARM has decided, break before
       make. The latch copy serves the logic only.
     - Rows comparator_dac_wrong and comparator_q_hold (comparator bench at
       0.1 mV overdrive, every corner); dac_delay_ns is printed.
   * - R10
     - minor
     - The bias may take 10 us after power-up, the CMFB many cycles, and a
       clock stop lets held nodes leak, while valid would rise five cycles
       after reset.
     - valid rises 256 cycles after reset, and rst_n is required after
       power-up and after any clock stop.
     - Correction logic's valid counter (Icarus test of the logic); the reset
       test and the converter run from a supply ramp are not built yet and
       stand in signoff/pending.

2 Second review
===============

A second review of the plan found the two cases below. Both held for the
plan as it was written.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - major
     - The plan extracts ota1 and mdac1_sc as two leaves and joins them in a
       schematic, so the summing-node and output wires between them are in
       no netlist. 1 fF from an output wire to its summing node on each side
       carries 0.25 fC at full residue onto Cf = 0.5 pF, which is 0.5 LSB at
       the input against 0.20 LSB of budget for gain and ratio.
     - The joined mdac1 is drawn and checked by LVS as one cell, and its whole
       extraction is simulated in the settling, psrr and converter benches.
       ota_loop opens the drawn mdac1_core at the OTA's output pins (T1).
     - settling, psrr and converter simulate the extraction of mdac1, and
       the differential loops of ota_loop that of mdac1_core. The stage-1
       common-mode loop of ota_loop is opened between ota1's core and its
       CMFB, which the drawn core does not expose, so it runs on the
       schematic leaves.
   * - S2
     - major
     - The psrr bench ran matched halves at zero input, so a supply ripple
       that moves both outputs alike cancels in the differential residue. A
       10% imbalance between the halves would move the residue by 1.0 LSB
       while the row read about 0 LSB.
     - The psrr bench alternates samples at zero and near full-scale residue
       (input 0 and +-0.49 V) and reports the largest shift. A project row
       runs it on three fixed-seed mismatch samples, which reach the stage-1
       and bias devices.
     - Row psrr_mismatch (psrr bench, three samples) beside the locked psrr
       row.

3 Review of the remaining plan
==============================

The plan for the drawn stage 1, the model, the logic flow and the CPU budget
was reviewed after the first landing, against the landed first cut and the
sign-off command's behaviour. The cases below held for the plan as it was
written.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - major
     - A joined stage-1 cell offers no point at which the loop can be opened.
       Two schematic ports on one net are tied by the sign-off, which shorts
       the injection source, while ports that the layout joins and the
       schematic keeps apart stop the extraction. A gap left open in the
       layout loses the output wire of S1 again.
     - The layout script draws two cells from one description. mdac1_core
       leaves the loop open at the OTA's output pins, ahead of the output
       wires. mdac1 is the same core with the Metal3 straps that close it.
     - LVS of both cells in the analog configuration (mdac1.toml); ota_loop
       on the extraction of mdac1_core, settling, psrr and converter on the
       extraction of mdac1.
   * - T2
     - major
     - With static phases the bootstraps never precharge and lift, so in an
       AC run the boosted gates sit near 0 V (at vdda at best, 0.54 V of
       gate drive at ss -20 C against a threshold of 0.66 to 0.70 V). The
       feedback and stage-2 input switches are then off, and the loop bench
       measures a loop without its feedback path.
     - The loop bench holds the boosted gates of the feedback switches and of
       the next stage's input switches at their boosted level (0.6 V plus
       vdda) through 1 Mohm, by the gate ports of mdac1_core and of the
       stage networks, and prints the feedback switch's on-resistance beside
       the margins.
     - ota_loop prints fb_switch_ohm (a copy of the feedback bootstrap at the
       same gate level and 20 uA) and fb_gate_v at every corner and
       temperature; the operating point check fails every margin when a
       summing node misses vcmi.
   * - T3
     - major
     - A fault patched into ota1 never reaches the extracted stage 1, so the
       planted OTA fault stops being caught once the layout is in. A model
       fault in the drawn capacitor array fails the same way.
     - The OTA fault moves to ota2 (Cc on the wrong node), which stays
       schematic. The layout fault patches the layout script and is caught
       by LVS.
     - Faults check of roan.toml (ota2_cc_wrong_node on ota2_phase_margin)
       and of mdac1.toml (mdac1_unit_wrong_plate on LVS). The model fault is
       not built yet and stands in signoff/pending.
   * - T4
     - major
     - The converter is a deck with a post step, and the sign-off writes the
       model, corner and seed header only for command benches, so the post
       cannot run block decks for the model's parameters.
     - The converter becomes a command bench that runs the converter deck,
       the short block decks and the model.
     - Not built yet. The model and the agreement row stand in
       signoff/pending.
   * - T5
     - fatal on 2 cores
     - The per-run figures of the plan add up to 250 to 275 CPU-minutes with
       the model fault over nine sndr runs, the analog configuration and the
       40 MS/s run, which is 125 to 138 minutes on 2 cores.
     - A budget of 200 CPU-minutes, with the converter at about 25 a
       corner, settling and psrr shortened, the model fault aimed at a row at
       tt alone and the 40 MS/s run in CI only if the total allows.
     - CPU of make check recorded with the core count in the README at each
       landing. The CI run of 3d3dd9b took 124.5 CPU-minutes on 8 cores,
       within the 150 for what exists now, with the converter at 22.3 to
       25.4 minutes a corner; the model half is not built yet.

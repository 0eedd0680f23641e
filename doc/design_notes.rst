====================
ROAN design notes
====================

1 Design failures and their fixes
=================================

Each failure met while the first cut was built is listed below with its cause
and the fix that was taken.

1.1 Converter and benches
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The operating point of stage 1 with its phase generator and
       comparators failed in ngspice (gmin and source stepping, then the
       default transient operating point with 100 ns steps, which ended in
       NaN node voltages).
     - The netlist has bistable latches, floating sampled nodes (summing
       nodes, comparator gates and boosted gates in the amplify phase) and
       long chains of high-gain logic, so Newton iteration has no good
       starting point.
     - The operating point is found by a 2 us pseudo-transient with 1 ns
       steps and a 1 us supply ramp (``optran 0 0 0 1n 2u 1u`` in the
       configuration's ``[spice] init``). It converged where every other
       method failed.
   * - The first settling run found no residue.
     - ``v(o1p,o1n)`` is not a saved vector when only the two nodes are
       saved.
     - The residue is formed as a vector after each transient.
   * - A stage-1 plus stage-2 testbench took about 24 s of CPU per clock
       cycle, which would put the 74-cycle converter run near two hours a
       corner.
     - About 10 us of PSP evaluation per transistor per Newton iteration,
       with 370 transistors a stage. The 32 bootstraps and 19 comparators
       each carried their own delay chains and timing logic, which is most
       of the count and adds switching events.
     - The timing logic of the bootstraps and comparators moved into the
       phase generator, made once a phase and shared.
   * - In a netlist check before the first converter run, the flash
       comparators' decision copies could never change.
     - Their amplify input was tied to vss. The copy q is set through the
       DAC enables, which are gated by the amplify input, so with it low
       both enables stay off and q keeps its power-up state.
     - The flash comparators take their strobe as the amplify input, so a
       decision sets q while the latch is fired and q holds through the
       latch's reset.
   * - The first converter run with the slim cells needed 1284 s of CPU for
       400 ns at tt (7177 accepted and 3184 rejected timepoints, 35208
       Newton iterations), which is near 100 CPU-minutes for the whole ramp.
     - At the sign-off's reltol of 1e-4 the truncation-error control takes
       about 18 steps a nanosecond and rejects a third of them. Each Newton
       iteration costs about 25 ms of device evaluation for the whole
       converter.
     - The converter deck alone runs at reltol 1e-3, trtol 20 and a 2 ns step
       limit: 10035 iterations for the same 400 ns. Its stage-1 residues at
       the end of amplify agree with the reltol 1e-4 run within 0.1 mV. The
       settling and psrr benches, which resolve differences of 0.5 mV, keep
       reltol 1e-4.
   * - Stage-1 residues read at the falling edge of p2 were 5 mV short of
       2 vin - D VR/2 in the first converter run.
     - They were read too late. The output moves by up to 5 mV within the
       last 0.3 ns before p2 crosses mid-rail, as the feedback switches turn
       off. Read 0.3 ns earlier, after stage 2's sampling has ended (p2e
       falling), the residues are within 0.25 mV of ideal.
     - No circuit change. The settling and psrr benches read the residue
       at p2e falling.
   * - In the first whole-converter run at tt the codes were compressed at
       both ends of the ramp (19.5 LSB at +-0.5 V), with steps of up to 4.7
       LSB where stage 1 changed its decision. Stage 2's held residue was 9%
       short at full-scale outputs, while its OTA inputs matched within
       0.1 mV.
     - At turn-off the bootstrap grounds the boost capacitor's bottom plate
       (bg) before the cascoded pull-down (pg) lowers the gate, so for about
       0.35 ns the bottom-plate device, its gate still at vdda, shorts its
       input to ground. Stage 1's feedback bootstraps and stage 2's input
       bootstraps hang on stage 1's outputs, which fell from 0.88 V to 0.04 V
       while stage 2's input switches were still closed. Stage 2's floating
       summing node followed its bottom plates down to -0.47 V and lost
       charge through the junction of its summing switch.
     - The bottom-plate device is 0.5 um wide instead of 4 um, which cuts its
       current in that interval by eight. In the stage-1 plus stage-2
       testbench (tt, -20 C) stage 2's summing nodes now stay above -0.06 V
       and its residues match 2 vin - D VR/2 within 0.2 mV. The order of bg
       and pg is kept, as it holds the cascoded pull-down within 1.32 V.
       Turn-on of the boosted gate takes 1.7 ns at ss instead of 0.76 ns.
   * - The operating point of an OTA with its switched-capacitor CMFB left
       the control node vctl at an arbitrary level.
     - A switched-capacitor loop has no DC path to its control node, so
       the operating point has nothing to fix vctl.
     - Two weak pairs compare outp and outn with vcm and feed vctl at most
       0.1 uA (the keeper in ota1.sp and ota2.sp). They give vctl its level
       in every static phase and remove the loop's level error over many
       cycles.
   * - With the narrow bottom-plate device the ramp converts within 0.59 LSB
       at tt and ff, but at ss (1.14 V, -20 C) four samples from +0.119 to
       +0.167 V are off by up to 85.8 LSB.
     - The converter deck's time steps, not the circuit. At the clk rising
       edge at 2355 ns ngspice lost the breakpoint at the end of the PULSE
       source's edge at the deck's loose tolerances and took the edge in
       steps of 0.2 and 0.4 ns (0.01 to 0.02 ns at the other 147 edges).
       The whole phase generator was solved inside one step, so stb2 rose
       0.43 ns before sh2 instead of after it. Every even stage latched
       before its input reached the comparator gates and took D = +1 for
       D = -1, which gives the errors of 85.8 LSB (stage 2), 38.1, 6.3 and
       2.6 LSB of samples 42 to 39.
     - The clock is a PWL source that lists every corner, written by the
       ramp generator with the stimulus, and the settling and psrr benches
       use PWL clocks as well. The converter post refuses a run with a time
       step over 0.2 ns within 2.5 ns after any clk edge, or with a strobe
       that does not rise after its short, and settling and psrr run the
       same guard on each transient. The converter bench at ss (schematic)
       then gives 0.579 LSB with the 2 us and with the 200 ns
       pseudo-transient start, with at most 0.123 ns steps after the edges
       and every strobe at least 0.19 ns after its short.
   * - The first settling run with the clock guard failed in its post
       step, which found no vector names in settling.dat.
     - ngspice's wrdata writes a header of names and one time column only
       with ``wr_vecnames`` and ``wr_singlescale`` set, as the converter
       deck does.
     - The settling and psrr decks set both before their transients.
   * - ``make check`` of the first cut took about 310 CPU-minutes, over
       the 150 that CI on a 2-core machine allows.
     - Every operating point ran a 2 us pseudo-transient at 1 ns steps,
       which the comparator bench repeats before each 4 ns transient of its
       threshold search. The settling and psrr benches ran long reference
       transients (1.85 and 1.0 us) on the whole of stage 2 with its OTA.
       The converter spends 70% of its time points in the 3 ns after each
       clk edge.
     - The pseudo-transient start is 200 ns. Settling runs once, with its
       settled samples at the end of the same transient, and psrr runs
       three samples with the sine, the cosine and no ripple. Both load
       stage 1 with stage 2's sampling network and comparators only. The
       converter deck uses KLU. The converter still takes about 36
       CPU-minutes a corner; section 1.4 follows the rest. (The
       pseudo-transient start has since given way to a DC operating point,
       section 1.1.)
   * - The first short psrr bench gave 0.042 LSB at ss, against 0.0012 LSB
       from the long bench of the first cut, with 74 uV of the shift at the
       first sample (residue 0).
     - Its second ripple run was a cosine, which starts at vdd + 20 mV, so
       that run began from another operating point than the sine and the
       quiet runs, and the first samples carried the difference.
     - Both ripple runs start at a zero crossing (the second a quarter
       period later, through the source's delay), so every run starts from
       the same operating point, and the clock starts at 205 ns, when both
       ripples have run for over four time constants of vcmi. psrr at ss
       is then 0.0138 LSB, most of it at the +0.48 V residue.
   * - The short settling bench gave 0.081 LSB at ss, 85 C and 0.101 LSB
       on mismatch sample 3 at tt, against 0.0058 and 0.023 LSB from the
       long bench of the first cut.
     - Its measured samples followed the start after one sample, and their
       settled references came 140 ns later in the same run. Both measured
       residues of mismatch sample 3 lay 0.1 to 0.2 mV below their
       references with the same sign, which is a drift of the offset after
       the start. Incomplete settling would have opposite signs for the two
       polarities.
     - Two more warm-up samples ahead of the measured ones. At ss, 85 C the
       error is then 0.0005 LSB.
   * - psrr gives 0.098 LSB on mismatch sample 3 at tt, against 0.0067 LSB
       from the long bench of the first cut (0.014 and 0.009 LSB on samples
       1 and 2).
     - Not yet found. The supply differs by up to 28 mV between the two
       ripple runs when the clock starts, so the offset drift after the
       start, which settling showed on the same sample, may differ between
       the runs.
     - Closed with the psrr row of section 1.3 (0.999 LSB on the extracted
       stage 1), which has the same cause.
   * - Seven benches (converter, settling, psrr, startup, switches, stress
       and phasegen) found their operating point by ngspice's
       pseudo-transient alone, which the sign-off notes as a transient
       fallback that may leave a node floating or unsettled (CI run of
       59fa5f8). No figure may rest on such a start.
     - The configuration's ``optran 0 0 0 1n 200n 100n`` skipped Newton
       iteration, gmin and source stepping. It was set for the first cut,
       whose converter defeated every DC method; the 10 Gohm shunt that
       the converter, settling and psrr decks gained later gives every node
       a DC path.
     - The configuration's search is Newton iteration, then gmin and
       source stepping, with the transient fallback off (``optran 1 1 1 0
       2u 0``), so a point that is not found stops the run. The comparator
       bench's own search lost its fallback too; gmin stepping had found
       all 72 of its points in that CI run. gmin stepping finds the
       converter's point in about 30 s at tt. phasegen, stress and
       switches found theirs by source stepping at tt and ff but by no
       method at ss, 1.14 V, -20 C (crossings run of 062d4b5), so they
       got the same shunt, with which the DC search finds their points at
       tt, ss and ff (gmin stepping, or source stepping for stress and
       switches at tt). With the change, the converter gave the same 64
       codes at tt, ss and ff (0.9921, 0.7371 and 1.245 LSB, extracted
       stage 1). Against the CI run of 59fa5f8, settling moved by 0.016 LSB
       or less (0.044 to 0.028 LSB at ss, 85 C), psrr by 0.006 LSB or less,
       the phase edges by 3.5 ps or less, the switch time constants by
       0.03 ps or less and the bias start-up by 0.017 us or less (0.087 to
       0.104 us at ff, -20 C), all far inside their limits (`signoff sim`
       of each bench at tt, ss and ff, extracted stage 1 where drawn). The
       comparator bench gave the same figures at tt. The dip bench, run by
       hand, found no DC point until it got the same shunt.
   * - The taps bench, run by hand, voided every run: each read of a
       comparator's decision failed with "no such vector".
     - It read ``v(x...xcmp.q)``, but q is a port of the comparator, so
       the node carries the name of the net that the tester cell ties to
       it.
     - It reads ``v(x....q)``. No figure in these notes came from it
       before. It then gives 4 mV of threshold error (one step of its
       search) over the 16 stage comparators with none undecided, t5 - t3
       at 120.3 mV on average (111.0 mV at its lowest) and t6 - t2 at
       251.3 mV (taps bench, ff, schematic, 17 CPU-minutes), against 3.8 mV
       from the comparator bench at ff.

1.2 Drawn stage 1
-----------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The first DRC run of the drawn stage 1 gave 22 Metal1 and 8 Metal3
       minimum-area errors (M1.d, M3.d).
     - The Via1 landing on a source or drain strip of a narrow finger (0.15
       to 0.5 um) leaves less than 0.09 um2 of Metal1, and a net with leads
       at one place only gets a Metal3 track of 0.3 by 0.3 um.
     - Strips are extended to their bus, which gives every landing enough
       Metal1, and every track is at least 0.6 um long.
   * - The first extraction of mdac1 held 61.6 fF between the summing nodes
       and 8.7 fF from sumn to the CMFB mirror node vcp (0.03 fF from sump),
       on 128 fF of wiring on each summing node.
     - The sump and sumn tracks ran side by side over the whole channel, from
       the array at one end to the input pair at the other, and sumn lay
       next to a packed track of vcp.
     - The input pair is placed next to the array and the summing-node
       tracks run between vdda and vss tracks. The gate line of the input
       pair's dummies runs between the two summing-node gate lines.
   * - In the settling testbench at tt, 27 C, with the first extraction of
       mdac1 in place of the schematic, the residue error was 0.554 LSB
       against 0.25 LSB (19 CPU-minutes for the run).
     - Wiring that the schematic's estimates do not hold: 128 fF on each
       summing node, 139 fF on each folding node f1 and f2 (where the
       schematic has none), 140 to 175 fF on the output wires, and one
       source or drain lead per finger running in parallel through the
       channel.
     - The stage is laid out in blocks whose NMOS and PMOS parts share one
       x, each net has one bus beside its device and one lead to the
       channel, and the tracks are at a 1.2 um pitch. The output wire and
       the OTA pin share one track between vss shields. See the next row
       for the figures.
   * - The residue error of the settling testbench does not fall steadily
       with the wiring: 0.155 LSB after the floor plan in blocks, 0.184 LSB
       with the buses and the wider pitch, which lowered every wiring
       capacitance again (tt, 27 C, extracted mdac1).
     - The stage-1 loop rings, and the error at the sampling instant
       depends on the phase of the ringing. The gain margin of the
       schematic is 6.1 dB at tt, with the resonance of Cc and the cascode
       node, and the extraction adds 69 to 73 fF of wiring to that node.
     - Open. The damping of ota1 must be set on the extracted netlist. The
       layout keeps the folding nodes f1 and f2 short and symmetric. On the
       final drawing the error is 0.155 LSB (tt, -20 C), 0.163 LSB (tt,
       85 C), 0.100 LSB (ss, -20 C) and 0.288 LSB (ff, 85 C), so ff misses.
   * - The settling testbench took 16 to 19 CPU-minutes on the extracted
       mdac1 against about 8.5 on the schematic (tt, 27 C).
     - Magic extracts every finger as its own device, 387 in all against
       122 in the schematic.
     - Open. Joining the fingers of each device in the extracted netlist
       (124 devices) cut the run from 1012 to 781 CPU-seconds, but moved
       every residue by 0.1 to 0.8 mV and the settling error from 0.184 to
       0.239 LSB on the same layout, so that netlist is not used.

1.3 Blocks at the corners
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - Once ota_loop loaded the OTAs with their own networks (mdac1_core in
       its amplify state, the next stage sampling, its comparators
       tracking), the gain margin of the stage-1 loop fell from 6.1 dB to
       4.4 dB at tt and 3.3 dB at ff 85 C. Phase margin stayed near 80
       degrees.
     - Above the 143 MHz crossover the loop gain flattens near -5 dB and
       peaks at 0.7 GHz, where its phase has passed -180 degrees. The peak
       belongs to the inner loop that Cc closes from the output through the
       NMOS cascode source f1, and it follows the cascode's length. Runs of
       the stage-1 and stage-2 loops alone at tt 27 C: 300 ohm in series with
       Cc gave 0.7 dB and 700 ohm an unstable loop, 50 fF more on x1 gave
       4.1 dB, 100 fF more on f1 4.4 dB, a second stage twice as wide 4.5 dB.
       At ff -20 C a cascode of 0.7 um gave 6.5 dB and one of 0.5 um 8.5 dB,
       while the width at 1 um did not help (3.6 dB at 54 um, 2.5 dB at
       13.5 um).
     - NMOS cascodes (mcn1, mcn2) of ota1 and ota2 at 0.5 um. They cost
       1.2 dB of DC gain (71.95 dB at ff 85 C), which the input pair wins
       back at 0.25 um (ota1, 125 um) and 0.3 um (ota2, 75 um). The longer
       pair of ota2 took stage 3's loop bandwidth to 84 MHz at ss, so ota2's
       Cc is 0.34 pF instead of 0.4 pF.
   * - With the real networks in ota_loop, the operating point took 2000 to
       9000 Newton iterations, and at ss -20 C (source stepping) and at tt
       -20 C (a later circuit state, gmin and source stepping) it fell
       through to the pseudo-transient, which left the summing nodes at
       0.62 V against vcmi at 0.3 V.
     - Plain Newton iteration fails on the OTAs from the zero starting
       point, with NaN at its first steps at -20 C; the 1 TH inductors that
       give the floating summing nodes their level cannot settle in a
       pseudo-transient. A resistor and inductor shunt that does settle
       (10 kohm and 1 mH) needed about 3000 iterations an operating point,
       and made the feedback-switch copy read wrong.
     - Superseded by the reset-state fixture at the end of this table.
   * - switch_sum_tau was 0.41 ns at ss against 0.3 ns.
     - The 8 um summing-node switch of stage 1 is 340 ohm at ss -20 C with
       vcmi at 0.25 to 0.35 V.
     - 12 um (ng = 2): 0.222 ns at ss, 0.138 ns at tt, 0.110 ns at ff
       (switches bench). The summing node gains about 2 fF of junction.
   * - switch_cmfb_tau was 1.18 ns at ss against 0.3 ns.
     - The CMFB refresh gates (1 um NMOS, 2 um PMOS, 0.5 um long) are
       11.8 kohm at mid-rail at ss -20 C.
     - Attempt 1: five times wider (5 um and 10 um in ota1, 2.5 um and 5 um
       in ota2) gave 0.202 ns at ss and 0.098 ns at ff, but with them the
       ota_loop operating point failed at tt -20 C (above). Attempt 2: 2 um
       and 4 um at 0.13 um gave 1.357 ns at ss, since at ss -20 C the
       mid-rail drive is near threshold in both devices and the shorter
       devices' threshold is higher. With the reset-state fixture below,
       attempt 1's gates are kept: 0.202, 0.131 and 0.098 ns at ss, tt and
       ff (switches bench, schematic), with every ota_loop row met at all
       six points on the extraction.
   * - In the ss converter run the stage thresholds were compressed: t5 - t3
       read 0.0995 to 0.1036 V instead of 0.125 V, and t6 - t2 0.224 to
       0.230 V instead of 0.250 V. The comparator bench, which feeds each tap
       through 25 kohm to one comparator, read 5.2 mV of threshold error.
     - Each comparator tracks its taps on two 12.2 fF capacitors and then
       shorts their bottom plates, so every cycle it moves charge from t5 to
       t3. At 20 MS/s that is a switched-capacitor resistor of about
       8.2 Mohm a comparator, 0.51 Mohm for the 16 stage comparators, against
       the 75 kohm that the 400 kohm ladder shows between t5 and t3. The
       expected difference is about 109 mV at tt. Tap capacitors only smooth
       the ripple, since the load is an average current.
     - The segments are sized for that load, so that the taps sit at their
       ideal levels at the sampling instants: 44.4 kohm for the two outer
       segments at each end, 49.6 kohm from t6 to t5 and from t3 to t2, and
       63.0 kohm from t5 to t4 and from t4 to t3 (403 kohm in all). Each
       comparator moves 1.17 fC a cycle at tt (18.7 fF, with the switch
       junctions and the gate side), 1.16 fC at ss (tapload bench, one
       comparator on ideal taps). With that load on the new ladder, t5 - t3
       reads 124.9 mV (odd stages) and 125.7 mV (even) at tt, 122.0 and
       122.6 mV at ss, and t6 - t2 250.3 and 248.1 mV (tapload bench,
       schematic); the rest follows the resistor corner. The comparator
       bench now feeds its comparators from the ladder itself, with the
       other comparators stood in for by two resistors (t5 to t3 and t6 to
       t2) that give the same tap levels, within 0.02 mV at tt and 0.07 mV
       at ss of the switched load (tapload bench). Its threshold error is
       2.1 mV at tt, 7.7 mV at ss and 3.8 mV at ff (comparator bench,
       schematic).
   * - After the stage-1 views were split into device-only subcircuits and
       wrappers for LVS, the ota_loop operating point failed at tt -20 C
       (Newton, dynamic and true gmin stepping and source stepping), and the
       transient fallback left the summing nodes 363 mV from vcmi. The same
       netlist converged at 85 C. Tighter gmin, rshunt and more stepping did
       not help.
     - The summing nodes were tied to vcmi by 1 TH inductors, which are
       shorts at DC, so every OTA sat open-loop at DC with both inputs on
       vcmi. Its only solution is the balanced point of a 73 dB amplifier,
       which Newton reaches or misses depending on the order of the
       equations.
     - Each inductor ends on vcmi plus half the differential output of its
       OTA, with the sign of negative feedback, so the OTA is in a DC loop of
       its own. The inductors stay open above 1 Hz. The schematic then
       converged at tt -20 C by dynamic gmin stepping with the summing nodes
       within 0.4 uV of vcmi. On the extracted mdac1_core the operating point
       still failed at tt and ss -20 C, and the schematic then failed at ff
       -20 C; the next row closes it.
   * - The ota_loop operating point failed at ff -20 C on the schematic and
       at tt and ss -20 C on the extracted mdac1_core. Alone, source
       stepping stalled at 0.4 to 22% of the supply at three of the six
       points, gmin stepping failed at two, and plain Newton reached NaN.
     - The boosted plates of the bootstraps and the CMFB control nodes have
       almost no DC path, and the PSP model limits no Newton step. The
       fixture also kept a 73 dB DC loop around each OTA.
     - The DC solution is the stage in its reset state: each summing node
       reaches vcmi through a 1 TH inductor and a second one shorts each
       amplify-loop OTA's outputs, so the output common mode is the CMFB's;
       the inductors are open from 1 Hz. Every node has 10 Gohm to ground,
       which moved the figures by at most 0.002 deg, 0.0015 dB and
       0.025 mV. The search runs Newton, gmin stepping and source stepping,
       and the transient fallback is off, so a point that is not found
       stops the run and fails every row. Both AC runs keep the operating
       point. Every ota_loop row is then met at all six points on the
       extracted mdac1_core (phase margin 76.4 deg or more, gain margin
       7.30 dB or more, ota_loop bench); at tt and ff -20 C only source
       stepping converged. The stage-1 common-mode loop is opened in the
       schematic leaves (ota1_core, ota1_cmfb, mdac1_sc), since the drawn
       core can only be opened after the CMFB.
   * - At the start of amplify the summing nodes of stages 3 to 8 dipped to
       -0.14 to -0.18 V at ss in the converter, which forward-biases the
       junctions of the summing switches.
     - The summing node follows the output's first step through Cf and Cs
       before the OTA answers.
     - Bounded, not changed. The dip bench (stages 2 to 4 from the phase
       generator, crossings configuration, schematic) at ff, 85 C, where the
       junctions leak most, gives a lowest summing-node level of -74 mV in
       stages 3 and 4 and +59 mV in stage 2 (dip bench, ff, schematic, run
       from its DC operating point; -76 and +44 mV in the earlier run,
       which started from a pseudo-transient). At 76 mV of forward bias a junction carries
       about 11 times its saturation current, and the ramp converts within 0.59 LSB at ff on
       the schematic.
   * - The converter at ff, 85 C, with the extracted stage 1, stopped at
       2.98 us of its 3.7 us with "timestep too small" on node refp (CI run
       of f1a65da), so ff gave no codes. On the schematic the same
       deck converted at ff within 0.595 LSB.
     - A Newton step within 2 ns after a clk edge takes the solution to
       NaN (ngspice's debug output reports refp as NaN, likely only the
       first node that it checks), and ngspice then fails at every step
       size down to 2.5e-21 s. At 0.556 us stb2 was rising and stb1
       falling. With trtol 50 the same failure came at tt with KLU
       (1.656 us) and without it (0.556 us, and 0.631 us with a 10 Gohm
       shunt on every node), and at ss without KLU and with the shunt
       (0.732 us).
     - The converter deck keeps trtol 20 (residues within 12 uV of a
       reltol 1e-4, trtol 7 run over 300 ns at tt) with KLU and the 10 Gohm
       shunt. The ramp then converts within 0.992, 0.737 and 1.245 LSB at
       tt, ss and ff (converter bench, extracted stage 1, CI run of
       8b5b901).
   * - psrr_mismatch gives 0.999 LSB on mismatch sample 3 at tt with the
       extracted stage 1 (0.098 LSB on the schematic), against 0.5 LSB.
       Samples 1 and 2 give 0.031 and 0.112 LSB, and the locked psrr row
       0.12 LSB at ss.
     - The clock started low, so the operating point left ota1 in amplify
       with its summing nodes floating and its outputs near vdda, where
       they followed the ripple. The output common mode at the end of the
       first sample differed by 37 mV between the runs (tt, sample 3), and
       the zero-residue sample came out at -3.31, -2.58 and -1.50 mV in the
       quiet, sine and quarter-period runs.
     - The clock starts high, so every run starts in track with the
       summing nodes on vcmi and the outputs shorted, and the input steps
       2 ns into each track phase, after the residue is sampled. Samples
       1 to 3 then give 0.035, 0.042 and 0.037 LSB, and the nominal runs
       0.035, 0.031 and 0.043 LSB at tt, ss and ff (psrr bench, extracted
       stage 1).
   * - With short warm-ups the settling bench read part of a slow start-up
       drift as settling error: the -0.49 V residue moved 210 uV and then
       88 uV between successive samples after a 50 ns start (ss, -20 C).
       The old 0.079 LSB at ss, -20 C was partly this drift.
     - The drift is slower than a sample, and a residue read in a later
       phase carries it.
     - Each of two 60 ns amplify phases is read twice, where a 22.5 ns
       phase would be sampled and at its own end, and the error is their
       difference, so the drift cancels. The input steps 2 ns into track,
       since a full-scale step during amplify moved the residue by 2.6 mV,
       and still by 0.6 mV 4.5 ns later. Worst error 0.041 LSB (ss, 85 C,
       settling bench, extracted stage 1, CI run of 8b5b901).
   * - The stress bench held every step to 20 ps, its tran step, at ff.
     - ngspice takes the print step as the step limit when none is given.
     - A 50 ps step limit; every figure moved by 0.21 mV or less.
   * - The comparator bench's threshold depended on how its operating
       point was found: the project's 200 ns pseudo-transient left the
       ladder taps up to 16 mV short of their levels, since their time
       constant is about 400 ns.
     - The pseudo-transient is shorter than the ladder's settling.
     - The bench finds its operating point by Newton and gmin stepping,
       with a 1 us start-up transient as a fallback, and every run checks
       that t5 - t3 moves less than 20 uV over its first nanosecond;
       otherwise 1000 mV is added to the threshold error, so the row fails.
   * - comparator_decision reads 0.673 ns at ss against 0.5 ns on the
       loaded taps.
     - About 0.43 ns of it is regeneration from a sub-millivolt imbalance:
       the capacitive divider (gain about 0.3) leaves about 0.3 mV at the
       gates for 1 mV at the input. Tail current and gate common mode only
       shorten the first 0.24 ns.
     - Open, with five attempts at ss (comparator bench, schematic, each
       with only the comparator changed): kick capacitors 1.6 to 2.2 um
       (gate common mode 21 mV higher), 0.619 ns and 9.19 mV of threshold
       error; tail 4 to 8 um, 0.642 ns and 8.69 mV; both with the latch
       NMOS at 0.13 um, 0.687 ns and 10.31 mV; both with the latch NMOS at
       0.4 um, no threshold (start-up failed); both together, 0.589 ns and
       10.19 mV. None closes the row and each costs offset, so the design
       is unchanged.
   * - The comparator bench's supply charge drifted with the time step
       (4.56, 4.89 and 5.05 uW at 50, 10 and 100 ps steps at tt) and read
       about 19% high.
     - At the operating point each comparator's output NAND latch rests
       at its metastable point (q and qb at 0.61 V, 26 uA) until rounding
       tips it, about 1.2 ns into the run.
     - An initial condition starts every latch at a low q, as after a
       down decision; the charge then holds within 0.03% between 10 and
       50 ps steps (comparator bench, schematic).
   * - At reltol 1e-3 the psrr bench failed the clock guard at ff, with
       steps of 0.21 to 0.25 ns from 2.37 to 2.5 ns after the edges.
     - Once the phase generator has settled, the steps grow inside the
       2.5 ns window that the guard holds to 0.2 ns.
     - A flat clock corner 2.4 ns after each edge is a breakpoint that
       restarts the step; the largest step in the window is then 0.160 ns
       (psrr) and 0.175 ns (settling), extracted stage 1.
   * - At reltol 1e-3 the settling bench read 0.089 LSB at ss, -20 C,
       against 0.035 LSB at 1e-4.
     - The residue read 22.5 ns into a 60 ns phase is still moving, and
       the integration error reached 120 uV there.
     - settling runs at reltol 3e-4 (0.0368 LSB at that point, extracted
       stage 1); psrr keeps 1e-3, since its three runs cancel the error.

1.4 CI time
-----------

`make check` took 264.5 CPU-minutes in the CI run of 8b5b901, against the
150 that CI on a 2-core machine allows. Every bench spends about 90% of its
time evaluating PSP transistors, and about 75% of the converter's and the
stage-1 benches' time points fall in the 3 ns after each clk edge, where
the phase generator, the bootstraps, the latches and the DAC switches move
one after the other at steps of 10 to 40 ps. The converter takes about
14000 time points, about 6 Newton iterations a point and 22 ms a load for its
2400 transistors, which is about 37 CPU-minutes a corner and 111 of the
150 for its three corners. The attempts below were run on 400 ns of the
converter at tt (extracted stage 1) unless noted, against 10499 Newton
iterations for the deck's settings.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Outcome
   * - Converter at trtol 40
     - 8551 iterations (19% fewer), residues within 3 uV of trtol 20 after
       the first sample; the whole run at tt stopped at 0.831 us with
       "timestep too small" on refp, as trtol 50 had. The same deck run
       to 0.84 us only did not stop, so the stop is not reproduced by a
       shorter run.
     - Not adopted; trtol 20 stays.
   * - Converter with the trapezoidal method
     - 8504 iterations, 1045 accepted points against 1509, but stage-1
       residues moved by up to 0.49 mV. The settling bench read 2.12 LSB.
     - Not adopted.
   * - Converter at reltol 2e-3 and trtol 40
     - 9901 iterations; two stage-1 residues 0.69 and 0.72 V off.
     - Not adopted.
   * - Converter at reltol 2e-3
     - 8376 iterations, residues within 4 uV after the first sample.
     - Not adopted, since trtol 40 alone stopped the whole run.
   * - itl4 25 (converter and settling)
     - The same iterations and points: time points are rejected by the
       truncation error, not by Newton failures.
     - No effect.
   * - Converter with abstol 1e-10 and vntol 1e-5
     - 10265 iterations (2% fewer).
     - Not adopted.
   * - Converter with a 5 ns step limit, trtol 40
     - 8295 iterations, residues moved by up to 0.05 mV; settling moved
       from 0.0286 to 0.0516 LSB with the same limit.
     - Not adopted.
   * - Converter with 2 warm-up cycles instead of 4
     - The same 64 codes at tt and ss (0.992 and 0.737 LSB, extracted
       stage 1), 100 ns of the 3.7 us shorter; 41.9 and 43.6 CPU-minutes
       for the whole runs on the loaded machine.
     - Adopted.
   * - ota_loop operating point by source stepping alone
     - About 500 iterations against 2100 at tt 85 C, the same point within
       2 uV, but it stalled at ss 85 C and failed at both ff points.
     - Not adopted. Skipping Newton, lower or higher itl2, gminfactor 3,
       gshunt in place of rshunt and a fixed gmin ladder did not help
       either, and a nodeset close enough for Newton needed 560 or more
       nodes at their exact levels.
   * - comparator bench: inputs moved by alter, each search step ended at
       the decision, Newton before gmin stepping, a 50 ps step for the
       whole-cycle run
     - 106 to 116 CPU-seconds a run against 167 to 216, every threshold
       and decision time the same (one search step at ss)
     - Adopted.
   * - psrr at reltol 1e-3, settling at reltol 3e-4
     - psrr 156 to 178 CPU-seconds a run against 304 to 354, settling
       82 to 95 against 115; the largest moves are 0.0033 LSB (settling,
       ss 85 C) and 0.0026 LSB (psrr, ss)
     - Adopted.

With the comparator, psrr, settling and warm-up changes adopted, the first
CI run of 59fa5f8 on another 8-core machine took 107.2 CPU-minutes (1463 s
of wall time), with the converter at 19.0 to 21.8 minutes a corner. After
the change to DC operating points, the CI run of 3d3dd9b took 124.5
CPU-minutes (1718 s), with the converter at 22.3 to 25.4 minutes a corner,
both within the 150. The machine accounts for much of the cut: the same
comparator, settling and psrr decks took about half the CPU time that they
took on the machine of the earlier runs, so a 2-core machine of that older
kind would need about 250 CPU-minutes, over CI's stop (README, section
1.1).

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

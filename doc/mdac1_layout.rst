==========================
ROAN drawn stage-1 MDAC
==========================

1 Design
========

Stage 1 (ota1 with its CMFB, the four bootstraps, the input, summing-node and
DAC switches and the 16-unit capacitor array) is drawn by one klayout.db script
from the kit's PCells (SG13_dev nmos, pmos, cmim, ptap1, ntap1). The script
places the devices and draws the wires it needs. It holds every device size in
one table at its top, next to the netlist that it draws, and writes two cells
from the same drawing:

- mdac1_core is the whole stage with the loop open at the OTA's output pins
  (oap, oan), ahead of the output wires (outp, outn). The boosted gates of the
  input and feedback switches (gip, gin, gfp, gfn) are ports.
- mdac1 is the same drawing plus two short Metal3 straps that join oap to
  outp and oan to outn.

``make layout`` writes build/layout/mdac1_core.gds and build/layout/mdac1.gds.
The GDS is not kept in the repository.

.. figure:: mdac1_layout.png

   mdac1, drawn layers only. Above the Metal3 channel, from the left: boost
   capacitors and bootstrap PMOS islands, the capacitor array, the input pair,
   Cc, the OTA's PMOS island, the CMFB. The NMOS row is below the channel. The
   plot is drawn by mdac1_layout.py in this folder from build/layout/mdac1.gds.

2 Floor plan
============

The NMOS devices stand in one row below a horizontal routing channel, and the
PMOS devices and the capacitors stand above it. The stage is laid out in four
blocks from left to right (bootstraps, input switches with the capacitor
array, OTA, CMFB), and the NMOS and PMOS parts of a block start at one x, so
most nets stay within their block.

Every net has one Metal3 track in the channel, at a pitch of 1.2 um. The
source and drain strips of a device meet on one Metal2 bus per net between the
device and the channel (three levels at a pitch of 1.0 um), and each bus has
one lead to its track beside the device (Metal2 from below, Metal4 from above).
The bus nearest the channel ends first, so that no lead crosses a bus of its
own layer. Gate fingers are contacted on the side away from the channel, on one
Metal1 line per gate net, and each line has its own lead beside the buses. A ptap1
strip runs under the whole NMOS row. Each PMOS bulk net (vdda, the tail of the
input pair and the top plates of the four boost capacitors) has its own n-well
islands with an ntap1 strip.

The tracks are ordered as follows, from the NMOS row upwards:

- vss shield, outp and oap, vss shield, outn and oan, vss shield. Each output
  wire and its OTA pin share one track and are split by a 1.2 um gap, which
  the strap of mdac1 fills with Metal3. The three shields are joined to vss
  at the left end of the channel.
- the other nets, packed by their extent.
- vdda, sumn, vss, sump.

The matched devices are drawn as common finger arrays:

- mi1 and mi2 (input pair): two-finger units in ABBA order, 20 units, with one
  dummy finger at each end tied to tail.
- mb1 and mb2 (folded-cascode sinks): two-finger units in ABBA order, 14 units,
  with one dummy finger at each end tied to vss.
- mm1 and mm2 (CMFB part of the cascode tops): drains of the two devices
  alternate between common-source strips, 10 fingers, no dummies.

Dummy fingers have every terminal on one net, so LVS drops them and the
extraction keeps them.

3 Capacitor array
=================

The 16 units of 0.125 pF (9.08 um square cap_cmim) sit in a 4 by 4 core inside
a ring of 20 dummy units, at a pitch of 11 um across and 14 um along the
columns. Cf and both halves of Cs of each side share one centroid at the centre
of the core, and every core column holds one Cf and one Cs unit of each side.
The rows are listed below from the channel upwards (F is Cf, A and B the two
halves of Cs).

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15

   * - Row
     - Top plate
     - Column 1
     - Column 2
     - Column 3
     - Column 4
   * - 1
     - sump
     - F (bfp)
     - A (bap)
     - F (bfp)
     - B (bbp)
   * - 2
     - sumn
     - B (bbn)
     - F (bfn)
     - A (ban)
     - F (bfn)
   * - 3
     - sumn
     - F (bfn)
     - A (ban)
     - F (bfn)
     - B (bbn)
   * - 4
     - sump
     - B (bbp)
     - F (bfp)
     - A (bap)
     - F (bfp)

Every core unit has the same TopMetal1 stub to a strap in the gap next to its
row (below for rows 1 and 2, above for rows 3 and 4). Both summing nodes leave
the array on the side of the input pair, so that their tracks are equally long:
the sump straps are joined by a Metal5 riser that passes under the sumn straps,
and the sumn straps by a TopMetal1 riser beyond it, and each riser is taken down
to Metal4. Every core column carries five Metal4 leads under its
bottom plates, and each unit lands on its own lead with two Via4. The Cf and Cs
leads of one side lie mirrored about the centre of the column, where the vss
lead runs under the stubs, so that Cf and Cs see the same stubs. A dummy joins
its top plate to its bottom plate on its outer side and lands on the vss lead
of its column.

The other capacitors stand in columns of their block: the boost capacitors
(27 um) in two columns of two, Cc (23.04 um) in one column beside the input
pair, the CMFB sense and refresh capacitors (8.11 um) in one column of four and
the two 9.95 um CMFB capacitors in one column. Every capacitor has its own pair
of Metal4 leads, which pass under the capacitors below it.

4 Results
=========

The figures below come from ``signoff run signoff/mdac1.toml`` in the CI run
of this revision, on the output of ``make layout`` (DRC in the kit's KLayout
deck, LVS and capacitance-only extraction by Magic and netgen). The wiring
and coupling figures are read from the extracted netlist of mdac1 that the
configuration's own row simulated.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Item
     - mdac1 (mdac1_core alike)
   * - Size
     - 568.7 x 139.0 um
   * - Area (signoff figure)
     - 79031 um2
   * - DRC errors, LVS
     - 0, match for both cells
   * - Extracted wiring capacitance
     - 2435.7 fF (mdac1_core 2435.5 fF)
   * - Wiring capacitance of sump, sumn
     - 74.4, 70.2 fF
   * - sump to sumn
     - 7.3 fF
   * - Wiring capacitance of the outputs outp, outn
     - 134.1, 131.2 fF
   * - Output to its own summing node (outp to sump, outn to sumn)
     - 0.047, 0.022 fF
   * - Output to the other summing node (outp to sumn, outn to sump)
     - 0.024, 0.022 fF
   * - Wiring capacitance of the folding nodes f1, f2
     - 70.0, 72.1 fF
   * - Wiring capacitance of x1, x2
     - 29.4, 26.8 fF

Magic writes every coupling capacitance here (cthresh 0). The remaining
asymmetry at the summing nodes comes from their neighbours in the channel
(sump lies at the edge of the channel) and from the tail of the input pair. Each Cf and Cs lead of a side
couples to its summing node by nearly the same amount per unit (bfp 4.90 fF
against bap and bbp 5.03 fF, bfn 4.96 fF against ban and bbn 5.04 fF).

The configuration's own row holds the output common mode of the extracted
mdac1 in the sample phase against vcm (bench mdac1_idle, an operating point
with the outputs shorted by the idle switches and loaded by 0.5 pF each).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - tt
     - ss
     - ff
   * - Output common mode against vcm
     - 2.81 mV
     - 2.58 mV
     - 3.33 mV

The limit is 10 mV either way. The whole configuration (DRC, LVS, extraction,
three corners and the planted fault) took 1.6 CPU-minutes with two cores. A planted fault
(tests/faults) moves one unit of the top row onto the wrong bottom plate, and
LVS of both cells fails on it.

5 Schematic views
=================

LVS compares the drawing with device-only subcircuits, which hold no ideal
element. The schematic simulations keep their wire estimates in wrappers with
the old names and ports, so the benches and the stages that stay schematic see
no change.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - File
     - Device-only subcircuit
     - Wrapper with wire estimates
   * - bootstrap.sp
     - bootstrap_devices (top, bot, ctl, mid as ports)
     - bootstrap
   * - ota1.sp
     - ota1_core_devices (x1, x2 as ports), ota1_cmfb
     - ota1_core, ota1
   * - mdac1_sc.sp
     - mdac1_sc_devices (bottom plates and boost tops as ports)
     - mdac1_sc
   * - mdac1_core.sp
     - mdac1_core, from the three above
     -
   * - mdac1.sp
     - mdac1, from mdac1_core
     -

mdac1_core.sp and mdac1.sp include their children's files. A change of a
device size must be made in the schematic file and in the script's size table
together, and LVS fails until both agree.

6 Settling on the extraction
============================

The settling testbench of the converter's sign-off was run with the extracted
mdac1 in place of the schematic stage (a copy of the sign-off configuration
with mdac1 given its layout, one run for each corner and temperature, no
mismatch). The limit is 0.25 LSB.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Temperature
     - Residue error
     - CPU time
   * - tt
     - -20 C
     - 0.155 LSB
     - 20.2 min
   * - tt
     - 85 C
     - 0.163 LSB
     - 19.3 min
   * - ss
     - -20 C
     - 0.100 LSB
     - 18.6 min
   * - ff
     - 85 C
     - 0.288 LSB (missed)
     - 17.0 min

ss at 85 C, ff at -20 C and the mismatch samples were not run. In a waveform
of one tt run at 27 C, the residue was kicked by about 7 mV some 6 ns before
the sampling instant and rang near 400 MHz, and the ringing had not died out
at that instant. The
extraction adds 69 and 71 fF of wiring to the folding nodes f1 and f2, where Cc
returns, and the damping of ota1 must be set with that load.

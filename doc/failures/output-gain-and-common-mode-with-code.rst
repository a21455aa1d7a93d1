Gain and output common mode moving with the code
================================================

The codes bench prints the passband gain at 1 MHz and the output common mode
at every code. Before the repair it read the figures below, with the gain
falling by 0.94 dB from code 1 to code 5 at tt and the common mode by 44 mV.

.. list-table::
   :header-rows: 1

   * - corner
     - gain, code 1 to 5 (dB)
     - spread (dB)
     - output common mode, code 1 to 5 (mV)
   * - tt
     - -0.35, -0.58, -0.82, -1.06, -1.29
     - 0.94
     - 587, 575, 564, 554, 544
   * - slow
     - -0.49, -0.81, -1.13, -1.44, -1.74
     - 1.25
     - 590, 581, 573, 565, 558
   * - fast
     - -0.69, -0.86, -1.05, -1.25, -1.44
     - 0.75
     - 588, 576, 565, 554, 544

Common mode
-----------

Each gm_term sink carried 138 uA, because the bias sets it through a replica of
other finger width, while the unit's folding branch passes 133.5 uA at the
level of node 3. The termination at node 3 then absorbs the 4.4 uA that the
gyrator xgl3 pushes into the node, and the output units, which are copies of
it with the same input, sink 6.2 uA each side (1.7 uA of it from the higher
output voltage). Ten units at code 5 pull 57 mV out of the 1 kOhm load.

The sinks of gm_term are now 9.85 um wide instead of 10.4 um. The termination
then balances the gyrator at node 3, and the output common mode reads 598 to
592 mV from code 1 to code 5 at tt. The width was chosen between the corners
from scratch runs at codes 1 and 5: 10.0 um gave 579, 596 and 576 mV at code 5
at tt, slow and fast. The repair leaves the filter figures where they were.
At tt the cutoff at code 1 reads 49.40 MHz (49.25 before), ratio5 4.865
(4.872), the ripple at code 1 0.26 dB (0.28) and THD -43.6 dB (-43.4).
The codes bench now reads 602 to 610 mV at slow and 597 to 588 mV at fast.
At slow the gain spread grows from 1.25 to 1.39 dB, because the higher output
level leaves the PMOS cascodes less Vsd (see below).

Gain
----

The output units have about 17.5 uS of output conductance a side at tt
(11 uS from the PMOS side, where a 0.13 um cascode with gm/gds of 12 sits on a
folding node of 160 uS, and 6.6 uS from the NMOS side). Two units come in with
each code step, so code 5 loses 17.5% of the output current to its own cells
and code 1 3.5%. The 50 kOhm source of the bench costs 0.1 dB at code 1 only,
which narrows the spread slightly. This is not mended. The attempts, all at
the same currents unless stated:

.. list-table::
   :header-rows: 1

   * - attempt
     - spread at tt (dB)
     - result
   * - both cascodes 0.26 um and twice as wide, in gm_term
     - 0.58
     - the NMOS cascode of the terminations falls into triode (Vds 0.12 V
       against Vdsat 0.15 V), because the longer device needs less Vgs and
       lifts its source
   * - PMOS cascode 0.3 um, 48 um, in gm_term, with the sink repair
     - 0.59
     - ratio5 falls from 4.87 to 4.77 at tt, because the folding node of the
       terminations slows down
   * - PMOS cascode 0.2 um, 38 um, in gm_term, with the sink repair
     - 0.68
     - 1.18 dB at slow, ratio5 4.735 at slow against its limit of 4.70, and
       the slow common mode at 628 mV
   * - output cells of their own with 7 of the 8 source fingers, a 97 uA
       branch and 0.3 um and 0.26 um cascodes (scratch netlists)
     - 0.41 to 0.46
     - 1.65 dB and 682 mV at slow, because the narrower sink fingers and the
       higher source Vsd do not track the termination, so the output cells
       source 8 to 12 uA each and their PMOS cascodes enter triode
   * - output cells with 6 source fingers and one sink finger, a 65 uA branch
       (scratch netlists)
     - 0.36
     - gain at code 1 falls to -0.70 dB at tt (fast starts at -0.69 dB against
       the -1 dB limit), and 0.94 dB and 647 mV at slow

At slow the limit is headroom, not the cascode. At 1.08 V the PMOS source
runs 45 mV above its Vdsat with the output at 0.6 V, and its 170 uS then sets
the output resistance of the unit. The next attempt belongs in the bias: a
lower-density source line for the output cells, or a lower vcp for them,
together with output cells of their own. The PMOS cascode at 0.2 to 0.3 um can
then follow in the output cells alone, where it does not slow the
terminations.

The figures are from signoff sim codes runs on 2026-12-23 (commit 8181073
before, faa9d6b after) and from one-off ngspice
decks at codes 1 and 5 kept outside the tree, transistors on the schematic.

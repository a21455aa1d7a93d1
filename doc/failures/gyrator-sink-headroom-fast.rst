Gyrator sink cascodes in triode at the fast corner
==================================================

Every sink half of gm_gyr is stacked under an NMOS cascode, and the stack has
the node common mode to share. That voltage is the Vgs of the sink halves,
0.48 V at tt, 0.54 V at slow and 0.40 V at fast. The sink halves need about
0.20 V and the cascodes about 0.17 V, so at fast the stack has about 30 mV
to spare, and the sink drains must sit within about 15 mV of the balance
point.

The gyrator cascodes now take a vcn of their own (vcg1 to vcg5, gated with
the other lines of each unit). It comes from bias_vcn_gyrator, a replica of
one diode half and its cascode at the unit current of 65 uA. The replica
node is a diode through the cascode, so it sits at the node common mode at
every corner, and vcg is held 0.3 V above it by an rppd resistor that carries
the replica current. The cascode Vgs and the node move together across
corners, so the sink drains stay at 0.22 V at tt, slow and fast, where the
weak diode of before left them at 0.27 V at fast. The diode and cross
cascodes are 15.6 um (four fingers, half the density of before), which lowers
their Vdsat at fast from 0.185 to 0.166 V.

Results
-------

Smallest Vds - Vdsat over the sink halves and sink cascodes of gm_gyr, code 1.
After is from signoff sim runs of ac1 (at rest) and thd (over the tone) at
commit ec3c85c with the extracted gm_gyr, 2026-12-23. Before, the fast
figures are from the CI run of commit 709bf33 (extracted gm_gyr), and the tt
and slow figures at rest from the schematic design runs that opened this note
(cascodes only). The sinks were not recorded over the tone at tt and slow.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - at rest, before
     - +62 mV
     - +141 mV
     - -59 mV
   * - at rest, after
     - +37 mV
     - +49 mV
     - +15 mV
   * - over the tone, before
     - not recorded
     - not recorded
     - -109 mV
   * - over the tone, after
     - +5 mV
     - +18 mV
     - -38 mV

At tt and slow the smallest figure over the tone is in the cross halves of
the side whose opposite node rises, which then carry 87 uA. At fast it is in
the diode cascode of the side whose node falls.

Attempts
--------

The first two attempts ran at tt and fast on the schematic gm_gyr (signoff
sim ac1 runs of 2026-12-23, parent of commit 7cfa565).

1. Cascodes twice as wide (15.6 um, four fingers) and the vcn diode twice as
   wide (0.48 um), which lowers vcn. The gyrator stack is then saturated, but
   vcn also biases the gm_term cascodes, whose sinks fall to -98 mV at fast
   and -93 mV at tt. Gain at code 1 drops to -0.96 dB.
2. Cascodes twice as wide and sink halves half as wide, which raises the node
   common mode. The node is also the input of the next gyrator, so the input
   pairs take more current and the sinks less: the sink currents halve, the
   cascodes fall to -96 mV at fast and the cutoff moves to 62.5 MHz.
3. A vcn of its own for the gyrator from a sink replica, with the wider
   cascodes, as described above, with the figures of the table. The cutoff
   at code 1 and tt reads 48.85 MHz against 49.81 MHz before, from the
   cascode drains on the nodes and the lower mirror currents of the bias.
   This is the design now.

What is left
------------

The gm_term stacks on nodes 1 and 3 share the same node voltage at fast, and
their sink (L = 0.5 um) needs 0.24 V against 0.17 V in the gyrator. The sink
and cascode together need 0.42 V of the 0.40 V node, so no vcn can saturate
both. With vcn from its own replica (see Bias devices below saturation at the
corners) the gm_term cascodes read -27 mV at rest and -64 mV at the tone
peak at fast, and they set the smallest figure of the filter there. A wider
or shorter gm_term sink would mend it.

The gyrator sink halves have L = 0.25 um, so their current follows their
drain voltage. Lower sink drains raise the node common mode a little, and
the output cells draw more input current, which moves the output common mode
down at fast by about 1.5 mV a unit. The vbn replica is trimmed to centre the
output common mode between slow and fast (codes bench: 596 to 585 mV at fast,
604 to 617 mV at slow over codes 1 to 5).

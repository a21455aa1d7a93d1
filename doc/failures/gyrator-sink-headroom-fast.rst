Gyrator sink cascodes in triode at the fast corner
==================================================

At the fast corner the smallest Vds - Vdsat of the filter is -61 mV at rest,
in the diode and cross cascodes of every gm_gyr sink (7.8 um, l = 0.13 um,
vgs 0.49 V, vsb 0.27 V, Vds 0.124 V against a Vdsat of 0.185 V). At tt the
same devices hold +62 mV and at slow +141 mV.

The sink stack has the node common mode to share, and that is the Vgs of the
sink halves, 0.476 V at tt but 0.397 V at fast. The sink halves need 0.199 V
and the cascodes 0.185 V, which leaves 13 mV for both margins at fast. vcn
comes from a weak diode in the bias cell, which follows the threshold but not
the node, so the sink drains stay near 0.27 V and the cascodes take the whole
shortfall.

Attempts, all at tt and fast on the schematic gm_gyr (signoff sim ac1 runs of
2026-12-23, parent of commit 7cfa565):

1. Cascodes twice as wide (15.6 um, four fingers) and the vcn diode twice as
   wide (0.48 um), which lowers vcn. The gyrator stack is then saturated, but
   vcn also biases the gm_term cascodes, whose sinks fall to -98 mV at fast
   and -93 mV at tt. Gain at code 1 drops to -0.96 dB.
2. Cascodes twice as wide and sink halves half as wide, which raises the node
   common mode. The node is also the input of the next gyrator, so the input
   pairs take more current and the sinks less: the sink currents halve, the
   cascodes fall to -96 mV at fast and the cutoff moves to 62.5 MHz.

Not mended. The way left is a vcn of its own for gm_gyr, from a replica of one
sink half and its cascode at the unit's current density, so that the sink
drains follow the node common mode across corners, together with the wider
cascodes. That adds five bias lines to the gyrator and its layout.

Gyrator sinks left saturation under the tone
============================================

In the first thd run at tt the diode-half cascodes of gm_gyr fell 55 mV below
Vdsat at the tone peak. The 4 um cascodes needed about 0.2 V, and vcn held the
sink drains at 0.25 V, which left too little of the 0.48 V node for both.
Lowering vcn alone then pushed the sinks out of saturation, since the
cross-coupled half sees the tone on its gate.

The cascodes are now 12 um wide, so their Vdsat is about 0.13 V, and vcn holds
the sink drains near 0.25 V. The smallest Vds - Vdsat over the thd record is
+14 mV at tt. The cascodes are 15.6 um now and take a vcn of their own
(see Gyrator sink cascodes in triode at the fast corner).

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

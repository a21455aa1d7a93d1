Passband gain margin and output offset under mismatch
====================================================

The passband gain at code 1 must lie between -1 and +1 dB at 1 MHz. It is met
at the three sign-off corners, but the nominal design has little margin at
1.08 V and 85 C, and mismatch moves the gain by more than that margin. The
yield rows judge only the cutoff and latching, so no row fails, but a part at
those cases would miss the gain limit.

.. list-table::
   :header-rows: 1

   * - case
     - gain at code 1 (dB)
     - run
   * - ss, 1.08 V, 85 C, nominal
     - -0.948
     - ac1 at slow with temp=85
   * - ff, 1.08 V, 85 C, nominal
     - -0.968
     - ac1 at fast with vdd=1.08
   * - ss, 1.08 V, 0 C, nominal
     - -0.722
     - mc at slow, nominal of every sample
   * - ss, 1.08 V, 0 C, 30 mismatch samples
     - -0.739 mean, 0.214 sigma, -1.144 lowest
     - mc at slow, 30 samples
   * - the four samples below -1 dB (1, 22, 27, 28)
     - -1.144, -1.051, -1.120, -1.115
     - mc at slow, 30 samples

At code 5 the same samples read -2.23 dB mean and 0.21 dB sigma against
-2.15 dB for the nominal, which no row limits.

The node conductances of the ladder come from the sink of gm_gyr, a diode
half and a cross-coupled half whose conductances cancel each other. Their
difference, with the output conductance of the cascodes, sets the loss of
node L and adds to the terminations of nodes 1 and 3, which sets the passband
gain (see the note on the gyrator sink balance). The halves are 5.34 um and
5.435 um wide at L = 0.25 um, about 1.3 um2 of gate each, and the cross half
is only 1.8% wider than the diode half. The mismatch of such a small pair
moves the remainder by more than the designed imbalance, so the gain spread
under mismatch follows the sink halves.

The repair is larger sink halves at the same W/L, which keeps the operating
point and cuts the mismatch, with the skew recentred at the hot low-supply
cases, where the nominal gain is lowest. The redesign is not done yet.

Output offset and common mode
-----------------------------

The filter is pseudo-differential, so nothing removes differential offset.
The output cells copy the offset of node 3 onto the 1 kOhm loads, with a
voltage gain of their transconductance times 1 kOhm. The mc bench prints each
sample's output offset (outp - outn) and output common mode at the operating
point, at codes 1 and 5.

.. list-table::
   :header-rows: 1

   * - figure, 30 samples at ss, 1.08 V, 0 C
     - code 1
     - code 5
   * - output offset, sigma (mV)
     - 23.0
     - 41.8
   * - output offset, largest magnitude (mV)
     - 51.1
     - 85.6
   * - output common mode, mean and sigma (mV)
     - 604 and 8
     - 621 and 26
   * - output common mode, range (mV)
     - 589 to 627
     - 575 to 686
   * - output common mode of the nominal (mV)
     - 604
     - 617

Against a 300 mVpp signal the offset at code 5 is a large share of the next
stage's range. Larger input and sink pairs, or an offset trim, would reduce
it. Neither is done yet.

The figures are transistor runs with gm_gyr from its extracted layout, all
from signoff sim on 2026-12-24: the ac1 runs at ss, 1.08 V, 85 C and at ff,
1.08 V, 85 C on commit efa1f32, and the 30-sample mc run at slow (``signoff
sim signoff/lempf.toml mc --corner slow``) on commit ca8e9c2. Five settling
runs of that mc run lost their step at 1 ns and were repeated at 0.2 ns, as
its notes say. The clean-clone sign-off run of commit 309d86d, which still
had the node 1 clamps, gave -0.68 dB mean and 0.22 dB sigma over its 30
samples at code 1, with three samples at -1.02, -1.07 and -1.15 dB. Those
figures were read from the saved results of that run and were not repeated.

Bias devices below saturation at the corners
============================================

The bias cell makes every line from the 50 uA reference through mirrors and
replicas, and most of its branches stack two devices under a node that moves
with the corner. The figures of the filter benches (the smallest Vds - Vdsat
over every MOS device) put several of them below saturation at slow, at fast
and at the corner cases with 1.08 V and 85 C.

Each generator now follows what its lines feed:

- The irc source that feeds the rcomp replica has no cascode. The replica diode
  (1 um long, 20 uA) sits at 0.75 to 0.80 V at 1.08 V, which leaves about
  0.3 V for the PMOS branch, too little for a source and a cascode. Without
  the cascode the irc current follows the source's Vds and reads 22.5 uA at
  fast against 20.5 uA before, which lowers the rcomp resistance there by
  about 5%.
- The reference diode of bias_reference is a plain diode. A cascode on it
  shares its Vgs, 0.39 V at fast, against 0.23 V and 0.15 V of Vdsat. The
  diode is 7.5 um wide instead of 8 um, because its Vds is now a whole Vgs and
  the mirrors would otherwise run a few percent low.
- vcp comes from a short PMOS diode in moderate inversion (1.6 um, 0.25 um).
  The long weak diode of before put vdd - vcp at 0.83 V at fast, which left the
  cascode of the vbp replica in triode, and at 0.89 V at ss, 1.08 V, 85 C,
  which squeezed the vcp sink. vdd - vcp is now 0.79 V at fast and 0.87 V at
  slow.
- vcn of gm_term comes from a replica of the term sink and its cascode at the
  unit density, 0.3 V above its node through an rppd resistor, as vcg does for
  the gyrator (see Gyrator sink cascodes in triode at the fast corner).
- The vbn replica sink is 4.135 um instead of 4 um, which centres the output
  common mode of codes 1 to 5 between slow and fast.

Results
-------

Vds - Vdsat at rest, code 1, with the extracted gm_gyr. Before is from
signoff sim runs of ac1 at commit 4499ec5 (the circuits of the CI run of
709bf33), after from the same runs at commit ec3c85c, 2026-12-23. The cases at
1.08 V and 85 C are ac1 runs with --at vdd=1.08 --at temp=85 on the slow and
fast corners.

.. list-table::
   :header-rows: 1

   * - device
     - before
     - after
   * - irc cascode (bias_vcn_vbn_irc, M10)
     - -50 mV at slow, -156 mV at ss 1.08 V 85 C, -113 mV at ff 1.08 V 85 C
     - removed, the irc source reads +131 mV at slow, +51 mV at ss 1.08 V 85 C
   * - reference cascode (bias_reference, M5)
     - -32 mV at fast
     - removed, the reference diode reads +239 mV at tt
   * - vbp replica cascode (bias_vcp_vbp, M7)
     - -58 mV at fast
     - -21 mV at fast
   * - vcp sink (bias_vcp_vbp, M1)
     - +8 mV at slow, -54 mV at ss 1.08 V 85 C
     - +24 mV at slow, -29 mV at ss 1.08 V 85 C
   * - vcn source (bias_vcn_vbn_irc, M1)
     - +17 mV at slow, -38 mV at ss 1.08 V 85 C
     - +47 mV at slow, +10 mV at ss 1.08 V 85 C
   * - gm_term sink cascodes (on vcn)
     - -58 mV at fast
     - -27 mV at fast
   * - gm_term sinks
     - +31 mV at fast
     - +8 mV at fast, +29 mV at tt

The mirror currents move with the reference diode's Vds: the unit currents
read 3% lower at tt, 5% lower at slow and 1% lower at fast than before, which
moves the cutoff at code 1 from 49.81 to 48.85 MHz at tt, together with the
wider gyrator cascodes.

The two corner cases at 1.08 V and 85 C, code 1, from ac1 and thd runs with
--at vdd=1.08 --at temp=85. Before is make corners of commit 7ec052e, after
is commit ec3c85c, 2026-12-23, both with the extracted gm_gyr.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.08 V, 85 C, before
     - after
     - ff, 1.08 V, 85 C, before
     - after
   * - smallest Vds - Vdsat at rest
     - -155.5 mV
     - -28.9 mV
     - -113.0 mV
     - -11.1 mV
   * - smallest Vds - Vdsat over the tone
     - -155.6 mV
     - -32.8 mV
     - -113.1 mV
     - -68.7 mV
   * - THD at 300 mVpp (limit -40 dB)
     - -39.8 dB
     - -40.8 dB
     - -39.0 dB
     - -41.0 dB
   * - passband gain (limit -1 to 1 dB)
     - -0.84 dB
     - -0.95 dB
     - -1.03 dB
     - -0.97 dB

Over the tone both cases end in the PMOS cascodes of the output cells, whose
drain rises with the output while vcp stays put.

What is left
------------

At fast the gm_term stacks on nodes 1 and 3 and the vbn and vcn replicas,
which copy them, cannot all be saturated, because the node is 0.40 V and the
sink and cascode need 0.42 V. The vbp replica cascode at -21 mV sits above
them. At ss, 1.08 V, 85 C the vcp sink is a 1 um NMOS whose Vdsat of 0.24 V
is set by the reference overdrive, so vcp cannot fall much below 0.26 V, and
the smallest figure of that case is this sink at -29 mV. At ff, 1.08 V, 85 C
the smallest figures are the gm_term cascodes at -11 mV and the PMOS
cascodes of the output cells at -10 mV, since vcp is set from vdd and the
output sits at 0.6 V.

One attempt on the gm_term stack at fast, after commit 6f93465: the sinks
twice as wide (19.7 um, four fingers, same length) and the vbn and vcn
replicas of the sink twice as wide, so every current and density ratio stays.
The sink's Vdsat at fast fell only from 0.24 to 0.20 V, because at 0.5 um it
runs in moderate inversion. The stack then needs 0.38 V of the node's 0.40 V.
In ac1 runs at fast the sink read -11 mV and its cascode +33 mV, so the
smallest figure moved only from -27 to -24 mV, while the wider replicas in the
bias fell to +3.6 mV at tt (from +23.7 mV) and +17.9 mV at slow. The change was
not kept. With 20 mV left for both devices at fast, the +20 mV target at rest
is out of reach on nodes 1 and 3 without a lower sink Vdsat, which needs a
shorter or much wider sink and a new output common-mode trim.

Gyrator bench: node L conductance and the slow operating point
==============================================================

On the gyr bench with the schematic gm_gyr, the differential conductance of
node L reads -0.014 gm at tt and slow, below the 0 to 0.05 gm row, and +0.024
gm at fast. The cross-coupled sink half of each half-unit (5.48 um) is about
2.9% stronger than the diode half (5.34 um), which outweighs the output
conductance of the cascodes. At fast the cascodes sit in triode and add enough
conductance to turn the sum positive. Not mended yet. Bringing the two halves
to about 1% apart is the next attempt, together with the headroom repair at
fast, since both move the same figure.

With the extracted and merged gm_gyr in place, the gyr bench at slow loses its
operating point (transient operating point, timestep too small), the failure
already met on the filter at that corner. Not mended yet.

The figures are from signoff sim runs of the gyr bench and one signoff run of
signoff/gm_gyr.toml on 2026-12-23, transistors, schematic and extracted gm_gyr.

Gyrator bench: node L conductance and the slow operating point
==============================================================

On the gyr bench with the schematic gm_gyr, the differential conductance of
node L read -0.014 gm at tt and slow, below the 0 to 0.05 gm row, and +0.024
gm at fast. The cross-coupled sink half of each half-unit (5.48 um) was about
2.6% wider than the diode half (5.34 um), which outweighed the output
conductance of the cascodes. At fast the cascodes sit in triode and add about
0.038 gm, so the window at tt is narrow (0 to about 0.012 gm).

The conductance moves by about 0.0045 gm for each 10 nm of the cross half.
The cross half is now 5.435 um, 1.8% above the diode half. On the extracted
gm_gyr the bench reads +0.0042, +0.0052 and +0.0414 gm at tt, slow and fast.

With the extracted gm_gyr in place, the gyr bench at slow lost its operating
point at code 5 (transient operating point, timestep too small, every code pin
NaN). The code 5 point is computed after an alter of the code source, and the
deck's .nodeset on the code pins still held code 1, so the solver started with
code2 pinned to the wrong rail. The bench now drives the code pins straight
from voltage sources, which need no hint, and the slow run converges.

The figures are from signoff sim runs of the gyr bench on 2026-12-23 (commit
7cfa565 and its parent), transistors, extracted gm_gyr.

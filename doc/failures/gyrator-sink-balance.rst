Gyrator sink balance sets gain and peaking
==========================================

The gm_gyr sink is a diode half and a cross-coupled half. Their difference is
the differential conductance of node L and adds to the terminations of nodes 1
and 3. With the cross half 10% wider than the diode half, the AC run at code 1
read +1.0 dB of gain and 1.5 dB of peaking, against -0.9 dB and no peaking
with equal halves.

The cross half is 2.5% wider (8.1 against 7.9 um), which cancels the output
conductance of the cascodes. Gain at code 1 is -0.4 dB and the ripple 0.24 dB.
The same sensitivity makes sink mismatch the main term of the mismatch yield.

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

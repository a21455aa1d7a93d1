Transconductance lost at the folding node
=========================================

With the PMOS source at 0.21 V Vsd, close to its Vdsat, its output conductance
took 12% of the signal current at the folding node in gm_term and 7% in gm_gyr
(one-unit AC run at tt, 1 MHz). The two cells then had effective gm 12% and 7%
below the input device, in a ratio that moves with the corner.

The PMOS cascode gate was lowered so that the source runs at about 0.29 V Vsd,
and the source length went from 0.2 to 0.3 um. The term cascode current was
raised from 60 to 100 uA. The losses fell to 9% and 7%, and the excess phase at
250 MHz is 3.4 and 2.9 degrees.

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

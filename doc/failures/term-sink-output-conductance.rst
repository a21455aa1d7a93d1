Output cells lost gain into the 1 kOhm load
===========================================

The first gm_term unit had a plain NMOS sink (L = 0.5 um). Its output
conductance of about 44 uS a unit side sits in parallel with the 1 kOhm load,
so two output units lost about 9% of the output current at code 1, and the ten
units at code 5 lost about 44%. The AC run at code 1 with ideal bias lines read
-1.6 dB in the passband.

The sink is now cascoded by an NMOS at vcn, and the unit is switched by that
cascode gate. The sink gate vbn is a global bias. The same AC run reads
-0.4 dB at code 1 with the output common mode at 0.59 V.

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

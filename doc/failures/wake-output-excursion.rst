Output excursion at wake-up and at a code step
==============================================

The wake bench prints the lowest and highest output voltage after pd falls
(worst of codes 1 and 5) and after the step from code 1 to code 5. At tt the
outputs reach 97 mV and 641 mV after the wake-up and 89 mV and 598 mV after the
step, for some 10 ns, against a rest level of 0.6 V.

The step shows the cause most plainly. A unit that is off has its PMOS source
gate at vdd while its input device still conducts, so its folding node sits at
0 V. When the unit is switched on, vcn of that unit reaches its level within
about 2 ns through the fast charge of the bias, and the sink cascode draws its
130 uA from the output at once. The source gate vbp of the unit falls more
slowly, and the folding node must then charge from 0 V before the PMOS cascode
passes any current, which takes until about 8 ns after the step. Eight new
output units then sink about 1 mA from the two 1 kOhm loads, and the outputs
sit near 90 mV until the sources catch up. The gyrator and termination units
do the same at nodes 1, L and 3, which fall to about 0.13 V.

A resistor in series with the cascode gates of each gm_term unit delays the
sink and cuts the dip (scratch runs at tt): 50 kOhm raised the lowest output
after the step from 89 to 126 mV, 100 kOhm to 251 mV, but 100 kOhm lifted the
highest output after the wake-up at code 1 from 641 to 825 mV, and the fast
corner already rises to 0.9 V because its sources lead. The delay only moves
the error from one side to the other, at a cost in area, so it was not kept.

The repair belongs in the bias: switch vcn of a unit on only once its vbp has
reached its level. Holding the folding node of an off unit near its working
level would also work, but costs current in every unit that is off. The
figures are from the signoff sim wake run at tt on 2026-12-23
(commit 8181073) and from one-off ngspice decks kept outside the tree,
transistors on the schematic.

With the gyrator's own cascode lines and the reworked bias generators, the CI
run of commit 309d86d (extracted gm_gyr) reads a different wake-up. At tt the
outputs now stay between 451 and 835 mV after pd falls, so the dip is gone,
but they rise further: to 1155 mV at fast, 0.55 V above the rest level, where
the run of commit 709bf33 read 952 mV. The step from code 1 to code 5 still
dips to 74 to 81 mV at every corner. The cause of the rise was not traced, and
nothing was cut in this step. The vcn lines of gm_term and gm_gyr now come
from replicas whose level is set through an rppd resistor, so the order in
which vbp and the two vcn lines reach their levels after pd falls has changed,
and that order is where a repair would start.

Without the node 1 clamps (commit 2644926) node 1 starts from the source
level instead of 0 V when pd falls, and the wake-up reads differently again.
After pd falls the outputs stay between 354 and 850 mV at tt, 97 and 639 mV at
slow, and 68 and 850 mV at fast, so the rise at fast is gone and a dip to
68 mV has taken its place. The step from code 1 to code 5 is unchanged (74 to
81 mV at its lowest). These figures are from signoff sim runs of the wake
bench at tt, slow and fast on 2026-12-24 (commit 2644926, extracted gm_gyr).

Output noise above its budget
=============================

The noise bench at tt reads 441 uV rms to 100 MHz at code 1, against a budget
of 300 uV (signoff sim run of 2026-12-23, transistor bias in place). With the
ideal bias lines of the early design runs it read 382 uV, before the unit
currents were raised.

The noise bench now prints the three largest device shares of the output
noise power to 100 MHz, with the device names in its log. At tt the three are
the PMOS sources of the first gm_term unit, M6 and M1 of xt3 (3.2% each) and M6
of xo1 (3.0%). Grouped by role, the PMOS sources carry 57% of the noise power
(36% in the gyrators, 21% in gm_term), the gyrator sinks 18%, the input devices
17% and the gm_term sinks 6%. The load resistors carry 1.6%. The bias lines
carry almost nothing, because each line drives both sides of a unit alike.

The PMOS sources run at about 2.5 mS for 260 uA, twice the transconductance of
the input device, and their noise current follows that transconductance. The
way down is a lower gm/Id at the same current, which needs a larger overdrive
on vbp from the bias replica and more Vsd than the 0.29 V that the source has
at tt (Vdsat 0.19 V). A source of another size in gm_term alone would leave the
replica ratio and move the unit current, so it was not changed. Even with
every gm_term device silent the figure would be 353 uV, so the gyrators and the
bias must take part.

The figures are from signoff sim noise runs at tt on 2026-12-23, commit
8181073, transistors on the schematic.

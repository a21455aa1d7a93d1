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

Reach of the budget
-------------------

At a fixed cutoff the output noise power of the ladder falls as the capacitors
and every unit current grow together. Meeting 300 uV from 437 uV (CI run of
commit 709bf33, tt, extracted gm_gyr) that way needs 2.1 times the capacitance
and current, which puts the power at code 5 near 67 mW against the 34 mW row.

At the same power the budget needs the PMOS sources almost silent. Without
their share of 57% the figure would be about 290 uV. Their noise current
follows their transconductance, so halving it at the same current needs twice
the overdrive, another 0.19 V of Vsd. At slow the source sits 45 mV above its
Vdsat with the output at 0.6 V, so the 1.08 V supply cannot give it, and source
degeneration would take the same headroom. No cut was tried in the filter. The
budget is therefore out of reach at this supply and power unless the topology
changes, and the figure stays printed by the noise bench as it is.

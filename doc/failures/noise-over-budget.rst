Output noise above its budget
=============================

The noise bench at tt reads 441 uV rms to 100 MHz at code 1, against a budget
of 300 uV (signoff sim run of 2026-12-23, transistor bias in place). With the
ideal bias lines of the early design runs it read 382 uV, before the unit
currents were raised.

Not mended yet, and the contributions have not been broken down. The
candidates are the PMOS sources, which run at gm/Id near 10, and the noise of
the bias replicas carried on the gate lines. There is no row on noise, and the
dynamic-range stretch row waits for the model.

Distortion from common-mode ripple at twice the tone
====================================================

The first thd run at tt read -38.4 dB at 300 mVpp, although one gm_gyr unit
alone, driven with the same 40 mV per side, read -58 dB with its output
loaded. The pseudo-differential pairs turn the tone into common-mode current
at twice its frequency, about 3 mV of common-mode ripple on the nodes, and
that ripple moves the gm of every input pair, which mixes it back to the third
harmonic. With an ideal 10 mS common-mode conductance added at nodes 1, L and
3 in a scratch run the same bench read -49 dB. Lower gm/Id at the same current
did not help (-38.5 dB), because the distortion follows the ratio of signal
current to unit current.

Every unit current was raised by 30% at the same current density, so every
bias voltage stays where it was, and the capacitors grew by 30% to keep the
cutoff. The thd run at tt now reads -43.4 dB, and the power at code 5 rises to
31.4 mW. A common-mode loop with more conductance at the nodes is the way to
the -46 dB target without more power.

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

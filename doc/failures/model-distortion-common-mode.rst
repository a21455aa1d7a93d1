Model distortion without the common-mode paths
==============================================

The first cut of the model transconductor had the differential terms only: gm,
the cubic with v_L, tau, g_o, g_cm and the pin capacitances. Its AC response
and output noise matched the transistor filter, but at code 1 and tt it read a
THD of -73.5 dB at 300 mVpp and 10 MHz, against -43.9 dB for the transistors,
and its output reached 1% THD only at about 1.5 Vpp, so its dynamic range read
61.9 dB. The run was signoff sim model at tt on commit eaa6cfb, with the
extracted gm_gyr.

The block benches showed why. A lone gm_gyr at the filter's operating point is
nearly linear for differential drive and even expands slightly (v_L of about
-1.2 V), and gm_term compresses only near its current limit. The filter's
distortion comes instead from the common mode, as the failure note on
distortion from common-mode ripple at twice the tone found for the transistors: each pseudo-differential half turns the tone
into common-mode current at twice its frequency, the node common mode ripples,
and that ripple moves the gm of every input pair, which mixes the tone back to
the third harmonic. A model with no common-mode transfer cannot see it.

The transconductor now has four common-mode terms besides g_cm: the
common-mode transconductance gmc, the common-mode output current k2 v_d^2 from
the differential input, the common-mode output current k2o v_od^2 that the
output sinks draw from the differential output, and the relative gm change kc
per volt of input common mode. Each comes from a DC sweep or an AC run of the
same block benches. All common-mode quantities are referred to a reference pin
held at the fixture's 0.6 V mid-level, so the model rests with every node at
its reference and the common-mode terms leave the small-signal response alone.
With them the model reads -44.7 dB at tt (signoff sim model on commit 0366772),
within 0.8 dB of the transistors, and its dynamic range estimate falls to
49.9 dB. The page Filter model gives the figures at every corner.

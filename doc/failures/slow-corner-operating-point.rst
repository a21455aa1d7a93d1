Operating point lost at the slow corner
=======================================

The ac, thd and noise benches reach their operating point by source stepping
and, where that fails, by a power-up transient of 1 us at a 1 ns maximum step
(``optran 1 0 1 1n 1u 0`` in the control section). gmin stepping is left out,
because it fails at every case. The transient starts from zero on every node
with every source at its value at time zero, so the bias powers up as on the
chip: the fast-charge timer runs, the boost switches open and the filter
settles. The other benches reach it by source stepping alone (gminsteps=0 in
the options of signoff/lempf.toml), and the mismatch bench from its wake-up
transient.

First loss with the transistor bias
-----------------------------------

With the transistor bias in place, every bench at the slow corner failed its
operating point: gmin and source stepping failed, the transient operating
point stopped with 'timestep too small', and every node read NaN. The same
deck converged with ideal resistors in place of the rppd source and load of
the bench, with the KLU solver, or with reltol at its ngspice default of 1e-3.
The benches were then given method=gear and the default reltol, which kept
the thd figure at tt within 0.01 dB of the run at reltol = 1e-4, and .nodeset
hints on the code and pd pins.

Loss at ss, 1.32 V, 0 C
-----------------------

With the extracted gm_gyr, ac1 and thd lost the operating point again at ss
with wcs passives, 1.32 V and 0 C. In ac1 the bench's own op converged by
source stepping after both gmin stepping methods had failed, and the op of
the ac analysis that followed, on the same circuit, failed all three methods.
The transient operating point then stopped with 'timestep too small' and every
node read NaN. A one-off deck with two op commands in a row failed the same
way at the second.

The stepping was fragile at every case, not only at this one. In the ac1 and
thd runs at tt all eleven operating points failed both gmin stepping methods
and converged by source stepping alone. One-off op decks were run at up to 11
cases (tt, the eight corner cases and the two crossings). Source stepping was
the only method that worked at most of them, and which case it missed moved
with any change to the deck:

.. list-table::
   :header-rows: 1

   * - one-off op deck
     - gmin stepping converged
     - no point
   * - the bench deck
     - none of 2 tried (tt, ss 1.32 V 0 C)
     - ss 1.32 V 0 C (second op)
   * - .nodeset hints removed
     - 1 of 11 (ss 1.32 V 0 C)
     - ff 1.08 V 0 C
   * - all rppd ideal
     - none of 11
     - none, ff 1.08 V 0 C only by the transient operating point
   * - fast-charge control tied to its settled state
     - 3 of 11
     - none
   * - filter core on ideal bias voltages
     - 3 of 3 tried
     - none
   * - bias, logic and fixture without the core
     - 2 of 3 tried, not ss 1.32 V 0 C
     - none

Two parts of the circuit are involved. The first is the fast-charge timer of
the bias, an RC node behind seven logic stages. The bias alone, with the
fixture and the logic but without the filter core, fails gmin stepping at
ss 1.32 V 0 C, and passes when the fast-charge block is taken out or its
control is tied to its settled state (fast low, fast_b high). The likely
mechanism is that gmin stepping starts with every node loaded to ground, so
the timer reads low and the boost switches are closed, and the whole bias
changes state where the timer crosses the logic threshold as the load is
stepped down. The second lies between the bias and the core, because the
whole filter with the fast-charge control tied still failed gmin stepping at
8 of 11 cases, while the core on ideal bias voltages passed at every case
tried. It was not narrowed further.

No model was found to give NaN at a finite bias. In the source stepping of
the first op of ac1 at this case, which converged, an rppd of the code-change
block of line 1 (en_slow) passed the 9.9e9 V vmax warning of r3_cmc, so the
iterates run far beyond any circuit voltage on the way. A DC sweep of a single
rppd (both fixture sizes, typ and wcs, 0 and 27 C, -20 to 20 V, and the 96 um
source resistor from -1e5 to 1e5 V at body and far-end voltages from -1e6 to
1e6 V) gave no NaN. The sg13_lv models were not swept at such voltages.

Fix
---

The power-up transient uses no Newton stepping, so it is the same path at
every case. In one-off op decks it converged at all 11 cases in 32 to 41 s,
about as long as source stepping, and the output common mode lay within
2.2 uV of the point found by stepping in the same deck without the hints. The
time-dependent sources hold their value at time zero during the transient, so
the tone of the thd bench does not enter its operating point. The .nodeset
hints stay in the code source file for the benches that still use stepping,
and the transient ignores them.

.. list-table::
   :header-rows: 1

   * - figure
     - tt before
     - tt after
     - ss 1.32 V 0 C before
     - ss 1.32 V 0 C after
   * - cutoff (MHz)
     - 49.810
     - 49.810
     - no point
     - 48.833
   * - passband gain (dB)
     - -0.4952
     - -0.4952
     - no point
     - -0.3689
   * - passband ripple (dB)
     - 0.2767
     - 0.2767
     - no point
     - 0.2540
   * - attenuation beyond 3 fc (dB)
     - 37.570
     - 37.570
     - no point
     - 37.667
   * - THD at 300 mVpp (dB)
     - -43.706
     - -43.706
     - no point
     - -45.388
   * - THD output swing (mVpp)
     - 304.94
     - 304.94
     - no point
     - 305.46

At tt every figure in dB moved by less than 3e-5 dB and the cutoff by
0.06 kHz (THD -43.70560 to -43.70558 dB), and the ac1 and thd runs took 64 s
and 370 s instead of 116 s and 575 s. The ac5 run at tt, which shares the ac
bench file, read the same ripple and attenuation to 1e-6 dB (0.4854 and
43.811 dB).

At the eight corner cases of ``make corners`` the ac1 and thd runs gave the
figures below, and every operating point converged. At the seven cases that
converged before, each figure equals to the digits shown the one on the
Corners and crossings page (the make corners run of commit 7ec052e). The
misses listed there remain (the gain at ff 1.08 V 85 C, and the THD at 1.08 V
and 85 C at both processes).

.. list-table::
   :header-rows: 1

   * - figure
     - ss wcs, 1.08 V, 0 C
     - ss wcs, 1.08 V, 85 C
     - ss wcs, 1.32 V, 0 C
     - ss wcs, 1.32 V, 85 C
     - ff bcs, 1.08 V, 0 C
     - ff bcs, 1.08 V, 85 C
     - ff bcs, 1.32 V, 0 C
     - ff bcs, 1.32 V, 85 C
   * - cutoff (MHz)
     - 46.46
     - 38.45
     - 48.83
     - 40.12
     - 57.62
     - 46.75
     - 60.18
     - 48.65
   * - passband gain (dB)
     - -0.65
     - -0.84
     - -0.37
     - -0.52
     - -0.60
     - -1.03
     - -0.41
     - -0.81
   * - passband ripple (dB)
     - 0.28
     - 0.36
     - 0.25
     - 0.30
     - 0.30
     - 0.50
     - 0.27
     - 0.48
   * - attenuation beyond 3 fc (dB)
     - 37.5
     - 37.0
     - 37.7
     - 37.1
     - 37.9
     - 37.1
     - 38.0
     - 37.2
   * - THD at 300 mVpp (dB)
     - -43.1
     - -39.8
     - -45.4
     - -42.1
     - -43.4
     - -39.0
     - -45.2
     - -41.0
   * - THD output swing (mVpp)
     - 304.8
     - 303.9
     - 305.5
     - 304.9
     - 304.1
     - 301.3
     - 304.8
     - 302.3
   * - operating points of ac1 (converged of started)
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
     - 2 of 2
   * - operating points of thd (converged of started)
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9
     - 9 of 9

At the two passive crossings (ss with bcs passives at 1.08 V and 0 C, ff with
wcs passives at 1.32 V and 85 C) ac1 and thd converged at every operating
point and read the figures of the make crossings run on the same page (cutoff
54.47 and 41.55 MHz, THD -41.8 and -42.7 dB).

At code 5, ac5 and thd at ss 1.32 V 0 C also converged at every operating
point (cutoff 240.5 MHz, THD -73.3 dB at 305.8 mVpp).

The other benches (noise, codes, stab, wake, startup, power, pd and the
mismatch bench) still reach their operating points by stepping, and were not
changed or rerun.

The figures are from transistors with the extracted gm_gyr, in signoff sim
runs of ac1, ac5 and thd on 2026-12-23 (commit 4499ec5 before and commit
95647a9 after), and from one-off ngspice decks made from the ac1 deck of
commit 4499ec5 and kept outside the tree.


Transient alone at ff, 1.08 V, 0 C
----------------------------------

With the power-up transient as the only method (``optran 0 0 0``, commit
9c80986), make corners lost ac1, thd and noise at ff, 1.08 V, 0 C: the
transient stopped with 'timestep too small'. Source stepping converges there
in 14 s (one-off op deck of that case). Source stepping now comes first and
the transient second, and at ss, 1.32 V, 0 C the ac1 run falls back to the
transient and reads the same figures to 0.0001 dB. The three runs of ff,
1.08 V, 0 C on the Corners and crossings page were repeated with this change
(commits 50de391 and 6cdafb5, make corners targets run one by one), while the
page names the commit of the whole set, 9c80986. The run of noise at ss,
1.08 V, 85 C was also repeated, at 9c80986, because the first one read a bias
netlist that was being edited.

Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below holds a failing case that was
worked by hand, the fix taken into the design, and the run that covers it.
Two further cases came from a second reading of the plan and are listed as
S1 and S2. D1 to D4 came from a reading of the landed design with the drawn
gyrator, its benches and the saved results of a clean-clone sign-off run of
commit 309d86d.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A triode resistor in series with the floating C2 cannot conduct,
       because both plates sit at the node common mode. C2 is then open and
       the cutoff at code 1 moves to 55.6 MHz.
     - Blocks the specification
     - C2 has no resistor. The resistors of C1, CL and C3 sit at the vss plate.
     - ac1 (fc_code1_typ), codes (ratio rows), every corner
   * - R2
     - Headroom at the slow corner was worked with the typical threshold, so
       the nodes reach the ceiling of the PMOS stack under the tone.
     - Costs margin (THD at slow)
     - Input and sink NMOS at L = 0.25 um, PMOS source Vsd near 0.29 V,
       sink drains set through vcn, wide NMOS cascodes.
     - thd prints the smallest Vds - Vdsat over the record, ac1 and ac5 at rest
   * - R3
     - The folding node gives 20 to 40 ps of excess delay, not a few ps, so
       ratio5 and ripple at code 5 grow.
     - Costs margin (ratio and ripple)
     - R sized from the cells' own excess phase (about 35 ps), 6 Ohm on C1,
       CL and C3, one value for both cells.
     - codes (ratio5), ac5 (ripple_code5)
   * - R4
     - In power-down the bench holds node 1 at 0.6 V, so the input NMOS stay
       on and each PMOS source leaks alone across the supply.
     - Costs margin (stretch row)
     - Nodes L and 3 are clamped to vss, iref draws nothing, and the
       bench reference mirror has its own supply. Node 1 was clamped too
       until D3.
     - pd at the fast corner (pd_current)
   * - R5
     - A code step joins gate lines parked at vdd to the vbp bus and turns
       every unit off for about 100 ns.
     - Mode change, no row
     - The fast-charge path also fires on any change of the enables.
     - wake prints t_code_step_ns for a step from code 1 to 5 under a tone
   * - R6
     - Wake and start-up at code 1 miss the code-5 output common-mode error,
       which is seven times larger.
     - Bench would miss the worst case
     - Both benches run codes 1 and 5 and report the slower.
     - wake and startup, every corner
   * - R7
     - rppd moves 10% with its corner, so a fixed drive misses 300 mVpp at
       the fast corner, and a gain read as V/1 kOhm is off by 0.9 dB.
     - Bench would fail for the wrong reason
     - The thd drive comes from the 10 MHz gain at the corner, and the
       output current is read through 0 V sources.
     - thd (thd_swing), ac1 (gain_code1), fast corner
   * - R8
     - Mismatch, stability and start-up runs were left out of the CPU budget.
     - Costs margin (CI time)
     - The mc nominal is AC only, latching comes from one 100 ns kick per
       code, and the CI wall time is recorded.
     - CI wall time in the README
   * - R9
     - There was no noise budget, so dynamic range would close near 49.8 dB.
     - Costs margin (stretch row)
     - Noise budget of 300 uV rms to 100 MHz, THD target of -46 dB.
     - noise (noise_uv) and thd at code 1
   * - R10
     - Gate capacitance that moves with code is about 2.3%, not 1%.
     - Costs margin (ratio)
     - 2.5% budgeted and carried into the ratio sum.
     - codes (ratio rows), every corner
   * - R11
     - Any node-3 common-mode current error is copied ten times onto the
       1 kOhm loads at code 5.
     - Minor
     - Sink drains held by vcn, output common mode printed.
     - ac1 and ac5 print out_cm_mv
   * - S1
     - Wake and start-up taken against the end of their own record pass for
       a filter that never wakes.
     - Bench would pass a dead filter
     - Targets come from a run at the same corner and code that starts
       awake. A record that does not end at them reads as the whole record
       and prints a note.
     - wake and startup (wake and startup rows); tests of the settle
       measurement on a record that never wakes
   * - S2
     - Ripple taken to the last passband maximum reads 0 dB for a drooping
       passband that has none.
     - Bench would pass a droop beyond the row
     - Ripple is taken to the last maximum or 0.8 of the measured cutoff,
       whichever is higher.
     - ac1 and ac5 (ripple rows); a test on a drooping response
   * - L1
     - The headroom probes named schematic devices, which the extracted
       gyrator renumbers and splits by finger, so every probe would void its
       run once gm_gyr is drawn.
     - Blocks the specification
     - The figure is taken from ngspice's show over every MOS device, after
       the operating point and at six phases of the tone, without names.
       The gyrator cascodes take a vcn of their own from a sink replica,
       and the bias generators follow the nodes that they feed. The
       headroom target is met at tt and slow and missed at fast, where the
       gm_term stacks on nodes 1 and 3 have 0.40 V for 0.42 V of Vdsat (see
       the notes on the gyrator sink cascodes and on the bias devices).
     - ac1, ac5 and thd print headroom_mv with the extracted gm_gyr
   * - L2
     - Mismatch samples at slow lost their operating point at code 5, and
       the nominal repeated the kicks.
     - Blocks the specification (yield rows)
     - Each code wakes from power-down in a transient whose end state seeds
       the ac run's operating point. A settling run that loses its step is
       repeated at a finer step. The nominal runs ac only, from the
       sample's settled state.
     - mc (yield rows) in CI, and the 30-sample run in the README
   * - L3
     - The model's block benches would run gm_gyr and gm_term in other
       operating points and loads than the filter.
     - Costs margin (model rows)
     - The model bench runs one block bench per position in the filter
       (the four gm_gyr, gm_term terminating node 1 and node 3, gm_term as
       an output cell), each with every pin forced to the transistor
       filter's own operating point at that corner and code and the bias
       lines at the filter's levels. Each node's capacitance is the sum of
       cap_cmim, the wire loads, the clamps and the cells' own input and
       output capacitance.
     - model (model_fc_code1, model_2fc_code1, model_fc_code5,
       model_2fc_code5) at tt, slow and fast, worst 0.054 dB at slow, code 5
       in make model of commit 5cc0527
   * - L4
     - The 1 MHz gm ratio cannot see the wiring, and a folding node shared
       by the two ends of a row adds about 13 ps to unit A.
     - Costs margin (ratio5 and ripple at code 5)
     - Each unit is two half-units with folding nodes of their own, in the
       schematic and the layout. The gm_gyr configuration adds the excess
       phase at 250 MHz and the node L conductance on the extracted block.
       A planted layout fault of the gm_gyr configuration (three contact
       columns on every source and drain, which LVS passes) is caught by
       the code 1 phase row.
     - gyr bench (gm_gyr configuration), codes and ac5 of the filter on the
       extracted gm_gyr
   * - L5
     - Per-finger extraction would double the device count and the CI time.
     - Costs margin (CI time)
     - The filter simulates make layout's netlist, with the fingers of each
       device merged back into one, and all of Magic's capacitance kept.
     - CI wall time in the README
   * - D1
     - The filter is pseudo-differential, so nothing removes differential
       offset, and the output cells copy the offset of node 3 onto the
       1 kOhm loads. Over 30 mismatch samples at ss, 1.08 V, 0 C the
       output offset reaches 51 mV at code 1 and 86 mV at code 5, and the
       output common mode moves by up to 69 mV at code 5, which no bench
       printed.
     - Costs margin (no row)
     - The mc bench prints each sample's output offset and common mode at
       codes 1 and 5 with the nominal's. Larger input and sink pairs or an
       offset trim are left for later (see the note on the passband gain
       margin).
     - mc (offset1_mv, offset5_mv, out_cm1_mv, out_cm5_mv), no row
   * - D2
     - The gain at code 1 reads -0.95 dB at ss, 1.08 V, 85 C and -0.97 dB at
       ff, 1.08 V, 85 C against the -1 dB limit, and 4 of 30 mismatch
       samples at ss, 1.08 V, 0 C read -1.05 to -1.14 dB. The yield rows
       judge only the cutoff and latching.
     - Costs margin (gain row)
     - The mc bench prints each sample's gain at 1 MHz at codes 1 and 5, and
       the cause is recorded (the sink halves of gm_gyr). Larger sink halves
       at the same W/L, with the skew recentred at the hot low-supply cases,
       are left for later.
     - mc (gain1_db, gain5_db), ac1 in make corners and make crossings
   * - D3
     - The node 1 clamps pulled the input pins to vss in power-down, so the
       bench source drove 13.4 uA into each pin at fast, which the pd
       figure does not count and a live upstream stage would carry.
     - Wrong figure and interface hazard
     - The node 1 clamps are dropped. The pins draw 0.54 uA each, node 1
       rests at 576 mV, and the supply current is 2.92 uA against 2.91 uA
       with the clamps.
     - pd (i_inp_ua, i_inn_ua, v_inp_mv and v_inn_mv beside pd_current),
       wake and startup at every corner
   * - D4
     - rcomp's note claimed that it cancels about 35 ps of excess delay, while
       2.9 Ohm with 4.35 pF cancels about 12 ps of the 32 ps at 250 MHz.
     - Comment contradicts the circuit
     - The note gives the cancelled share from a tt operating point, and
       that the output pole takes the rest and trims fc at code 5. The
       resistors are not resized.
     - gyr (excess phase rows of the gm_gyr configuration), codes and ac5

The figures of D1 to D4 are transistor runs with gm_gyr from its extracted
layout, from signoff sim on 2026-12-24. D1 and the samples of D2 are from the
30-sample mc run at slow on commit ca8e9c2, and the nominal gains of D2 from
ac1 runs at the two cases on commit efa1f32. D3 is from the pd runs at fast
on commit 64bb8dd, with the clamps, and commit 2644926, without them. D4 is
from the excess phase of the gyr bench at tt on commit 2644926 and from an
operating point at tt in a copy of the ac1 deck of commit efa1f32. The notes
on the passband gain margin and on the power-down reference path, and the
text on rcomp's sheet, give the details.

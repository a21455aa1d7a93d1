Filter model
============

The model describes LEMPF with two Verilog-A elements compiled by OpenVAF, a
pseudo-differential transconductor and a capacitor, placed in the same ladder
as the transistor top level. Every value in the model is measured at the
corner of the run, on the filter's own cells at the filter's own operating
point, so the model follows the transistors across process, supply and
temperature. It serves the system designer of the read channel for fast
frequency-domain and distortion studies, and it gives the dynamic range
estimate, which the transistor benches cannot reach within the CI time.

The elements are model/transconductor.va (module lempf_gm) and
model/capacitor.va (module lempf_cap). ``make all`` compiles them to
build/model/transconductor.osdi and build/model/capacitor.osdi, and every
simulation of the project loads them through the osdi key of the spice table in
signoff/lempf.toml. Both use continuous-time constructs only (ddt,
white_noise, flicker_noise and algebra).

Transconductor
--------------

The element has the pins inp, inn, outp, outn and ref. With the differential
input v_d = V(inp) - V(inn), the input common mode v_c = (V(inp) + V(inn))/2 -
V(ref), the differential output v_od = V(outp) - V(outn) and the output common
mode v_oc = (V(outp) + V(outn))/2 - V(ref), the lagged input x obeys::

    x + tau dx/dt = v_d (1 - v_d^2 / (3 v_L |v_L|)) (1 + k_c v_c)

and the current into the element at each output, to ref, is::

    i(outp) = gm x / 2 + g_o v_od / 2 + g_cm v_oc + g_mc v_c + k_2 v_d^2 + k_2o v_od^2 + C_out dV(outp)/dt
    i(outn) = -gm x / 2 - g_o v_od / 2 + g_cm v_oc + g_mc v_c + k_2 v_d^2 + k_2o v_od^2 + C_out dV(outn)/dt

so the element sinks current from outp as its input rises, as a folded-cascode
unit does. Each input pin carries C_in to ground. The output noise is a white
current of density noise^2 (1 + f_corner / f) / 2 on each side, so the
differential output noise density is noise at high frequency. v_L is the
input at which the cubic's gain has fallen to zero, as in the usual form; a
negative v_L stands for a characteristic that expands, which the gm_gyr cells
show at small signal.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - unit
   * - gm
     - differential transconductance, one side's
     - S
   * - vl
     - compression voltage v_L of the cubic, negative for expansion
     - V
   * - tau
     - time constant of the pole that stands for the excess delay
     - s
   * - go
     - differential output conductance
     - S
   * - gcm
     - common-mode output conductance of one side
     - S
   * - gmc
     - common-mode output current of one side per volt of input common mode
     - S
   * - k2
     - common-mode output current of one side per square volt of differential input
     - A/V^2
   * - k2o
     - common-mode output current of one side per square volt of differential output
     - A/V^2
   * - kc
     - relative change of gm per volt of input common mode
     - 1/V
   * - cin, cout
     - capacitance of each input and each output pin to ground
     - F
   * - noise
     - differential output noise current density, white part
     - A/sqrt(Hz)
   * - fcorner
     - flicker corner of the output noise
     - Hz

The common-mode terms carry the filter's third-order distortion: each
pseudo-differential half turns the tone into common-mode current at twice its
frequency (k_2, k_2o), the node common mode ripples through the common-mode
network (g_mc, g_cm), and the ripple moves the gm of every input pair (k_c),
which mixes the tone back to the third harmonic. The failure note on model
distortion without the common-mode paths shows what the model reads without
them.

Capacitor
---------

The capacitor has the pins p and n and the one parameter c, with i = c dV(p,
n)/dt.

Model netlist
-------------

spice/lempf_model.spice holds the subcircuit lempf_model with the pins inp,
inn, outp, outn and ref, and the topology of the transistor top level. Four
transconductors form the gyrator around node L (g1l from node 1 into L, g3l
from node 3 into L, gl1 and gl3 from L back into nodes 1 and 3, with the same
pin order as the gm_gyr instances of spice/lempf.spice). Two transconductors
with their outputs tied to their inputs terminate nodes 1 and 3 (t1, t3), and
two equal output transconductors read node 3 into the output (o). C1, CL and
C3 sit on the compensation resistance of rcomp, shunted by rcomp's own
capacitance, on each side, C2 floats from node 1 to node 3 on each side, and
each node carries its wire load, and nodes L and 3 their power-down clamps, as
capacitors to ground. Every value is a parameter of the subcircuit.

The model bench places lempf_model in the fixture of the transistor benches
(benches/fixture.spice: the 50 kOhm and 100 fF source, the 1 kOhm and 100 fF
load), with ref at the fixture's 0.6 V mid-level, so every node rests at ref
and no common-mode term moves the small-signal response.

Parameter extraction
--------------------

The model bench (command bench model in signoff/lempf.toml, benches/model.py)
does the following at each corner, through the corner's header and the
sign-off netlist, so gm_gyr is simulated from its extracted layout:

1. The transistor filter at codes 1 and 5 reaches its operating point as the AC
   benches do (source stepping, then the 1 us power-up transient where it
   fails), writes every node and bias line voltage, and runs AC from 1 MHz to
   2.2 fc and, at code 1, .noise over the same span.
2. One block bench per code holds one cell for each position in the filter
   (g1l, g3l, gl1, gl3, t1, t3 and o). Every pin of every cell is forced by an
   ideal source to the transistor filter's own voltage at that corner and code,
   outputs and inputs separately, and the bias lines vbp, vcp, vcn, vcg and vbn
   are held at the filter's own levels. The cells therefore sit at the filter's
   operating point, which matters most at the fast corner, where the gm_gyr
   cascodes are in triode and the output conductance moves steeply with the
   output voltage.
3. The same deck drives every cap_cmim and cparasitic instance of the top
   level, the power-down clamps of nodes L and 3 (bias_clamps at the filter's node voltages and
   pd) and rcomp (at the filter's irc and bottom-plate voltages).

.. list-table::
   :header-rows: 1

   * - parameter
     - measurement, fc = 50 MHz times the code
   * - gm, gmc
     - differential and common-mode output current for a unit differential and
       common-mode input, real part at fc/50
   * - go, gcm
     - differential and common-mode output current for a unit differential and
       common-mode output, real part at fc/50
   * - tau
     - least-squares pole that fits the phase of gm at fc and 2 fc against its
       fc/50 value
   * - cin, cout
     - imaginary part of the input and output admittance at fc
   * - vl
     - cubic fitted to a DC sweep of the differential input within +-0.15 V
   * - k2, k2o
     - square term of the common-mode output current in DC sweeps of the
       differential input and of the differential output, within +-0.15 V
   * - kc
     - straight line through a DC sweep of the input common mode within
       +-50 mV at 20 mV differential input
   * - noise, fcorner
     - .noise of the short-circuit differential output current, 1 MHz to 2 fc,
       fitted with a white floor and a 1/f corner
   * - c1, cl, c3, c2
     - imaginary part of the admittance of each cap_cmim at fc, mean of the two
       sides
   * - cw, ck
     - the same for the cparasitic wire loads on each node and for the clamps
   * - r, cb
     - rcomp's resistance from the real part at fc/50, its capacitance from the
       imaginary part at fc

Each node's total capacitance is the sum of the cap_cmim instances, the wire
load, the clamp and the cells' own cin and cout on it. None of them is left
out, because the response near the band edge moves steeply with the node
capacitance. Every run writes parameters.csv in its folder with each
value, its unit and its source, and prints every value as NAME_cCODE = value.

The table gives the values at tt (make model at commit 5cc0527, extracted
gm_gyr). The gm of the four gyrator positions agree within 1.5% of each
other, and so do those of the three gm_term positions.

.. list-table::
   :header-rows: 1

   * - parameter
     - g1l, code 1
     - g1l, code 5
     - t1, code 1
     - t1, code 5
     - o, code 1
   * - gm (mS)
     - 1.268
     - 6.317
     - 1.235
     - 6.155
     - 1.228
   * - go (uS)
     - 6.13
     - 30.7
     - 15.7
     - 78.3
     - 16.0
   * - gcm (mS)
     - 2.74
     - 13.7
     - 0.0157
     - 0.0783
     - 0.0160
   * - tau (ps)
     - 32.0
     - 31.9
     - 38.1
     - 38.1
     - 38.6
   * - vl (V)
     - -1.19
     - -1.17
     - 0.611
     - 0.625
     - 0.609
   * - cin (fF)
     - 120
     - 108
     - 109
     - 100
     - 109
   * - cout (fF)
     - 747
     - 669
     - 121
     - 151
     - 122
   * - k2 (mA/V^2)
     - 0.944
     - 4.72
     - 0.811
     - 4.07
     - 0.808
   * - k2o (mA/V^2)
     - 1.83
     - 9.14
     - -0.0011
     - -0.0054
     - 0.0014
   * - kc (1/V)
     - 5.97
     - 5.99
     - 5.48
     - 5.50
     - 5.49
   * - noise (pA/sqrt(Hz))
     - 16.4
     - 36.7
     - 12.8
     - 28.6
     - 12.8
   * - fcorner (MHz)
     - 4.98
     - 4.98
     - 4.59
     - 4.58
     - 4.57

At tt the ladder capacitors read 4.35 pF (C1 and C3), 4.04 pF (CL) and
0.424 pF (C2), the wire loads 20 fF on nodes 1 and L and 30 fF on node 3 and
the output, the clamps 1.8 fF, and rcomp 2.89 Ohm with 565 fF on each bottom
plate.

Agreement with the transistors
------------------------------

The model bench prints the largest magnitude difference of the model's gain
from the transistor filter's, from 1 MHz up to fc and up to 2 fc, at codes 1
and 5, the output noise of both integrated from 1 MHz to 2 fc at code 1, the
model's THD of a 10 MHz tone at 300 mVpp differential output at code 1, and
the dynamic range estimate, the model's 10 MHz output level for 1% THD down to
its own output noise to 2 fc. The figures below come from ``make model`` at
commit 5cc0527 (signoff sim model at each corner, one ngspice thread, gm_gyr
from its extracted layout); the model figures are the model's, the transistor
figures the filter's at transistor level.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - slow
     - fast
   * - err_fc_c1_db (dB)
     - at most 0.5
     - 0.0065
     - 0.0070
     - 0.0071
   * - err_2fc_c1_db (dB)
     - at most 2
     - 0.0065
     - 0.0070
     - 0.0071
   * - err_fc_c5_db (dB)
     - at most 0.5
     - 0.038
     - 0.053
     - 0.030
   * - err_2fc_c5_db (dB)
     - at most 2
     - 0.042
     - 0.054
     - 0.034
   * - output noise to 2 fc, transistors (uV rms)
     -
     - 431.1
     - 433.7
     - 413.1
   * - output noise to 2 fc, model (uV rms)
     -
     - 431.3
     - 433.9
     - 413.3
   * - noise_err_db (dB)
     - at most 1 (project row)
     - 0.0034
     - 0.0035
     - 0.0036
   * - THD at 300 mVpp, model (dB)
     - within 2 dB of the transistors (target)
     - -44.7
     - -43.6
     - -44.5
   * - THD at 300 mVpp, transistors (dB)
     -
     - -43.9
     - -42.9
     - -43.0
   * - output for 1% THD, model (mVpp)
     -
     - 383
     - 362
     - 379
   * - dr_db, model estimate (dB)
     - at least 50 (stretch)
     - 49.9
     - 49.4
     - 50.2

The transistor THD figures are those of the thd bench at code 1, at 304.8,
304.6 and 303.8 mVpp, in the CI run of commit 1d4c222, the first without the
node 1 clamps. Every locked row and the project's noise row hold at every
corner. The THD target holds, with the model 0.7 to 1.5 dB cleaner than the
transistors. The dynamic range estimate misses the 50 dB stretch row at tt and
slow, because the model reaches 1% THD at 362 to 383 mVpp while its output
noise is about 430 uV rms. The 50.2 dB at fast rests on a model THD that is
1.5 dB cleaner than the transistors' there (-44.5 against -43.0 dB), so the
transistors would give about 49.5 dB if the 1% level scaled with the THD at
300 mVpp. In make model of
commit 9dea6a5, before node 1 lost its clamps, the bench's command took 44, 56
and 31 s of one core at tt, slow and fast.

Records
-------

``make model`` also runs, on the model alone and with the parameters of each
corner's run, the THD of a 10 MHz tone at code 1 against output level (16
levels from 75 to 900 mVpp) and the output noise density from 1 MHz to 1 GHz
(ten points a decade). It writes them to doc/model_records.csv, whose first
lines name the generating script and the commit. Above about 900 mVpp the
cubic folds back and the model no longer describes the filter, so the sweep
stops there.

Limits
------

- The model is linear in the common mode apart from the terms above, and its
  distortion terms are fitted within +-0.15 V of differential swing per cell.
  Clipping of gm_term at its unit current is not modelled, and the model's
  THD has been compared with the transistors at 300 mVpp only.
- The bias lines are ideal in the block benches, so their noise and their
  coupling between cells are left out. Each line drives both sides of a unit
  alike, so its noise is common mode.
- The excess delay is one pole fitted at fc and 2 fc. Beyond 2 fc the
  response is not compared with the transistors.
- The model describes the filter awake and settled at one code. Power-down,
  wake-up, code changes, the control logic and mismatch are outside it.
- The flicker corner is fitted from 1 MHz upwards, and the noise density below
  1 MHz is an extrapolation.

Fault
-----

The fault tests/faults/c2_negative_half_on_positive_node.patch connects the
negative half of C2 to n3p in the transistor top level. The model keeps C2 on
each side, so the model row model_2fc_code1 must fail with the fault in place.
On a patched copy of commit 0366772 the model bench read err_2fc_c1_db of 8.3,
11.4 and 7.9 dB at tt, slow and fast, against the 2 dB limit.

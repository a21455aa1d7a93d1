# LEMPF

LEMPF is the channel filter of a hard-disk read channel, a hard macro in IHP SG13G2. It is a third-order elliptic Gm-C low-pass filter with a differential current input and a differential current output. The -3 dB cutoff is 50 MHz times a 3-bit code (1 to 5). Every transconductor is five equal pseudo-differential folded-cascode units, and a unit is selected by driving its cascode gates with its bias gated alongside, so no switch sits in the signal path and power scales with the code. The filter is a doubly terminated LC ladder in current mode, with a floating gyrator in place of the inductor and cap_cmim capacitors. All devices are sg13_lv MOS.

```
            iref  pd  code[2:0]
              |    |     |
          +---v----v-+ +-v----------+
          |   bias   | | lempf_ctrl |  en1..en5, en1_b..en5_b
          +----+-----+ +-----+------+
               | vbp1..5 vcp1..5 vcn1..5 vbn irc
   inp/inn     |                         outp/outn
  ---->(1)=====+====(L)=====+====(3)----[2 x gm_term]---->
        |  gm_gyr 1->L       gm_gyr 3->L   |
        |  gm_gyr L->1       gm_gyr L->3   |
     gm_term (own input)           gm_term (own input)
        |        C2 floating 1..3          |
       C1         CL at node L            C3      C1, CL and C3 each on
                                                  an rcomp triode resistor
```

## Results

Figures are from transistors. gm_gyr is simulated from its drawn layout (make layout's extracted netlist, fingers merged back into one device, all of Magic's capacitance), the other cells from their xschem netlists with the kit's junction estimates, and the top level keeps estimated wire loads for the routing between blocks. There is no behavioural model yet. Every figure below comes from the CI script (`.ci/run`) run in a fresh clone of commit 309d86d with an empty HOME on 2026-12-24, which ended in SIGNOFF OPEN for the filter (22 of 29 specification items met, the other seven being the model and flow rows, both planted circuit faults caught) and SIGNOFF PASS for gm_gyr (its planted layout fault caught). The noise figures come from the `make noise` step of that run, and the gain and common mode at every code, the wake extremes and the headroom from the post steps and logs of its codes, wake, ac1 and thd runs.

| figure | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| cutoff at code 1 (MHz) | 46 to 54 at tt | 48.85 | | |
| passband gain at code 1 (dB) | -1 to 1 | -0.56 | -0.72 | -0.71 |
| cutoff ratio, code 2 to code 1 | 1.88 to 2.12 | 2.016 | 2.013 | 2.024 |
| cutoff ratio, code 3 to code 1 | 2.82 to 3.18 | 3.033 | 3.019 | 3.058 |
| cutoff ratio, code 4 to code 1 | 3.76 to 4.24 | 4.042 | 4.016 | 4.093 |
| cutoff ratio, code 5 to code 1 | 4.70 to 5.30 | 5.029 | 4.987 | 5.116 |
| ripple at code 1 (dB) | at most 1 | 0.31 | 0.31 | 0.41 |
| ripple at code 5 (dB) | at most 1.5 | 0.49 | 0.58 | 0.41 |
| attenuation beyond 3 fc, code 1 (dB) | at least 22 | 37.7 | 37.6 | 37.5 |
| attenuation beyond 3 fc, code 5 (dB) | at least 22 | 43.7 | 43.8 | 42.9 |
| THD at 300 mVpp, 10 MHz, code 1 (dB) | at most -40 | -43.9 | -42.9 | -43.0 |
| output swing of the THD run (mVpp) | at least 300 | 304.8 | 304.6 | 303.8 |
| wake-up, worst of codes 1 and 5 (ns) | at most 500 | 130 | 149 | 107 |
| code step from 1 to 5 (ns) | no row | 107 | 161 | 102 |
| start-up, worst of codes 1 and 5 (ns) | at most 1000 | 92 | 140 | 84 |
| latched codes after the kicks | 0 | 0 | 0 | 0 |
| node L common-mode overshoot, code 5 (%) | at most 30 | 0.43 | 0.38 | 0.40 |
| power at code 5 (mW) | at most 34 at tt | 31.8 | | |
| power-down current (uA), stretch | at most 2 at fast | | | 2.91 |
| output noise to 100 MHz, code 1 (uV rms) | budget 300, no row | 431 | 434 | 413 |
| gain at codes 1 to 5 (dB) | target: within 0.5 dB of code 1 | -0.56, -0.80, -1.04, -1.29, -1.53 | -0.72, -1.08, -1.44, -1.80, -2.15 | -0.71, -0.88, -1.08, -1.28, -1.48 |
| output common mode at codes 1 to 5 (mV) | target: 600 +- 20 | 600, 599, 599, 599, 599 | 604, 608, 611, 614, 617 | 596, 593, 590, 587, 585 |
| lowest and highest output after pd falls (mV) | no row | 451 and 835 | 106 and 639 | 537 and 1155 |
| lowest and highest output after the code step (mV) | no row | 75 and 662 | 81 and 669 | 74 and 690 |
| smallest Vds - Vdsat at rest, code 1 (mV) | target: at least 20 | 24 | 24 | -27 |
| smallest Vds - Vdsat over the tone (mV) | target: at least 0 | 5 | 11 | -64 |
| logic bench failures and unknown outputs | 0 | 0 and 0 | | |

The gm_gyr configuration judges the drawn block alone on the gyr bench (one gm_gyr with the filter's loads at codes 1 and 5). In that run DRC and LVS pass, gm_ratio5 reads 4.97 to 4.99, the excess phase at 250 MHz at most 3.00 degrees, and the node L conductance +0.010, +0.011 and +0.027 gm at tt, slow and fast, against 0 to 0.05.

The mismatch bench at the slow corner gave all 30 samples in that run, with cutoff deviations of at most 2.74% at code 1 and 1.99% at code 5 and no latch. Five settling runs lost their step at 1 ns and were repeated at 0.2 ns, as the bench's notes say. The gain spread over the codes (0.97, 1.43 and 0.77 dB) misses its 0.5 dB target, the headroom target is missed at fast (the gm_term stacks on nodes 1 and 3, with 0.40 V for 0.42 V of Vdsat), the noise is over its budget, and the output rises to 1.15 V after pd falls at fast. doc/failures gives the cause and the attempts of each. doc/corners.rst holds the eight corner cases and the crossings with the block benches, misses included.

That CI run took 1,414 s on 8 cores (983 s for the filter's specification rows, 42 s for its planted faults and 172 s for the layout fault of gm_gyr), within the 30-minute aim, with no other simulation of this project on the cores. Three changes brought it down from 2,030 s: gmin stepping, which never converged on this circuit, is left out of every operating point; the mismatch nominal starts its operating point from the sample's settled state instead of its own wake-up transient; and the kicks run at a 0.2 ns step. In design runs on 2026-12-23 under shared load, before the ac and thd benches took the power-up transient as their second method, ac1 took 35 s at slow, thd 231 s at tt and one mismatch sample about 90 CPU seconds.

Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Commands

Set-up and the main job, the whole filter at the typical corner (AC, THD and .noise, code 1 to 5):

    make sim CODE=1

The tests, which CI runs (build from source, pytest of the measurement code, the noise bench at the three corners, which no row reads, then `signoff run` on every configuration):

    make check

`make mc VDD=1.08` runs the mismatch bench at the slow, cold corner, and `make wake` runs the wake-up bench. Each run leaves its table in build/signoff/lempf.sim.BENCH/spec/table.md.

`make -j3 corners CODE=n` repeats the AC, THD and noise runs at ss and ff, each at 1.08 and 1.32 V and at 0 and 85 C, and `make -j3 crossings` runs ac1, thd and the block benches at the crossings of process, supply, temperature and passives. The block benches are gyr (one extracted gm_gyr with the loads of node L), term (the two output cells from node 3 into the next stage's load) and lines (the bias and rcomp alone, with the line levels of a unit and the compensation resistance), each at codes 1 and 5. Every run has its own folder in build/corners, and both targets rewrite doc/corners.rst from all runs there. Neither is part of CI.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/lempf.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| IHP SG13G2 0.3.0 in $PDK_ROOT | device models, xschem symbols, standard cells |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Magic, netgen and KLayout | the gm_gyr layout, its extraction and LVS (through signoff extract), DRC and the layout plot |
| Yosys with read_slang | maps the control logic to sg13g2 standard cells |
| Icarus Verilog | the logic benches |
| Python 3 with numpy, scipy and pytest | the measurement package and its tests |

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential signal current into node 1 |
| outp, outn | output | differential signal current into the next stage |
| code0, code1, code2 | input | cutoff code; 0 acts as 1, and 6 or 7 act as 5 |
| pd | input | power-down, active high |
| iref | input | 50 uA reference current, sunk; in power-down it draws nothing, also with the pin above vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the tree

| folder | content |
|---|---|
| cells | xschem schematics of the leaf cells gm_gyr, gm_term, rcomp and bias, and of their sub-cells (gm_gyr_half, gm_term_unit, the bias_ sheets) |
| layout | the Magic script of gm_gyr, the finger merge of its extracted netlist and the plot of its layout |
| spice | the filter top level |
| rtl, syn, tb | the control logic, its synthesis script and its Icarus benches |
| benches | ngspice decks and the mismatch command bench |
| measure | the measurement package that the benches call |
| signoff | the sign-off configurations of the filter and of gm_gyr, the locked limits, the crossings configurations and the pending list |
| doc | the design review and the notes on design failures |
| tests | pytest of the measurement code, and the planted faults |

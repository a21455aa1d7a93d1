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

Figures are from transistors. gm_gyr is simulated from its drawn layout (make layout's extracted netlist, fingers merged back into one device, all of Magic's capacitance), the other cells from their xschem netlists with the kit's junction estimates, and the top level keeps estimated wire loads for the routing between blocks. There is no behavioural model yet. Every figure below comes from the CI script (`.ci/run`) run in a fresh clone of commit 709bf33 with an empty HOME on 2026-12-23, which ended in SIGNOFF OPEN for the filter (22 of 29 specification items met, the other seven being the model and flow rows, both planted faults caught) and SIGNOFF PASS for gm_gyr. The noise figures come from the `make noise` step of that run, and the gain and common mode at every code, the wake extremes and the headroom from the post steps of its codes, wake, ac1 and thd runs.

| figure | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| cutoff at code 1 (MHz) | 46 to 54 at tt | 49.81 | | |
| passband gain at code 1 (dB) | -1 to 1 | -0.50 | -0.65 | -0.81 |
| cutoff ratio, code 2 to code 1 | 1.88 to 2.12 | 2.012 | 2.006 | 2.016 |
| cutoff ratio, code 3 to code 1 | 2.82 to 3.18 | 3.018 | 3.004 | 3.033 |
| cutoff ratio, code 4 to code 1 | 3.76 to 4.24 | 4.011 | 3.981 | 4.041 |
| cutoff ratio, code 5 to code 1 | 4.70 to 5.30 | 4.974 | 4.937 | 5.028 |
| ripple at code 1 (dB) | at most 1 | 0.28 | 0.28 | 0.48 |
| ripple at code 5 (dB) | at most 1.5 | 0.49 | 0.59 | 0.54 |
| attenuation beyond 3 fc, code 1 (dB) | at least 22 | 37.6 | 37.5 | 37.2 |
| attenuation beyond 3 fc, code 5 (dB) | at least 22 | 43.8 | 43.9 | 42.8 |
| THD at 300 mVpp, 10 MHz, code 1 (dB) | at most -40 | -43.7 | -43.1 | -41.0 |
| output swing of the THD run (mVpp) | at least 300 | 304.9 | 304.8 | 302.3 |
| wake-up, worst of codes 1 and 5 (ns) | at most 500 | 129 | 139 | 105 |
| code step from 1 to 5 (ns) | no row | 109 | 155 | 104 |
| start-up, worst of codes 1 and 5 (ns) | at most 1000 | 88 | 128 | 81 |
| latched codes after the kicks | 0 | 0 | 0 | 0 |
| node L common-mode overshoot, code 5 (%) | at most 30 | 0.34 | 0.33 | 0.27 |
| power at code 5 (mW) | at most 34 at tt | 31.6 | | |
| power-down current (uA), stretch | at most 2 at fast | | | 5.4 |
| output noise to 100 MHz, code 1 (uV rms) | budget 300, no row | 437 | 444 | 409 |
| gain at codes 1 to 5 (dB) | target: within 0.5 dB of code 1 | -0.50, -0.72, -0.96, -1.20, -1.43 | -0.65, -1.00, -1.35, -1.69, -2.03 | -0.81, -0.97, -1.15, -1.34, -1.52 |
| output common mode at codes 1 to 5 (mV) | target: 600 +- 20 | 598, 596, 594, 592, 590 | 602, 604, 605, 607, 608 | 597, 594, 591, 589, 586 |
| lowest and highest output after pd falls (mV) | no row | 128 and 677 | 76 and 655 | 387 and 952 |
| lowest and highest output after the code step (mV) | no row | 94 and 617 | 89 and 630 | 94 and 655 |
| smallest Vds - Vdsat at rest, code 1 (mV) | target: at least 20 | 35 | -50 | -59 |
| smallest Vds - Vdsat over the tone (mV) | target: at least 0 | 19 | -50 | -109 |
| logic bench failures and unknown outputs | 0 | 0 and 0 | | |

The gm_gyr configuration judges the drawn block alone on the gyr bench (one gm_gyr with the filter's loads at codes 1 and 5): DRC and LVS pass, and gm_ratio5, the excess phase at 250 MHz and the node L conductance are met at the three corners. In design runs of the gyr bench on the extracted block (signoff sim, 2026-12-23, commit 7cfa565) the node L conductance reads +0.004, +0.005 and +0.041 gm at tt, slow and fast, against 0 to 0.05.

The mismatch bench at the slow corner gave all 30 samples in that run, with cutoff deviations of at most 3.16% at code 1 and 2.64% at code 5 and no latch. The same 30 samples also ran once outside CI (doc/failures/mismatch-operating-point.rst). The gain spread over the codes (0.93, 1.38 and 0.71 dB) misses its 0.5 dB target, the headroom target is missed at slow (the irc cascode of the bias, which feeds rcomp) and at fast (the gyrator sink cascodes), and the noise is over its budget. The noise bench names the three largest device shares of the output noise power in its log: at fast in that run they are the PMOS sources M1 and M6 of the first unit of xt3 (3.5% each) and M1 of the first unit of xo1 (3.3%), and at tt the shares are 3.3, 3.3 and 3.0%. doc/failures gives the cause and the attempts of each. doc/corners.rst holds the eight corner cases and the crossings, misses included.

That CI run took 2,030 s on 8 cores (1,650 s for the filter's specification rows and 102 s for the planted faults), over the 30-minute aim. The mismatch bench is the largest part: in the run outside CI a sample took about 3.7 CPU minutes, since each code of the sample and of the nominal wakes from power-down in a 500 ns transient before its operating point. No other simulation of this project shared the cores.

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

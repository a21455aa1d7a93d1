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

Figures are from transistors unless they say model. gm_gyr is simulated from its drawn layout (make layout's extracted netlist, fingers merged back into one device, all of Magic's capacitance), the other cells from their xschem netlists with the kit's junction estimates, and the top level keeps estimated wire loads for the routing between blocks. Every figure below comes from the CI script (`.ci/run`) run in a fresh clone of commit 1d4c222 with an empty HOME on 2026-12-24, which ended in SIGNOFF PASS for the filter (all rows met, the two stretch rows printed and missed, three planted faults caught) and SIGNOFF PASS for gm_gyr (DRC, LVS, its rows and its planted layout fault). The noise figures come from the `make noise` step of that run and the model bench's transistor .noise, and the gain and common mode at every code, the wake extremes and the headroom from the post steps and logs of its codes, wake, ac1 and thd runs. The datasheet (LEMPF channel filter), written by `make datasheet` from that run, gives every figure with its min, typical and max.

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
| wake-up, worst of codes 1 and 5, 25 uA tone (ns) | at most 500 | 99 | 151 | 108 |
| code step from 1 to 5 (ns) | no row | 107 | 161 | 102 |
| start-up, worst of codes 1 and 5, 100 ns supply ramp (ns) | at most 1000 | 92 | 139 | 84 |
| latched codes after the kicks | 0 | 0 | 0 | 0 |
| node L common-mode overshoot, code 5 (%) | at most 30 | 0.43 | 0.38 | 0.40 |
| power at codes 1 to 5 (mW) | at most 34 at code 5, tt | 6.7, 13.0, 19.3, 25.5, 31.8 | | |
| power-down current (uA), stretch | at most 2 at fast | | | 2.92 |
| current into each input pin in power-down (uA) | no row | | | 0.54 |
| model against transistors, code 1, to fc and to 2 fc (dB) | at most 0.5 and 2 | 0.007, 0.007 | 0.007, 0.007 | 0.007, 0.007 |
| model against transistors, code 5, to fc and to 2 fc (dB) | at most 0.5 and 2 | 0.038, 0.042 | 0.053, 0.054 | 0.030, 0.034 |
| output noise to 100 MHz, code 1, transistors and model (uV rms) | within 1 dB of each other | 431, 431 | 434, 434 | 413, 413 |
| THD at 300 mVpp, model (dB) | target: within 2 dB of the transistors | -44.7 | -43.6 | -44.5 |
| dynamic range, model estimate (dB), stretch | at least 50 | 49.9 | 49.4 | 50.2 |
| gain at codes 1 to 5 (dB) | target: within 0.5 dB of code 1 | -0.56, -0.80, -1.04, -1.29, -1.53 | -0.72, -1.08, -1.44, -1.80, -2.15 | -0.71, -0.88, -1.08, -1.28, -1.48 |
| output common mode at codes 1 to 5 (mV) | target: 600 +- 20 | 600, 599, 599, 599, 599 | 604, 608, 611, 614, 617 | 596, 593, 590, 587, 585 |
| lowest and highest output after pd falls (mV) | no row | 354 and 850 | 97 and 639 | 68 and 850 |
| lowest and highest output after the code step (mV) | no row | 75 and 662 | 81 and 669 | 74 and 690 |
| smallest Vds - Vdsat at rest, code 1 (mV) | target: at least 20 | 24 | 24 | -27 |
| smallest Vds - Vdsat over the tone (mV) | target: at least 0 | 5 | 11 | -64 |
| logic bench failures and unknown outputs | 0 | 0 and 0 | | |
| routed control logic: violations, slack at slow and fast (ns) | 0, at least 0, at least 0 | 0, 1.138, 1.654 | | |

The gm_gyr configuration judges the drawn block alone on the gyr bench (one gm_gyr with the filter's loads at codes 1 and 5). In that run DRC and LVS pass, gm_ratio5 reads 4.97 to 4.99, the excess phase at 250 MHz at most 3.00 degrees, and the node L conductance +0.010, +0.011 and +0.027 gm at tt, slow and fast, against 0 to 0.05.

The mismatch bench at the slow corner gave all 30 samples in that run, with cutoff deviations of at most 3.26% at code 1 and 2.74% at code 5 and no latch. Over the samples the passband gain at code 1 reads -0.74 dB mean with 0.21 dB sigma (lowest -1.14 dB, which no row judges), the output offset has a sigma of 23 mV at code 1 and 42 mV at code 5, and the output common mode spans 575 to 686 mV at code 5.

The model is two Verilog-A elements (a pseudo-differential transconductor and a capacitor) in the ladder of the transistor top level. The model bench takes every parameter at each corner from block benches held at the transistor filter's own operating point, one for each position in the filter, and compares the model with the transistors in the same run. The page Filter model describes it, with its limits.

Targets that are not rows are missed and recorded in the notes on design failures with their causes and attempts: the gain spread over the codes, the headroom at fast (the gm_term stacks on nodes 1 and 3, with 0.40 V for 0.42 V of Vdsat), the noise budget of 300 uV, the output excursion at wake-up and at a code step, and the gain margin at 1.08 V and 85 C and under mismatch. The node L conductance of the gyr bench misses its row at ss, 1.32 V, 0 C, a case outside the sign-off corners. The page Corners and crossings holds the eight corner cases and the crossings with the block benches, misses included.

That CI run took 985 s on 8 cores, within the 30-minute aim, with no other simulation of this project on the cores.

Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Commands

Set-up and the main job, the whole filter at the typical corner (AC, THD and .noise, code 1 to 5):

    make sim CODE=1

The tests, which CI runs (build from source, pytest of the measurement code, the noise bench at the three corners, which no row reads, then `signoff run` on every configuration):

    make check

| command | what it does |
|---|---|
| `make layout` | draws gm_gyr in Magic, extracts it, merges its fingers, and reruns ac1 and thd of the filter with it in place at tt |
| `make model` | compiles the Verilog-A elements, runs the model bench at tt, slow and fast, and writes the model's THD against output level and its noise spectrum to doc/model_records.csv |
| `make datasheet` | writes doc/datasheet.rst and its plots in doc/plots from the last `signoff run` of both configurations, doc/corners.rst and the model records |
| `make flow` | takes lempf_ctrl through the stock OpenROAD flow into build/flow and prints its violations and slack |
| `make mc VDD=1.08` | the mismatch bench at the slow, cold corner |
| `make wake` | the wake-up bench at tt |
| `make -j3 corners CODE=n` | AC, THD and noise at ss and ff, each at 1.08 and 1.32 V and at 0 and 85 C |
| `make -j3 crossings` | ac1, thd and the block benches at the crossings of process, supply, temperature and passives |

Each run leaves its table in build/signoff/lempf.sim.BENCH/spec/table.md. The block benches are gyr (one extracted gm_gyr with the loads of node L), term (the two output cells from node 3 into the next stage's load) and lines (the bias and rcomp alone, with the line levels of a unit and the compensation resistance), each at codes 1 and 5. Every corner and crossing run has its own folder in build/corners, and both targets rewrite doc/corners.rst from all runs there. Neither is part of CI, nor are make model and make datasheet.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/lempf.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| IHP SG13G2 0.3.0 in $PDK_ROOT | device models, xschem symbols, standard cells |
| ngspice 45 | every bench |
| OpenVAF | compiles the model's Verilog-A elements |
| xschem | netlists of the leaf cells |
| Magic, netgen and KLayout | the gm_gyr layout, its extraction and LVS (through signoff extract), DRC and the layout plot |
| Yosys with read_slang | maps the control logic to sg13g2 standard cells |
| OpenROAD flow scripts in $FLOW_HOME | the control logic from RTL to GDS |
| Icarus Verilog | the logic benches |
| Python 3 with numpy, scipy and pytest | the measurement package and its tests |
| matplotlib | the datasheet's plots |

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential signal current into node 1; not clamped in power-down. With no signal current the source holds them (576 mV and 0.54 uA each with the bench source at fast); a signal current left on in power-down swings them beyond the supply rails. |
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
| spice | the filter top level and the model filter |
| model | the Verilog-A transconductor and capacitor |
| rtl, syn, tb | the control logic, its synthesis script and its Icarus benches |
| flow | the OpenROAD flow script, configuration and constraints of the control logic |
| benches | ngspice decks, the mismatch and model command benches, the model records and the corners page generator |
| measure | the measurement package that the benches call |
| signoff | the sign-off configurations of the filter and of gm_gyr, the locked limits, the crossings configurations and the pending list |
| doc | the datasheet and its generator, the model, flow and corners pages, the design review and the notes on design failures |
| tests | pytest of the measurement code, the flow figures and the layout merge, their cases, and the planted faults |

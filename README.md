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

Figures are from transistors on the schematic: xschem netlists with the kit's junction estimates, and the estimated wire loads of the top level. No block is drawn yet and there is no behavioural model yet. Every figure below comes from the CI script (`.ci/run`) run in a fresh clone of commit 840bd35 with an empty HOME on 2026-12-23, which ended in SIGNOFF OPEN. The noise figures come from the `make noise` step of that run, which calls `signoff sim` because no row reads the noise bench.

| figure | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 0 C) | fast (ff, 1.32 V, 85 C) |
|---|---|---|---|---|
| cutoff at code 1 (MHz) | 46 to 54 at tt | 49.63 | | |
| passband gain at code 1 (dB) | -1 to 1 | -0.33 | -0.46 | -0.67 |
| cutoff ratio, code 2 to code 1 | 1.88 to 2.12 | 1.999 | 1.995 | 2.002 |
| cutoff ratio, code 3 to code 1 | 2.82 to 3.18 | 2.981 | 2.972 | 2.994 |
| cutoff ratio, code 4 to code 1 | 3.76 to 4.24 | 3.938 | 3.922 | 3.963 |
| cutoff ratio, code 5 to code 1 | 4.70 to 5.30 | 4.868 | 4.835 | 4.906 |
| ripple at code 1 (dB) | at most 1 | 0.29 | 0.29 | 0.35 |
| ripple at code 5 (dB) | at most 1.5 | 0.32 | 0.40 | 0.38 |
| attenuation beyond 3 fc, code 1 (dB) | at least 22 | 37.7 | 37.6 | 37.2 |
| attenuation beyond 3 fc, code 5 (dB) | at least 22 | 43.9 | 44.0 | 42.9 |
| THD at 300 mVpp, 10 MHz, code 1 (dB) | at most -40 | -43.4 | -42.8 | -40.8 |
| output swing of the THD run (mVpp) | at least 300 | 304.9 | 304.8 | 302.2 |
| wake-up, worst of codes 1 and 5 (ns) | at most 500 | 130 | 144 | 105 |
| start-up, worst of codes 1 and 5 (ns) | at most 1000 | 90 | 137 | 82 |
| latched codes after the kicks | 0 | 0 | 0 | 0 |
| node L common-mode overshoot, code 5 (%) | at most 30 | 0.40 | 0.40 | 0.32 |
| power at code 5 (mW) | at most 34 at tt | 31.4 | | |
| power-down current (uA), stretch | at most 2 at fast | | | 3.9 |
| output noise to 100 MHz, code 1 (uV rms) | budget 300, no row | 441 | 448 | 412 |
| logic bench failures and unknown outputs | 0 | 0 and 0 | | |

The mismatch bench at the slow corner gave 24 of 30 samples in that run, with cutoff deviations of at most 2.7% at code 1 and 2.4% at code 5 and no latch. The other six lose their operating point at code 5. That CI run took 2,238 s on 8 cores (2,107 s for the specification rows and 28 s for the planted faults), over the 30-minute aim, and a leftover simulation of an earlier, stopped CI run shared the cores for most of it.

### Gain, common mode and noise breakdown

The codes bench prints the passband gain at 1 MHz at every code, its largest move from code 1 (gain_spread_db) and the output common mode at every code (out_cm1_mv to out_cm5_mv). The design target is every code within 0.5 dB of code 1 and the output common mode within 20 mV of the load's 600 mV. The common mode target is met at the three corners. The gain spread is not, and doc/failures/output-gain-and-common-mode-with-code.rst gives the cause and the attempts. The figures come from signoff sim codes runs of 2026-12-23 at commit faa9d6b, transistors on the schematic.

| figure | tt | slow | fast |
|---|---|---|---|
| gain, codes 1 to 5 (dB) | -0.34, -0.57, -0.81, -1.04, -1.28 | -0.49, -0.83, -1.19, -1.53, -1.87 | -0.67, -0.83, -1.01, -1.19, -1.38 |
| gain spread against code 1 (dB) | 0.94 | 1.39 | 0.71 |
| output common mode, codes 1 to 5 (mV) | 598, 596, 595, 593, 592 | 602, 605, 606, 608, 610 | 597, 595, 593, 590, 588 |

The wake bench prints the lowest and highest output voltage after pd falls (worst of codes 1 and 5) and after the step from code 1 to code 5. At tt they read 94 and 671 mV after the wake-up and 95 and 618 mV after the step (signoff sim wake, 2026-12-23, commit faa9d6b). The dip comes from the order in which the bias switches a unit on (doc/failures/wake-output-excursion.rst).

The noise bench also prints the three largest device shares of the output noise power to 100 MHz and names the devices in its log. At tt (signoff sim noise, 2026-12-23, commit faa9d6b) the noise is 440.8 uV, and the three are the PMOS sources M1 and M6 of the first unit of xt3 (3.2% each) and M6 of the first unit of xo1 (2.9%). doc/failures/noise-over-budget.rst groups the rest.

Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Commands

Set-up and the main job, the whole filter at the typical corner (AC, THD and .noise, code 1 to 5):

    make sim CODE=1

The tests, which CI runs (build from source, pytest of the measurement code, the noise bench at the three corners, which no row reads, then `signoff run` on every configuration):

    make check

`make mc VDD=1.08` runs the mismatch bench at the slow, cold corner, and `make wake` runs the wake-up bench. Each run leaves its table in build/signoff/lempf.sim.BENCH/spec/table.md.

`make -j3 corners CODE=n` repeats the AC, THD and noise runs at ss and ff, each at 1.08 and 1.32 V and at 0 and 85 C, and `make -j3 crossings` runs ac1, thd and the gyr bench of the extracted gm_gyr at the crossings of process, supply, temperature and passives. Every run has its own folder in build/corners, and both targets rewrite doc/corners.rst from all runs there. Neither is part of CI.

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
| iref | input | 50 uA reference current, sunk; in power-down it draws nothing only while the pin stays below vdd plus a PMOS threshold |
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

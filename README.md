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

Figures are from transistors on the schematic (xschem netlists with the kit's junction estimates and the estimated wire loads in the top level). No block is drawn yet and there is no behavioural model yet. All figures below come from one `signoff run signoff/lempf.toml` on 2026-12-23 in this work tree, before the commit that added this table; its verdict was SIGNOFF OPEN.

The table is filled from the CI run of this tree.

Rows that are not met, and parts not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Commands

Set-up and the main job, the whole filter at the typical corner (AC, THD and .noise, code 1 to 5):

    make sim CODE=1

The tests, which CI runs (build from source, pytest of the measurement code, then `signoff run` on every configuration):

    make check

`make corners CODE=n` repeats the AC, THD and noise runs at the slow and fast corners, `make mc VDD=1.08` runs the mismatch bench at the slow, cold corner, and `make wake` runs the wake-up bench. Each run leaves its table in build/signoff/lempf.sim.BENCH/spec/table.md.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/lempf.toml`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure is on the pending list |
| IHP SG13G2 0.3.0 in $PDK_ROOT | device models, xschem symbols, standard cells |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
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
| iref | input | 50 uA reference current, sunk; draws nothing in power-down |
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout of the tree

| folder | content |
|---|---|
| cells | xschem schematics of the leaf cells gm_gyr, gm_term, rcomp and bias |
| spice | the filter top level |
| rtl, syn, tb | the control logic, its synthesis script and its Icarus benches |
| benches | ngspice decks and the mismatch command bench |
| measure | the measurement package that the benches call |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review and the notes on design failures |
| tests | pytest of the measurement code, and the planted faults |

Power-down current through the reference switch
===============================================

The power-down current at fast, 85 C reads 5.4 uA against the 2 uA stretch
target, up from 3.9 uA before the bench reference moved to its 1.8 V supply.
A show of every MOS current in power-down puts 14 uA through the PMOS pass
switch of the iref pin (bias_reference, M1). Its gate is at vdd in
power-down, but the reference mirror of the bench pulls the idle pin up to
1.77 V, 0.45 V above the gate, so the switch conducts. About 8.6 uA of that
leaves through vdd and the rest through vss, and the bench counts the
reference current with the supply.

The figures are from one signoff sim run of the pd bench at fast on
2026-12-23 (commit 7cfa565, transistors, schematic), with a show of the MOS
currents added to a copy of the deck outside the tree.

Attempt: series NMOS on pd_b
----------------------------

An NMOS in series with the pin, its gate on pd_b, blocks the pin at any
voltage in power-down. In operation its gate is at vdd and its source sits at
the mirror input, near 0.6 V at slow, so it has about 0.45 V of gate drive
against a threshold raised by 0.6 V of source-to-bulk bias. A one-off ngspice
deck outside the tree (2026-12-23) drove the bench's cascode mirror into the
switch, the pass pair of bias_reference and the reference diode, with
L = 0.13 um:

.. list-table::
   :header-rows: 1

   * - series NMOS width
     - reference current at slow (ss, 1.08 V, 0 C)
     - at ss, 1.08 V, 85 C
     - at tt and fast
   * - none (as drawn)
     - 50.0 uA, pin at 0.68 V
     - 50.0 uA
     - 50.0 uA
   * - 10 um
     - 17.1 uA, pin at 1.77 V
     - 34.5 uA
     - 50.0 uA
   * - 40 um
     - 24.1 uA
     - 44.7 uA
     - 50.0 uA
   * - 100 um
     - 30.8 uA
     - 49.2 uA
     - 50.0 uA

No width passes the reference at slow, because the switch works below its
threshold there and the bench mirror leaves saturation instead. The switch was
not kept. With the bias changes of commit ec3c85c the pd bench at fast reads
5.37 uA (signoff sim, 2026-12-23, extracted gm_gyr), the same as before.

A blocking switch needs more gate drive than vdd gives at the pin voltage. One
way left is to drive the gate of the PMOS pass switch from the pin itself in
power-down (a small PMOS from the pin to that gate, on while pd_b is low, with
the n-wells of both on the pin), so that the gate follows the pin wherever the
bench lifts it. That was not simulated then.

The second attempt is in the design. In power-down the gate of the pass switch
and its n-well both sit at the higher of vdd and the pin: two 1 um PMOS
devices connect the n-well to vdd or to the pin, whichever is higher, a third
connects the gate to the n-well while pd_b is low, and an NMOS pulls the gate
to vss once pd_b rises. Awake, the n-well is at vdd and the gate at vss as
before. The pd bench at fast then reads 2.91 uA, of which 0.08 uA is the
reference, so the switch no longer leaks and the rest is the filter's own
leakage at ff and 85 C. The stretch target of 2 uA is still missed. The ac1
run at slow is unchanged to 0.001 dB, and the wake-up at slow takes 149 ns
instead of 130 ns, because the bench mirror now saturates with the pin near
1.77 V and needs longer to pull it back. A 4 um n-well device from vdd made
no difference. The figures are from signoff sim runs of pd at fast and of
ac1 and wake at slow on 2026-12-24, on commit 9c80986 and its child with the
change, extracted gm_gyr.

Input pins in power-down
------------------------

The bias cell used to clamp node 1, which is the pair of input pins, to vss
in power-down, as it still clamps nodes L and 3. The clamp pulled the pins
down against the source, so the bench's 0.6 V source drove about 13 uA into
each pin through its 50 kOhm resistor. The pd row counts only vdd and the
reference, so its figure did not show that current, and a live upstream stage
would have carried it.

The node 1 clamps were meant to keep the source from holding node 1 up, which
would leave each PMOS source of the input units as a lone off device across
the supply. Without them the supply current in power-down rises by only
0.01 uA, so the clamps saved no leakage and were dropped. Node 1 now rests
near the source level and the pins draw about 0.5 uA each. The pd bench prints
the current into each input pin (i_inp_ua, i_inn_ua) and the node 1 voltage
(v_inp_mv, v_inn_mv) in power-down beside i_pd_ua.

.. list-table::
   :header-rows: 1

   * - figure
     - node 1 clamped
     - node 1 free
   * - supply current in power-down at fast (uA)
     - 2.910
     - 2.920
   * - current into each input pin in power-down at fast (uA)
     - 13.38
     - 0.54
   * - node 1 in power-down at fast (mV)
     - 4.5
     - 575.8
   * - wake-up at tt, slow, fast (ns)
     - 129.7, 149.2, 107.4
     - 98.8, 150.8, 107.8
   * - start-up at tt, slow, fast (ns)
     - 91.8, 139.8, 84.0
     - 91.8, 139.5, 84.0
   * - lowest and highest output after pd falls at fast (mV)
     - 537 and 1155
     - 68 and 850

The stability bench at tt reads no latch and 0.43% common-mode overshoot
without the clamps. The figures are from signoff sim runs of pd at fast and of
wake and startup at tt, slow and fast on 2026-12-24, on commit 64bb8dd with
the clamps and commit 2644926 without them, and of stab at tt on commit
2644926, all with the extracted gm_gyr and the other cells from their
schematics.

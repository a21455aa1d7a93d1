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

Not mended in this step. The switch needs a series NMOS with its gate on
pd_b, which blocks the pin at any voltage, sized wide enough to pass 50 uA
with little drop at the slow corner, where the pin sits near 0.65 V.

The figures are from one signoff sim run of the pd bench at fast on
2026-12-23 (commit 7cfa565, transistors, schematic), with a show of the MOS
currents added to a copy of the deck outside the tree.

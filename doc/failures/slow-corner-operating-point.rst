Operating point lost at the slow corner
=======================================

With the transistor bias in place, every bench at the slow corner failed its
operating point: gmin and source stepping failed, the transient operating
point stopped with 'timestep too small', and every node read NaN. The same
deck converged with ideal resistors in place of the rppd source and load of
the bench, with the KLU solver, or with reltol at its ngspice default of 1e-3.

The benches now run with method=gear and the default reltol. The thd figure at
tt is the same to 0.01 dB as with reltol = 1e-4. The kit inverters that drive
code and pd also get .nodeset hints from the code, because without them the
operating point at the slow corner took minutes.

The figures are from transistors on the schematic, in design runs of 2026-12-23 (signoff sim and one-off ngspice decks kept outside the tree).

Mismatch samples lost their operating point at code 5
=====================================================

In the CI run of the first cut, six of 30 samples at the slow corner (seeds
13, 19, 20, 22, 27 and 28) failed at code 5 with 'trouble with node code0'.
The mismatch deck reached code 5 by an alter of the code source after the
code 1 runs, while its .nodeset on the code pins still held code 1. Seed 13
at code 5 with the hints of code 5 converges, but only by source stepping,
after both gmin stepping methods fail, so the operating point of the slow
corner was fragile on every sample.

Each code of the nominal and of the sample now runs in a deck of its own.
A 500 ns transient starts from power-down, where the operating point is
found by gmin stepping alone, and pd falls at 20 ns. Its end state is written
with wrnodev and given to the ac deck as .nodeset on every circuit node, so the
operating point there converges by direct iteration. The ac deck of seed 13
reproduces the transient's end state to 1 uV, and a deck with another seed
and the same hints lands at its own point.

The settling transient failed once more at seed 13, 72 ns into the run, when
the fast-charge timer ends and the boost switches open: gear at a 1 ns step
and trap at a 2 ns step both stopped with 'timestep too small', gear at a
0.2 ns step and trap at a 1 ns step ran through. In the first 30-sample run
with trap at 1 ns, five settling runs (seeds 6, 11, 13, 24 and 27) still
stopped at the same event. The stop is chaotic: the failing deck of seed 13
runs through when the output wire load moves by 1 fF, when the timer
resistor is 0.5 um shorter, or when the resistor is ideal. The settling run is
therefore repeated at a 0.2 ns maximum step where the 1 ns run loses its step,
and the mc bench prints a note for each repeat. The repeat of seed 13 ran
through in 66 s.

The 30 samples at codes 1 and 5 then ran once outside CI, with the extracted
gm_gyr in place, through ``signoff sim signoff/lempf.toml mc --corner slow
--samples 30 -j 3`` at commit 7ec052e on 2026-12-23. Every sample gave its
figures: the cutoff deviates at most 3.16% at code 1 and 2.64% at code 5 from
the nominal of the corner, and no sample latches after the kicks (largest
shift 0.031 mV). Four of the 60 settling runs of the samples were repeated at
0.2 ns (seeds 19, 26, 28 and 29), and none of the nominal runs. The run took
37 minutes on three cores, 110 minutes of CPU, about 3.7 CPU minutes a sample.

The figures are from ngspice decks run by hand on seeds 1, 2, 13, 19, 20, 22,
27 and 28 at the slow corner, code 5, on 2026-12-23 (parent of commit
fd16959), transistors, schematic gm_gyr, and from the signoff sim run of the
mc bench listed in the README.

Recorded runs
=============

These runs are too long for CI or need many mismatch samples, so they are make
targets whose results are recorded here, misses included. Each section gives
the command that made its figures. Every figure comes from the whole sampler
with the drawn core extracted, unless the section says otherwise.

Known answer of the null depth
------------------------------

``make known-answer`` runs the chain's tone-free and 40 MHz records twice at
tt, once as designed and once with a 1 Mohm res_high_po (0.35 x 1000 um) from
each gm output to vcm inside the top. The residue of each phase without the
resistor is subtracted from the one with it, so that the design's own residue
drops out, and the worst-phase formula gives the depth that the resistor
alone causes. It must read 20 log10(2 pi 40 MHz R C) within 1 dB, where R is
the resistor at that corner and C the whole capacitance of a gm output with
bank 0 switched on. A separate deck in the same run measures both
(``benches/known_answer_parts.sp``). The figures below are from ``make
known-answer`` on the circuits and benches of commit e39e16c. The run then repeats both record sets
with a deliberately coarse step (reltol 1e-3, a 100 ps first step and a
12.5 ns cap, against 25 ps and 125 ps in the chain), which must move the
figure by 1 dB or more. The same records without the resistor give the
design's own null depth, and the coarse step must move that too.

=====================================  ===========
figure                                 value
=====================================  ===========
R, res_high_po at tt                   0.9959 Mohm
C, gm output with bank 0 on            2.245 pF
expected depth                         54.99 dB
measured depth, worst phase            54.96 dB
error                                  -0.03 dB
depth with the coarse step             54.99 dB
shift from the coarse step             +0.03 dB
design's own depth, worst phase        68.28 dB
own depth with the coarse step         74.56 dB
shift of the own depth                 +6.28 dB
=====================================  ===========

The known answer is met, and the coarse step moves the design's own null depth
by 6.3 dB (its 90-degree residue falls from 48.0 to 17.0 uV), which the chain
bench's fine rerun, required to agree within 1 dB, would refuse. The condition
on the known leak's figure is missed, and the target fails on it: the coarse
step moved it by 0.03 dB. Its residue difference (201 and -124 uV at the two
phases) is ten times the design's own residue, and a numerical error that the
two runs share drops out of the difference. Scratch runs of the coarse records,
outside the tree, with a reltol of 1e-2 together with a vntol of 1 mV and an
abstol of 1 nA, or together with a trtol of 50, moved it by 0.03 and 0.01 dB
against the normal records of the run before. Earlier scratch runs on the
schematic core moved it by 0.01 dB or less with a reltol of 1e-2 and a 3 ns or
1 ns cap, and a first-order Gear run stopped with an ngspice error. The clock
edges force breakpoints every 3.125 ns, so the step never grows past a few
nanoseconds. This miss stays listed in signoff/pending.

``make known-answer`` on commit 0e5875f, whose layout shields the gm outputs,
again meets the known answer (54.99 dB measured against 55.04 dB expected, an
error of -0.05 dB) and again misses both coarse-step conditions: the coarse step
moves the known leak's figure by 0.03 dB and the design's own null depth by
only 0.10 dB (74.99 against 75.09 dB). With the couplings to the gm outputs cut,
the own depth no longer shows the coarse step either.

Decimation null
---------------

The sum of the four windows of a group has a null at every multiple of 10 MHz,
and a 10 MHz tone aliases onto DC at the 10 MS/s output. ``make
decimation-null`` runs the ``decimation_null`` bench
(``benches/decimation_null.tcl``) at tt and ss_cold, once with the drawn core
extracted and once with ``--schematic``, and writes
``build/records/decimation_null/summary.csv``. It fails when a run fails or a
figure is missing. Each corner runs six transients of ``benches/chain.sp``
with the chain's coarse settings, three ngspice processes at a time:

* the tone-free run
* the 10 MHz tone starting at its peak at 240 ns, and a quarter period
  later at 265 ns
* the 40 MHz tone at 240 ns and 246.25 ns, as in the chain
* the 1 MHz tone, whose fitted output amplitude is the reference

The residue of each phase is the mean of its ten output samples from 0.54 us on
less that of the tone-free run. The two-phase depth takes the larger of the two
residues, as the chain's null_depth_db does, and the worst-phase depth takes the
root of the sum of their squares, as null_depth_any_phase_db does. The first
null's figures come from the same run and have no fine rerun.

The figures below are from ``make decimation-null DECIMATION_JOBS=2`` on the
tree of commit 5b9fe6a, whose core layout routes each gm output on a shielded
metal4 track. In the extracted columns the core is the extracted layout and
the other blocks are schematics, and in the schematic columns every block is
a schematic.

===================================  ===========  ===========  ===========  ===========
figure                               extracted    extracted    schematic    schematic
                                     tt           ss_cold      tt           ss_cold
===================================  ===========  ===========  ===========  ===========
10 MHz null, two phases              68.11 dB     67.21 dB     98.88 dB     96.56 dB
10 MHz null, worst phase             67.95 dB     67.20 dB     95.88 dB     93.69 dB
10 MHz residue at 0 degrees          -52.15 uV    -61.16 uV    -1.54 uV     -2.05 uV
10 MHz residue at 90 degrees         10.11 uV     2.42 uV      -1.54 uV     -2.13 uV
40 MHz null, two phases              75.66 dB     60.05 dB     80.39 dB     61.97 dB
40 MHz null, worst phase             74.99 dB     57.32 dB     78.86 dB     59.09 dB
===================================  ===========  ===========  ===========  ===========

The gm outputs now couple to each top plate by 0.727 fF and to the share bus
not at all, against 1.751 and 1.637 fF before, and the 10 MHz null at the
worst phase is 8.7 dB deeper at tt and 8.3 dB deeper at ss_cold than with the
earlier layout (the table below). The model, which carries the remaining
couplings, gives 67.70 dB at tt and 65.96 dB at ss_cold (``doc/model.rst``).
On the schematic the null is 28 dB deeper still, so the remaining coupling,
which sits in the integrate switches' own contacts, still sets it. The run
took 54.6 CPU minutes (user and system) for the extracted netlist and 51.1 for
the schematic.

The earlier figures are from ``make decimation-null`` on commit ff7dc99, whose
core layout is that of commit d44df0e, and whose drivers still had the clock
buffer.

===================================  ===========  ===========  ===========  ===========
figure                               extracted    extracted    schematic    schematic
                                     tt           ss_cold      tt           ss_cold
===================================  ===========  ===========  ===========  ===========
10 MHz null, two phases              59.39 dB     58.91 dB     96.35 dB     96.25 dB
10 MHz null, worst phase             59.24 dB     58.89 dB     95.54 dB     95.50 dB
10 MHz residue at 0 degrees          -142.39 uV   -159.05 uV   -0.93 uV     -2.20 uV
10 MHz residue at 90 degrees         26.26 uV     9.90 uV      -2.06 uV     -0.96 uV
40 MHz null, two phases              70.57 dB     58.96 dB     80.48 dB     62.12 dB
40 MHz null, worst phase             70.18 dB     56.78 dB     78.94 dB     59.15 dB
===================================  ===========  ===========  ===========  ===========

On the extracted core the 10 MHz null is 36 dB shallower than on the schematic
at both corners, and at tt it is 11 dB shallower than the first null. The two
netlists differ only in the core, so the loss comes from the drawn core. The
extracted core's first-null figures agree within 0.1 dB with the chain bench's
in the README's results, which come from the same circuits. The schematic's 10
MHz residues of 1 to 2 uV have not been checked with a finer step. The
extracted runs took 73 CPU minutes (user time) and the schematic runs 70, about
30 minutes of wall time each, while other runs shared the machine.

Output after the release of reset
---------------------------------

``make reset`` runs ``benches/reset.sp``, a tone-free record from the release
of rst_n, for each of the 12 fixed-seed mismatch samples at ss_cold and
ff_hot, and checks that the first four output samples after release lie within
1 mV of their own group's settled output (the mean of its samples from 1 us
on). The worst-offset sample of the CI mismatch run is sample 4, and every
sample is run so that the worst case is covered at both corners. The figures
below are from ``make reset`` on the circuits, sequencer and benches of commit
4062328.

The sequencer issues no share and no ADC sample for group B in the first frame
after release, since group B integrates nothing until clock 16 of that frame, so
the first sample is group A's, of the four windows integrated after release.
Each cell gives the first four samples' distance from the settled output, in
mV, then the output offset.

======  ===================================  ===================================
sample  ss_cold                              ff_hot
======  ===================================  ===================================
1       0.04, -0.01, 0.00, -0.00 (-0.37)     -0.01, -0.01, -0.01, -0.01 (0.78)
2       0.03, -0.04, -0.04, -0.02 (-4.45)    0.31, -0.01, -0.00, -0.00 (-5.90)
3       -0.07, -0.00, 0.00, -0.00 (3.02)     -0.03, 0.02, 0.02, 0.01 (1.55)
4       0.32, 0.03, 0.01, 0.02 (-10.55)      0.54, -0.01, -0.01, -0.00 (-9.92)
5       0.19, 0.00, 0.01, 0.00 (-5.93)       0.35, -0.01, -0.01, -0.01 (-6.16)
6       0.27, 0.09, 0.06, 0.04 (-7.98)       0.36, 0.00, 0.00, 0.00 (-7.02)
7       -0.04, -0.00, -0.00, -0.00 (1.96)    -0.00, 0.09, 0.07, 0.05 (3.14)
8       -0.08, 0.00, 0.01, 0.01 (1.03)       -0.06, -0.12, -0.08, -0.06 (-1.54)
9       -0.10, -0.00, -0.00, -0.00 (3.22)    -0.15, 0.05, 0.04, 0.02 (3.24)
10      0.02, -0.01, 0.00, -0.00 (-1.78)     0.16, 0.02, 0.04, 0.01 (-2.12)
11      0.32, 0.25, 0.17, 0.10 (-1.72)       0.17, 0.05, 0.04, 0.03 (-1.79)
12      0.02, 0.01, 0.01, 0.00 (-0.29)       0.08, 0.06, 0.06, 0.03 (0.88)
======  ===================================  ===================================

Every one of the 24 runs meets its condition: the worst first sample is 0.54 mV
from its settled value (ff_hot, sample 4, the worst-offset sample), and the
following three samples lie within 0.25 mV everywhere.

The version before missed on 19 of the 24 runs. Its first sample after release
was group B's, which had integrated nothing, and missed by the whole output
offset (up to 11.7 mV). A rerun of ff_hot, sample 4, with the gm outputs and the
share bus probed also showed why its first group A sample was 1.36 mV off: the
share bus floated during reset, to about -1.2 V differential, and group B's
share at clock 1 of the first frame pulled it back and kicked the gm outputs
through the off integrate switches (1.5 mV differential in window 0). Leaving
that share out alone would have left the bus floating until group A's first
share, so reset now also closes both shares, and the share bus is held at vcm through the
banks' reset switches (``doc/failures.rst``).

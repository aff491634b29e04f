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
(``benches/known_answer_parts.sp``). The run then repeats both record sets
with a deliberately coarse step, which must move the figure by 1 dB or more.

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
=====================================  ===========

The known answer is met. The coarse-step condition is missed, and the target
fails on it: with a 12.5 ns step cap (two clocks) the figure moved by 0.03 dB.
Scratch runs of the same records with the schematic core, outside the tree,
moved it by 0.01 dB or less with a reltol of 1e-2 and a 3 ns cap and with a
1 ns cap, and a first-order Gear run stopped with an ngspice error. The clock edges force breakpoints every 3.125 ns, so the step never
grows past a few nanoseconds, and a 240 uV residue difference is far above the
numerical floor at those steps. The floor of the design's own residue, which is
ten times smaller, is checked by the chain bench's fine rerun instead.

Output after the release of reset
---------------------------------

``make reset`` runs ``benches/reset.sp``, a tone-free record from the release
of rst_n, for each of the 12 fixed-seed mismatch samples at ss_cold and
ff_hot, and checks that the first four output samples after release lie within
1 mV of their own group's settled output (the mean of its samples from 1 us
on). The worst-offset sample of the CI mismatch run is sample 4, and every
sample is run so that the worst case is covered at both corners.

Each cell gives the first four samples' distance from the settled output, in
mV, then the output offset.

======  ===================================  ===================================
sample  ss_cold                              ff_hot
======  ===================================  ===================================
1       0.34, 0.04, -0.01, 0.00 (-0.37)      -0.75, -0.03, -0.01, -0.01 (0.78)
2       4.41, -0.03, -0.04, -0.04 (-4.45)    5.72, 0.30, 0.00, 0.00 (-5.90)
3       -3.04, -0.01, 0.00, 0.00 (3.02)      -1.54, -0.03, 0.02, 0.02 (1.55)
4       10.57, 0.23, 0.03, 0.01 (-10.55)     -11.72, 1.36, 0.05, -0.01 (-9.92)
5       5.95, 0.11, 0.01, 0.01 (-5.93)       6.03, 0.32, -0.01, -0.01 (-6.16)
6       7.95, 0.18, 0.09, 0.06 (-7.98)       6.90, 0.31, 0.00, 0.00 (-7.02)
7       -1.94, 0.00, 0.00, 0.00 (1.96)       -3.02, 0.02, 0.10, 0.07 (3.14)
8       -0.98, -0.06, 0.00, 0.01 (1.03)      1.64, -0.03, -0.12, -0.08 (-1.54)
9       -3.21, -0.05, 0.00, 0.00 (3.22)      -3.05, -0.14, 0.05, 0.04 (3.24)
10      1.82, 0.03, -0.01, 0.00 (-1.78)      2.21, 0.15, 0.02, 0.04 (-2.12)
11      1.74, 0.09, 0.25, 0.17 (-1.72)       1.88, 0.14, 0.05, 0.04 (-1.79)
12      0.32, 0.02, 0.01, 0.01 (-0.29)       -0.79, 0.06, 0.06, 0.06 (0.88)
======  ===================================  ===================================

The run misses its condition on 19 of the 24 runs. The first sample after
release is group B's, taken in the first frame at clock 7. Group B was held in
reset until then and integrated nothing, so that sample reads vcm and misses by
the whole output offset (up to 10.6 mV at ss_cold and 11.7 mV at ff_hot). The
first group A sample, which holds the four windows integrated after release,
lies within 0.25 mV of its settled value at ss_cold and within 0.32 mV at
ff_hot, except sample 4 at ff_hot, which is 1.36 mV off. The following two
samples are within 0.25 mV everywhere. The design review's case (a gm output
left floating in reset) is therefore mended, but the sequencer still issues a
share and an ADC sample for the empty group in the first frame, and the first
group A sample at ff_hot is not yet within 1 mV for every mismatch sample. Both
stay open.

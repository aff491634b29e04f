Null depth at ss_cold
=====================

The first null is shallowest at ss_cold. On the extracted core the CI sign-off
run on commit f7cd1a5 reads 70.6, 59.0 and 70.8 dB (two phases) at tt, ss_cold
and ff_hot, and 70.2, 56.8 and 70.6 dB at the worst phase (the run on e39e16c,
before the window edges came from one sequencer output, read 68.8, 58.6 and
69.7 dB). The 50 dB row is met everywhere, and the 60 dB stretch row was
missed at ss_cold. The real-number model at tt gave 71.3 dB at the worst phase
for the same mechanism.

Since the layout of commit 5e3a7bd shields the gm outputs from the bank top
plates and the share bus (design review W7), the run of ``.ci/run`` on commit
93e4e29 reads 75.7, 60.05 and 77.5 dB (two phases) and 75.0, 57.3 and 77.4 dB
at the worst phase, so at ss_cold the stretch row is met by 0.05 dB at the
chain bench's tone phase only and missed at other phases. The
refresh mechanism below still sets the ss_cold null.

Cause
-----

The gm's output resistance is not the cause: ``benches/rout.sp`` gives at
least 482 Mohm over the swing at ss_cold, which predicts about 97 dB. The
residue comes from the CMFB refresh. Its capacitors hang on the gm outputs, on
the far side of the integrate switches from the banks, and at every window edge
one set leaves. At that instant the output is not at the bank's voltage but at
the bank's voltage plus the signal current times the integrate switch's
resistance. The bank's own integral of a 40 MHz tone is zero, but that drop is
not, and every edge meets the tone at the same phase, so each departing set
carries off the same charge in every window, which reads as a DC residue. The
switch pair measures 2.48 kohm at vcm at ss_cold against 0.43 kohm at tt, a
ratio of 15 dB, close to the 15.6 dB between the two corners' nulls.

These experiments ran on scratch copies of the whole-sampler chain at ss_cold,
with the schematic core and the 20 fF refresh capacitors and 100 fF sense
capacitors of that time, outside the tree:

==========================================  =====================================
experiment                                  result
==========================================  =====================================
tone at 0, 90 and 180 degrees               -184.1, -129.4 and +183.4 uV: the
                                            residue follows the tone's sign, so
                                            it is linear aliasing
gm output against bank 0                    the output reads +17.3 mV at the
                                            window edge, the bank -1.3 mV; the
                                            departing set holds 0.33 fC at 0
                                            degrees, 80% of the residue
charge audit of every branch on out_p and   refresh path -472 aC a window, banks
out_m, 0 degrees                            481 aC, gm cascodes -4.3 aC
refresh capacitors removed, pcs_g held      -38.8 and -46.5 uV
by a bench source
whole refresh path removed                  -0.58 and -0.45 uV, about 110 dB
==========================================  =====================================

Design attempts
---------------

Three attempts lowered the integrate switches' resistance. They were simulated
on scratch copies with the schematic core, against a base with 12 fF refresh
capacitors and the sense capacitors, which the CMFB had while the attempts
ran. Null figures are two-phase and worst-phase, and the spur is the worst of
the 12 mismatch samples at tt.

=============================  ============  =======  ============  =======  ============  =======  ==========
attempt                        ss_cold null  SINAD    tt null       SINAD    ff_hot null   SINAD    spur
=============================  ============  =======  ============  =======  ============  =======  ==========
base                           60.9 / 58.4   66.6 dB  75.5 / 73.9   74.3 dB  79.6 / 78.3   73.4 dB  -60.0 dBc
1: NMOS 8/0.15, PMOS 16/0.35   72.6 / 70.3   64.9 dB  85.4 / 84.0   67.9 dB  floor check   69.2 dB  not run
                                                                             failed
2: NMOS 8/0.15 only            70.9 / 68.4   63.2 dB  84.0 / 82.4   67.8 dB  86.3 / 84.9   68.3 dB  not run
3: NMOS 8/0.15 in 4 fingers,   72.1 / 69.4   64.3 dB  84.7 / 83.2   67.6 dB  85.7 / 85.6   69.3 dB  -55.0 dBc
PMOS 12/0.35 in 3
=============================  ============  =======  ============  =======  ============  =======  ==========

Every attempt reaches 60 dB at the worst phase at ss_cold and moves the gain by
0.03 dB or less, but each costs about 7 dB of SINAD at tt, from a third
harmonic that rises from -75.2 to -68.0 dBc, and attempt 3 costs 5 dB of the
interleave spur's margin. Attempt 1 cannot be drawn within the layout's 1 fF
integrate-line match (its int_b lines extract 9.0 fF against 7.0 fF), and at
ff_hot its null runs past 85 dB, where the chain's coarse and fine runs
disagreed by 1.6 dB. Attempt 3 was also drawn: ``make layout`` and
``signoff run signoff/core.toml`` pass with it. None of the attempts is applied,
because each weakens a binding row's margin. The cause points at the CMFB
instead: a refresh that takes no charge from the gm outputs at the window edge,
or one whose sets leave through less than the integrate switch's drop, would
remove the mechanism.

Noise
=====

The input-referred noise of the sampler at 1 MHz is an estimate from ngspice's
``.noise`` analysis of ``benches/noise.sp``. ngspice has no periodic noise
analysis, so the bench holds bank 0 integrating, leaves the gate bias resistors
in circuit and loads the gm outputs with noiseless 1 kohm resistors to vcm in
place of the common-mode loop. The noise figure ``vn_nv`` is the input-referred
differential noise at 1 MHz. The specification's stretch row asks for at most
10 nV/rtHz.

The same run keeps every device's contribution (the ``pts_per_summ`` argument
of ``.noise``) and writes them to ``noise_contributions.txt`` in its run folder.
``tools/noise_table.tcl`` groups them by instance, refers them to the input
through the bench's gain at 1 MHz and prints the largest as figures named
``vn_INSTANCE_nv``, with a table of each one's flicker part and share of the
noise power in its log. The contributions add in power, and the script fails
when they do not add up to the total.

Contributions at the typical corner
-----------------------------------

The table is from ``signoff sim signoff/aitsinc.toml noise --corner tt`` with
the noise table's post script, on the schematic netlists of commit 920af3c and
the work-tree changes listed under Tree in ``doc/crossed.rst`` (wire loads
removed from the core's schematics). It reads ``vn_nv = 17.16`` nV/rtHz. Every figure is
input-referred, in nV/rtHz, and the thermal part is the rest of the device's
noise once flicker is taken out.

======================  ======================  =====  =======  =======  =====
instance                device                  total  thermal  flicker  share
======================  ======================  =====  =======  =======  =====
xcore.xgm.xin_p         gm input device, p      10.18  7.98     6.32     35.1%
xcore.xgm.xin_m         gm input device, m      10.18  7.98     6.32     35.1%
xcore.xgm.xcs_p         PMOS current source, p  4.77   4.69     0.86     7.7%
xcore.xgm.xcs_m         PMOS current source, m  4.77   4.69     0.86     7.7%
xcore.xgm.xrb_p         gate bias resistor, p   4.17   4.17     0        5.9%
xcore.xgm.xrb_m         gate bias resistor, m   4.17   4.17     0        5.9%
rinp                    100 ohm source, p       1.29   1.29     0        0.6%
rinm                    100 ohm source, m       1.29   1.29     0        0.6%
xcore.xbn_p.xsink_ref   boost_n fold sink, p    0.90   0.52     0.74     0.3%
xcore.xbn_m.xsink_ref   boost_n fold sink, m    0.90   0.52     0.74     0.3%
======================  ======================  =====  =======  =======  =====

The ten terms hold 99.2% of the noise power. Per side, the plan budgeted 5
nV/rtHz for the input device, 3 for the current source, 2 for the bias
resistor and 1.3 for the source. The input device is twice its budget, and its
channel thermal noise alone (8.0 nV/rtHz at gm = 0.71 mS) is above the whole
device budget. The kit's model gives about 1.8 times the noise voltage that
the textbook factor of 2/3 predicts for this gm. The input device's flicker noise at 1 MHz
(6.3 nV/rtHz over 72 um2 of gate) comes second. Note that the bias resistor's
figure depends on the coupling capacitor too, because its noise current reaches
the gate through the coupling capacitor's impedance, and the resistor's own
capacitance lowers the gain slightly.

Design attempts
---------------

Three attempts at the stretch row were simulated on scratch copies of the
project, outside the tree, each from the same state as the table above. None
of them changed the product's circuits. Each copy ran the noise bench with the
table, the boost and rout benches, and a scratch AC deck built on the noise
bench's circuit that printed the input high-pass corner, the gain at 1 MHz into
the 1 kohm loads and the gm operating point. Every figure is from a schematic
simulation by ``signoff sim signoff/aitsinc.toml BENCH --corner C`` in that
copy, and every run took 1.6 to 5.1 CPU seconds.

=======  ==========================================================================
attempt  change
=======  ==========================================================================
1        gate bias resistors from 1.5 to 3 Mohm (``res_high_po`` 0.35 x 3000 um)
2        input devices from 36/2 to 144/2 um (16 fingers), the gm replica in bias
         as four parallel copies of its 3.34/2 device, and the coupling capacitor
         from 4 to 8 pF (a second 4 pF ``cap_mim_m3_1`` per side); bias resistors
         unchanged
3        attempts 1 and 2 together, with the gm branch current doubled to 120 uA:
         a second copy of each NMOS cascode, PMOS cascode and PMOS current source
         per side, and a second replica source and cascode in bias (10 uA into the
         replica)
=======  ==========================================================================

=========  =====  =======  ======  ==========  ==============  ============  ==========
attempt    vn_nv  vn_nv    vn_nv   gain at     high-pass       gm input      worst boost
           tt     ss_cold  ff_hot  1 MHz, tt   corner tt,      power, tt     margin
                                               ff_hot (kHz)    (mW)          (deg)
=========  =====  =======  ======  ==========  ==============  ============  ==========
tree       17.16  14.33    20.14   reference   23.9, 29.2      0.216         70.8
1          16.74  14.06    19.49   -0.05 dB    11.9, 14.5      0.216         70.8
2          11.86  9.52     14.27   +3.45 dB    11.1, 13.5      0.224         70.8
3          10.23  8.37     12.21   +7.69 dB    5.5, 6.7        0.440         71.7
=========  =====  =======  ======  ==========  ==============  ============  ==========

Noise is in nV/rtHz. The gm input power is twice the input device's current
times the supply. The boost margin is the worst of the four loops at tt, ss_cold
and ff_hot. The lowest output resistance over the swing at 100 kHz, at its
worst corner (ff_hot), was 226, 226, 272 and 134 Mohm for the tree and the three
attempts, against a budget of 4 Mohm, and the largest output conductance at
1 MHz rose from 7.7 to 25 nS in attempt 3 (still 40 Mohm).

Costs
~~~~~

Attempt 1 costs little. The resistor body doubles (525 to 1050 um2 per side),
the high-pass corner halves and the gate bias time constant doubles, which the
reset bypass covers. It gains only 0.4 nV/rtHz, because the resistor is the
fifth term.

Attempt 2 lowers the input devices' flicker noise by half and raises their gm
from 0.71 to 1.13 mS at nearly the same current (62 against 60 uA), because the wider device works nearer
weak inversion. The larger coupling capacitor keeps the input divider from
eating the gain (the gate capacitance grows from 0.40 to 1.47 pF). It costs
4000 um2 of MIM for the coupling capacitors and 216 um2 more gate per side. The
gain rises by 3.45 dB, since the sampler's gain is gm T / C times the input
divider. To keep the planned 17.8 dB you would need bank capacitors 1.49 times
larger (about 7,800 um2 more MIM), or you accept a full-scale input 1.49 times
smaller in the same output swing. By the offset sizing in ``spice/gm.spice``
(0.4 mV of Vth sigma at 72 um2), the input devices' offset share halves to about
0.2 mV. This is an estimate, since no mismatch run was made.

Attempt 3 comes within 3% of the row at tt (10.23 nV/rtHz) and reads 8.37
nV/rtHz at ss_cold. It adds 0.22 mW to the gm and 9 uW to the replica (about 0.84 mW in
all at tt against the 2 mW limit, by adding these to the 0.605 mW of the
power bench in the README), and raises the gain by 7.69 dB. Holding the planned gain would take
bank capacitors 2.42 times larger (about 22,000 um2 more MIM), with switches,
drivers and resets scaled to match. The CMFB sets the current-source gates,
which now control twice the current, so its loop gain doubles.

Attempts 2 and 3 were not run through the chain, mismatch, cmfb, startup or
power benches. Their null depth, SINAD, offset, spur, common-mode stability and
start-up are therefore not known.

Result
------

No attempt meets 10 nV/rtHz at the typical corner without hurting another
figure. The best figure is 10.23 nV/rtHz (attempt 3), bought with twice the gm
current and 7.7 dB more gain. What remains in attempt 3 is the input devices'
channel thermal noise (5.3 of their 6.2 nV/rtHz per side), which falls only as
the square root of gm. The stretch row stays printed as missed at
17.16 nV/rtHz. Attempt 2 gives the largest step for its cost (17.16 to 11.86),
and it is worth taking up only together with larger bank capacitors, so that
the gain stays as planned.

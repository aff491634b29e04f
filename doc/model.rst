Real-number model
=================

``model/aitsinc_model.sv`` is a real-number SystemVerilog model of the whole
sampler for chip-level simulation in Icarus or Verilator. It takes ``clk``, ``rst_n`` and a
real differential input, runs the project's own sequencer RTL for its phases,
and gives the differential ADC sample as a real with ``adc_sample`` and
``adc_clear``. ``model/model_tb.sv`` is its testbench, and the measurement
package (``tools/measure/model.tcl``) compiles and runs it from Tcl, in Icarus
by default or in Verilator (``verilator --binary --timing``). The testbench
reads its plusargs and waits for its stop time in one initial block, so both
simulators stop where ``+stop`` asks. ``make test`` builds the same parameters
in both and checks that four runs (1 MHz, 40 MHz and 10 MHz tones and a DC
step) give the same sample times and values within 1e-12 V
(``tests/model.test``); the last of the thirteen printed digits differs by one
in a few samples, which is floating-point rounding.

Equations
---------

The AC coupling is a first-order high-pass with corner ``F_HIGHPASS``. The gm
drives the current ``GM`` times the coupled input into its output node, whose
capacitance is ``C_NODE`` plus the CMFB set ``C_REFRESH`` that is on it, and
which leaks through ``R_OUT``:

    C dv/dt = GM v_in - v / R_OUT

Each bank that is on hangs on the output through the integrate switch
``R_SWITCH``. With one bank on, the output and the bank are solved exactly, so
the output runs ahead of the bank by the signal current times ``R_SWITCH``.
While two banks are on, in an overlap, they trade charge through their switches
(backward Euler in 2 ps steps). The windows follow the sequencer as the
drivers make them, from its selects and cmfb_1: a window opens ``T_SWITCH`` after its edge and closes
later by the overlap of its boundary, ``OVERLAP`` inside a group and
``OVERLAP_AB`` and ``OVERLAP_BA`` at the two group boundaries, and the
boundaries on the fall of cmfb_1 come ``EVEN_END`` later than those on its rise. At every
integrate edge the CMFB set on the output leaves with its charge and the other
set joins at the reference. A group's four banks, the share bus ``C_BUS`` and,
while ``adc_sample`` is high, the ADC capacitor ``C_ADC`` share their charge;
the bus keeps the previous group's voltage between shares. A reset leaves
``RESET_RESIDUE`` and the ADC clear ``CLEAR_RESIDUE`` of the voltage before
it, and the sample is the ADC capacitor's voltage at the fall of
``adc_sample``.

Each bank's top plate couples to the gm output of its own side by
``C_COUPLE_BANK`` and the share bus by ``C_COUPLE_BUS``. A cluster of nodes
that is off the gm output and not held at vcm (a bank waiting for its window,
the bus, or a group shared with the bus and the ADC capacitor) keeps its charge

    Q = sum (C + Cc) v - sum Cc v_out

so a step of the gm output moves every voltage of the cluster by

    dv = sum Cc dv_out / sum (C + Cc)

The gm output holds still while a cluster shares, so each coupling counts as
capacitance in the share. A bank's coupling drops out while the bank is on the
gm output, because both of its plates are then the same node. While one group
is shared and sampled, the output integrates the other group, so the sample
carries the output's move over the share. On the extracted core the four top
plates and the bus of a group couple 8.64 fF a side, against 9.24 pF of
shared capacitance at tt, so the sample takes about 1e-3 of that move.

With ``GM`` 0.7 mS, ``C_BANK`` 2 pF, ``C_ADC`` 1 pF and nothing else, the
model gives 17.82 dB at DC, (gm T / C) x 4C / (4C + Cadc), and
``tests/model.test`` checks this, the four-window sinc at 2.5 MHz, the null
depth of a known leak, 20 log10(2 pi 40 MHz R C) within 0.5 dB, the refresh
share as a gain term, and the spur of unequal group-boundary overlaps. It also
checks the coupled charge against (4 Cc_bank + Cc_bus) dv_out / (4 C + C_BUS +
C_ADC + 4 Cc_bank + Cc_bus) for a DC input that starts during a group's
sample, and that the couplings of the layout of commit d44df0e (1.751 fF a top
plate, 1.637 fF a bus) bring the 10 MHz null of the tt parameters in the
table below from 93.5 to 59.8 dB at the worst phase.

Parameters and the model bench
------------------------------

The model bench (``benches/model.tcl``, row ``model_gain``) runs three block
decks, one after another, beside the transistors' 1 MHz transient at each
corner, all on the extracted core. It builds the model's parameters from the
block decks and the core's netlist alone, and prints the model's 1 MHz gain
less the transistors'.

=============================  ==========================================
parameter                      measured by
=============================  ==========================================
GM, F_HIGHPASS                 ``benches/model_parts.sp``: differential
                               transconductance from the input pins into
                               the shorted gm outputs, 1 kHz to 10 MHz
C_NODE, C_REFRESH, C_BANK,     ``benches/model_parts.sp``: differential
C_BUS, C_ADC                   node capacitance at 1 MHz with every switch
                               open, one CMFB set on, each bank on, and the
                               ADC switch closed
R_SWITCH                       ``benches/model_parts.sp``: real part of
                               the branch that bank 0 adds at 100 MHz
R_OUT                          ``benches/rout.sp``: 100 kHz resistance at
                               0.8 V
OVERLAP, OVERLAP_AB,           ``benches/drivers_timing.sp``: mean of the
OVERLAP_BA                     NMOS and PMOS gate overlaps over two frames
RESET_RESIDUE, CLEAR_RESIDUE   memory of the resets and the ADC clear in
                               the bench's own 1 MHz transient
C_COUPLE_BANK, C_COUPLE_BUS    ``$SIGNOFF_NETLIST``: parasitic capacitors
                               of the core from each bank top plate
                               (``xbank_top0_p`` to ``xbank_top7_m``) and
                               from the share bus (``outp``, ``outm``) to
                               the gm output of its side (``out_p``,
                               ``out_m``), less those to the other
                               side's output, averaged over the 16 top
                               plates and the two buses; zero on the
                               schematic core
=============================  ==========================================

The bench prints each coupling and the spread of the 16 top plates as it reads
them.

These figures come from ``make model-records`` on the circuits of commit
497cdbe (extracted core, cmfb, bias and drivers as schematics), before the
model carried the couplings:

======================  =========  =========  =========
figure                  tt         ss_cold    ff_hot
======================  =========  =========  =========
gain, model             16.509 dB  17.077 dB  16.342 dB
gain, transistors       16.433 dB  16.918 dB  16.283 dB
gain_error_db           0.076 dB   0.160 dB   0.058 dB
GM                      0.628 mS   0.744 mS   0.548 mS
F_HIGHPASS              23.6 kHz   19.8 kHz   28.9 kHz
R_OUT                   1346 Mohm  1206 Mohm  317 Mohm
C_BANK                  2012 fF    2235 fF    1787 fF
C_NODE                  168.6 fF   172.3 fF   165.9 fF
C_REFRESH               18.7 fF    19.5 fF    17.0 fF
C_BUS                   156.0 fF   160.0 fF   151.4 fF
C_ADC                   1032 fF    1142 fF    917 fF
R_SWITCH                459 ohm    3017 ohm   295 ohm
OVERLAP                 208.4 ps   304.4 ps   154.9 ps
OVERLAP_AB, OVERLAP_BA  185.1 ps   238.6 ps   136.7,
                                              136.4 ps
======================  =========  =========  =========

The model reads 0.06 to 0.16 dB above the transistors, inside the 0.3 dB of
``model_gain``. The model bench took 3.2 CPU minutes at tt (``signoff sim``
on the same circuits), most of it in the 1.47 us chain transient.

The model bench at tt on commit 9de94b8, on the layout of commit d44df0e,
read ``C_COUPLE_BANK`` 1.751 fF on all 16 top plates and ``C_COUPLE_BUS``
1.637 fF on both buses. Since the layout of commit 5e3a7bd routes each gm
output on a shielded metal4 track, ``make model-records`` on the tree of
commit 5b9fe6a reads ``C_COUPLE_BANK`` 0.727 fF and ``C_COUPLE_BUS`` zero at
every corner, with nothing to the other side's output, and gives
``gain_error_db`` 0.054, 0.032 and 0.075 dB at tt, ss_cold and ff_hot (model
16.379, 16.950 and 16.208 dB against transistors 16.433, 16.918 and
16.283 dB). Its other parameters agree with the table above within a few
percent (the tt bank capacitance reads 2047 fF and the switch 453 ohm).

Frequency response and nulls
----------------------------

``make model-records`` also runs the model at the tt parameters for tones
from 100 kHz to 200 MHz (``build/records/model/records/``). Tones clear of the
multiples of 5 MHz give the response, and each multiple of 10 MHz, which
aliases onto DC, gives a null depth by two runs a quarter period apart.

The figures of this section and the next two come from ``make
model-records`` on the tree of commit 5b9fe6a, whose parameters carry the
couplings of the present extracted core (the model bench at the three corners,
then ``tools/model_records.tcl`` with ``--jobs 4``). The records took 43.1 CPU
minutes (user and system) with the model bench, while other runs shared the
machine.

The passband reads 16.43, 16.52, 16.38 and 15.81 dB at 0.1, 0.5, 1 and 2 MHz,
against 16.58 dB at DC, and falls below the ideal ``|sinc(4 f T)|`` by 0.05 dB at
1 MHz and 0.59 dB at 4 MHz, because the gm output and the share bus carry
part of one window's charge into the next. The multiples of 10 MHz that are
not multiples of 40 MHz, which the sum of four windows nulls, lie 67.7 dB
(10 MHz) to 97.6 dB down. The true sinc nulls at 40, 80, 120, 160 and
200 MHz read 70.7, 71.2, 73.4, 72.2 and 72.4 dB at the worst phase. The chain
bench on the transistors reads 75.0 dB at 40 MHz at tt at the worst phase
(``make decimation-null`` on the same tree, extracted core), so the model
reads the first null 4.3 dB shallower than the transistors.

Null depth against the output resistance
----------------------------------------

The same records sweep ``R_OUT`` at 40 MHz, with the refresh and without it:

==========  ============  ==============  ===========================
R_OUT       model         model without   1 / (2 pi 40 MHz R C)
                          refresh
==========  ============  ==============  ===========================
1 Mohm      54.5 dB       54.5 dB         54.2 dB
10 Mohm     68.6 dB       71.8 dB         74.2 dB
100 Mohm    70.6 dB       80.4 dB         94.2 dB
1 Gohm      70.7 dB       81.9 dB         114.2 dB
10 Gohm     70.7 dB       82.0 dB         134.2 dB
==========  ============  ==============  ===========================

At 1 Mohm the leak sets the null as the formula says. At the design's
1.35 Gohm the null is set by the CMFB set that leaves each window with the
output's drop across the integrate switch (``doc/null_depth.rst``) together
with the couplings, 70.7 dB, and by the couplings alone without the refresh,
81.9 dB. With the couplings of the layout of commit d44df0e the same records
read 67.4 and 74.3 dB, and the records of commit 497cdbe, without any
coupling, 71.3 and 105 dB.

Decimation nulls by corner
--------------------------

``make model-records`` also gives the 10 MHz (decimation) and 40 MHz (first)
nulls with each corner's own parameters in ``decimation_null.csv``, once with
the couplings and once with both set to zero. Each depth is taken against the
corner's own 1 MHz amplitude, at the worse of two phases 90 degrees apart
(``decimation_null_db``, ``null_depth_db``) and at the worst phase, from the
root of the sum of the squares of the two residues (the same names with
``_any_phase``), as ``make decimation-null`` measures them on the transistors.
The datasheet prints them beside the transistors' figures:

============================  =========  =========  =========  ==============
null                          tt         ss_cold    ff_hot     tt, without
                                                               the couplings
============================  =========  =========  =========  ==============
10 MHz, worst phase           67.7 dB    66.0 dB    66.8 dB    92.9 dB
10 MHz, worse of two phases   68.5 dB    66.1 dB    67.8 dB    93.2 dB
40 MHz, worst phase           70.7 dB    54.6 dB    74.1 dB    72.1 dB
40 MHz, worse of two phases   71.3 dB    54.6 dB    75.4 dB    72.2 dB
============================  =========  =========  =========  ==============

At tt the 10 MHz residues are 49.4 and -22.5 uV at the two phases against a
1 MHz amplitude of 131.8 mV. On the transistors the 10 MHz null reads
67.95 dB at tt and 67.20 dB at ss_cold at the worst phase (``make
decimation-null``, ``doc/records.rst``), so the model follows the coupling
within 0.3 dB at tt and 1.2 dB at ss_cold. With the couplings of the earlier
layout (1.751 and 1.637 fF) the model gave 59.8 dB at tt against the
transistors' 59.2 dB.

Sequencer skew (case C1)
------------------------

``make model-records`` finally takes the routed sequencer's arrivals at the
slow and fast Liberty corners (flow bench, ``build/flow/sequencer/
integrate_arrivals.csv``) into the model with the parameters of ss_cold and
ff_hot (``tools/skew_spur.tcl``). As built, every window edge follows cmfb_1,
so both group boundaries are its rising edge, and the arrival of its fall
against its rise only moves the boundaries that end an even window
(``EVEN_END``). For comparison the tool also times each window straight from
its own integrate output, as the drivers did before.

==========================================  ===========  ===========
figure                                      slow         fast
==========================================  ===========  ===========
cmfb_1 fall less rise (EVEN_END)            -541.8 ps    -84.5 ps
group boundary overlaps differ, as built    0.0 ps       0.3 ps
interleave spur, as built                   -101.5 dBc   -86.2 dBc
boundary overlaps differ, each window on    581.3 ps     106.7 ps
its own output
least overlap, same                         -190.0 ps    65.3 ps
                                            (a gap)
interleave spur, same                       -65.8 dBc    -33.8 dBc
least time from a select edge to its        10.48 ns     11.91 ns
window's next phase edge
==========================================  ===========  ===========

Timed from each integrate output, the windows would leave a -34 dBc spur at
fast and a gap between window 7 and window 0 at slow. As built, the spur from
the routed sequencer stays below -86 dBc, and what is left comes from the
integrate lines of the layout, which the mismatch bench measures on the
extracted core.

Planted gm fault
----------------

``tests/faults/cascode_references_swapped.patch`` swaps the two cascode
references between the boost amplifiers in the schematic and the layout, so
each amplifier drives its cascode gate to a rail and both cascodes of each
half leave saturation. The model bench on a patched and rebuilt copy at tt
reads the model's leak falling from 1346 to 0.22 Mohm (a leak time constant
of 0.44 us instead of 2.7 ms), while ``model_gain`` stays met at 0.18 dB,
since the model follows the leak. The shortest row that the leak fails is
``null_depth_tt``: the chain reads 40.8 dB against 56 dB, and sign-off
counts the fault as caught. The boost bench gives no figure with the fault,
because the amplifiers sit at the rails and their loop gain is far below one,
and the cmfb and startup rows stay met.

Design failures
===============

Each entry records a failure met while designing, its cause and the fix.
Figures name the run that showed them, and say whether the core was the
schematic or the extracted layout. Entries up to the numerical-floor check come
from the first cut, where every simulation was of schematics.

Input current low at ss_cold
----------------------------

With a plain diode-connected gm replica and 1 um long iref mirrors, the input
devices carried 55 uA at ss_cold against 64 uA at tt. The replica's drain sat
at 0.75 V against the input devices' 0.3 V, and the iref copy into the vbp
diode worked at a different drain voltage from the diode, so channel-length
modulation moved both ratios over the corners. A low-Vt cascode (gate on
``vbnc``) now holds the replica's drain near 0.3 V, and the iref diode and its
copies are 4 um long. The input devices carry 60.0, 60.8 and 58.8 uA at tt,
ss_cold and ff_hot (operating point of ``benches/boost.sp``).

Boost loop stable without its compensation capacitor
----------------------------------------------------

In the first boost_n (7.5 uA fold branches, 0.25 um fold cascodes, a wide gm
cascode as load) the NMOS-cascode loop kept 53 to 57 degrees of phase margin
with Cc removed, because the cascode gate itself and fold poles near 500 MHz
set the dominant pole. The tail current went to 14 uA, the fold cascodes to
1 um, and the gm cascodes were shortened (NMOS 16/0.25, PMOS 40/0.35) so that
Cc (290 fF in boost_n, 510 fF in boost_p) dominates the output load. Without
Cc the loops now keep only 21 to 42 degrees, with it 70 to 80 degrees at every
corner (``benches/boost.sp``).

PMOS cascode bias near ground at ss_cold
----------------------------------------

``vbpc`` fell to 54 mV at ss_cold, leaving its sink in triode, because
regular-Vt PMOS cascodes need about 1.3 V of source-gate voltage at -40 C.
The boost amplifiers' PMOS cascodes and the ``vbpc`` diode are now low-Vt
devices (``vbpc`` is 0.54 V at ss_cold).

boost_p gain collapse at ff_hot
-------------------------------

The PMOS-cascode loop gain fell from 65 dB at tt to 43 dB at ff_hot, because
an 80 um low-Vt gm cascode put ``pcas_g`` at 1.50 V and left 0.13 V across
boost_p's output cascode. The gm's PMOS cascode was narrowed to 40 um, which
lowers ``pcas_g`` to 1.43 V and gives 48.5 dB at ff_hot.

Output resistance read low with the bank switch closed
------------------------------------------------------

The first output-resistance deck read 3.3 Mohm at 1 MHz with bank 0 on. The
switch resistance in series with the 2 pF bank adds w^2 Ron C^2 to the real
part of the node admittance (about 300 nS at 1 MHz), which stores charge
rather than leaking it. ``benches/rout.sp`` now measures with every bank
switch open and holds the node at DC through a 1 MH bench inductor whose
admittance is removed from the result exactly.

Standard-Vt bank switches near off at vcm
-----------------------------------------

At ss_cold (1.62 V, -40 C) a 2 um standard NMOS switch at 0.8 V measured
83 kohm and a 4 um standard PMOS 5 Mohm, so the bank, reset, share and CMFB
switches could not settle a 2 pF bank within a clock (``benches/dev_switch``
operating point, not kept). The bank array, ADC model and CMFB switches are
now low-Vt devices (NMOS 4/0.15, PMOS 8/0.35 in the banks), which measure
about 3 kohm together at ss_cold.

Drivers too slow to simulate
----------------------------

The first drivers retimed every phase with sky130_fd_sc_hd flip-flops on the
falling clock edge (666 transistors, three quarters of the sampler). A 0.3 us
transient at tt took 148 s with those drivers and 5.7 s with the analog blocks
alone, so the chain bench would have taken over two CPU hours per corner. The
drivers were cut to one NOR, one buffer and one inverter per integrate phase
and plain inverters elsewhere (about 180 transistors); the same run takes 36 s.
The retiming that would make the windows immune to the routed sequencer's
output skew is left for the flow (case C1 of the design review).

Uneven window edges with mixed flip-flop types
----------------------------------------------

In the retiming drivers, int0 and cmfb_1 used set-type flip-flops (dfstp_1)
whose clock-to-output rise is about 90 ps slower than the reset-type dfrtp_1
of the other phases, so window 0 was 93 ps short and the int7 to int0 overlap
175 ps against 263 ps elsewhere at tt (``benches/drivers_timing.sp`` on that
cut). Every integrate flip-flop became one type with set and reset pins. The
flip-flops were later removed altogether (see above); the lesson holds for the
retiming that the flow may bring back.

Driver overlap too long at ss_cold
----------------------------------

With a NOR2_1 driving the two 8 um PMOS switch gates, its series pull-up made
the turn-off so slow that the overlap was 290 ps at tt and 556 ps at ss_cold
(scratch driver deck with the bank loads). The NOR is now a nor2_2 with a
buf_1 on its second input, so the buffer sets most of the overlap:
``benches/drivers_timing.sp`` gives 199 to 206 ps at tt, 354 to 371 ps at
ss_cold and 142 to 162 ps at ff_hot.

CMFB phases too close
---------------------

With a clkdlybuf4s25_1 as the turn-on delay of the CMFB phases, the new set's
PMOS switches turned on only 42 ps after the old set's NMOS switches turned off
at tt (``benches/drivers_timing.sp``), because the NAND drives the PMOS line
directly and the NMOS line one inverter later. The delay cell is now a
clkdlybuf4s50_1, which gives 247 ps at tt, 375 ps at ss_cold and 179 ps at
ff_hot.

Driver bench step too fine, then too coarse
-------------------------------------------

A ``.tran 5p`` forced a 5 ps step and the driver bench did not finish in 15
CPU minutes. With a 200 ps step cap and ngspice's trtol raised back to 7, the
overlap of identical edges scattered by up to 90 ps. The benches keep trtol at
1, which ngspice sets whenever XSPICE devices are present, with a step cap of
250 ps or less; edges then agree within a few picoseconds with a 20 ps cap run
(``benches/drivers_timing.sp`` on the retiming drivers).

d_cosim does not survive a second transient
-------------------------------------------

The first chain deck ran its four transients in one ngspice session with
``alterparam`` and ``reset`` between them. From the second transient on, the
Icarus co-simulation reported "mismatched XSPICE/co-simulator input counts:
2/0" and its outputs stayed low, so ``adc_sample`` never fell and no sample was
taken. A second ``tran`` without ``reset`` fails the same way. The chain bench
is now a command (``benches/chain.tcl``) that runs each transient in its own
ngspice process from one deck (``benches/chain.sp``).

Tone start in the first counted samples
---------------------------------------

With the tones starting at 400 ns and samples counted from 0.54 us, the first
group A sample of the 40 MHz runs was 0.76 mV off and the second 7 uV off,
because the partial window at the tone's start reaches later banks through the
carry-over of the gm output node and the share bus. The null depth read 64.9 dB
and the SINAD 39.1 dB at tt. The tones now start at 240 ns, two output samples
before the first counted one, and the chain bench at tt reads 74.7 dB and
79.8 dB (CI sign-off run).

Numerical-floor check failed at ff_hot
--------------------------------------

The chain bench at ff_hot read a null depth of 82.5 dB, and 79.7 dB from the
fine rerun, so the post script failed as it must. Two causes were found. The
options set in the control section came before ``reset``, which clears them,
so neither run used the tolerance it named; and a ``$variable`` in an
``option`` line is not expanded at all. Separate runs of the 90 degree phase
at ff_hot then showed that the time step, not the tolerance, moved the
residue: 9.97 uV with a 250 ps step cap, 13.74 uV with 125 ps, 12.75 uV with
125 ps and a reltol of 1e-4, and 13.86 uV with 62.5 ps and 1e-5. The bench now
writes each run's deck with its values in place, sets the options after
``reset``, and runs the coarse transients at ngspice's default reltol of 1e-3
with a 125 ps cap and the fine one at 1e-4 with 62.5 ps. The three corners
then agree within 1 dB (``signoff sim``, chain). Because ngspice had gone on
after the option error, the bench now also fails a run whose log holds an
error or the co-simulation's warning that it has stopped.

Bank reset and ADC clear left part of the previous sample at ss_cold
--------------------------------------------------------------------

In the first cut the bank reset (NMOS 4/0.15 and PMOS 8/0.35, about 3 kohm
at ss_cold) left 0.6 to 1% of the previous sample on a 2 pF bank after its
five clocks, and the ADC model's clear (1/0.15 and 2/0.35) left up to half of
what remained on the 1 pF. SINAD at ss_cold read 51.6 dB against 79.8 dB at
tt, and the same with a tenth of the tolerance. The reset switches were doubled
(NMOS 8/0.15, PMOS 16/0.35, about 1.5 kohm) with inv_4 and inv_2 drivers, and
the ADC clear switches made the same size. The chain bench now prints the
memory of each phase, the slope of the value left after it against the value
held before it: 0.0002% after the bank resets and 0.0055% after the clear at
ss_cold (schematic core, ``signoff sim`` chain). SINAD at ss_cold rose to
67.5 dB.

Stacked via opens at the resistor contacts
------------------------------------------

The first LVS of the drawn core found both ends of the gm bias resistors
missing from ``vbias_gm``. Magic cuts a via3 only on the 0.01 um grid, and the
via centres over the resistor contacts fell on the half grid, so the GDS held
no cut. Every via3 centre in ``layout/core.tcl`` is now rounded to 0.01 um.

Floating gate finger in the NMOS cascode
----------------------------------------

LVS found an extra transistor in the 16/0.25 two-finger cascode. For channel
lengths under 0.3 um the kit's generator puts the gate contacts on alternate
ends, so a strap on one end reached only half of the fingers. Such devices now
have both ends' gate straps joined on metal2.

Bank capacitance read 4.5% high
-------------------------------

With the generator's full-plate top contact, Magic counted the metal4 over the
bottom plate as wiring inside the MIM and extracted 86.8 fF more on each 2 pF
bank (design review V7), which would have cost about 0.4 dB of gain. The top
contact is drawn as a 0.32 um strip at the edge of the capm, with the
generator's ``ccov`` option, and the switch wiring was shortened. Each bank
now extracts within 0.41% of its device value (``make layout``).

Unequal integrate lines
-----------------------

In the first layout the lines of the outer bank columns read 0.5 fF low,
because the group B share and reset tracks ended at the last group B column,
and joined gate straps added 1.4 fF to every ``int_b`` line. The shared tracks
now run the whole array and straps are joined only where the contacts
alternate. The 16 extracted line capacitances now lie within 0.50 fF
(``make layout``).

Device rows placed off the grid
-------------------------------

Tcl divided the total width by the finger count in integers, so some devices
were placed 0.5 um off and metal1 spacing errors followed. The division is now
done in floating point.

Bias resistor length off
------------------------

Magic reads the generator's serpentine resistor as its legs plus 0.9 um, but
reads 3.6 um more when a leg is not on the 0.01 um grid. Legs of 37.48 um give
an extracted length of 1500.11 um against the schematic's 1500 um.

Switching lines coupled to one side of the share bus
----------------------------------------------------

The first whole-sampler run on the extracted core read a SINAD of 31.4 dB at
tt, against 75.2 dB on the schematic. A tone-free run showed the differential
output alternating between -2.70 mV on group A samples and +2.33 mV on group B
samples. The edge tracks of the switching band ran beside the share bus along
the whole array, so ``share_a`` coupled 16.7 fF to ``outm`` and 3.2 fF to
``outp``, and ``reset_b_b`` 14.4 fF to ``outp`` and 0.9 fF to ``outm``. The
rising edge of ``share_a`` put about 24 fC more on one side of the sharing
group, which the ADC sample kept. A metal3 vss shield now runs on each side of
the switching band, and ``make layout`` fails when any switching line couples
more than 0.2 fF more to a p net than to its m twin. The worst difference is
now 0.021 fF, and SINAD at tt on the extracted core is 74.7 dB
(``signoff sim`` chain).

Share bus coupled to the gm output around its shield
----------------------------------------------------

With the gm outputs first lifted to metal4 over a 2.4 um vss band of metal3,
without guard lines, each share bus still coupled 0.87 fF to its gm output
(extracted layout of a working version of ``layout/core.tcl``, drawn and
extracted as ``make layout`` does). About 0.35 fF came from integrate and share
switches standing side by side, and the rest from the share stubs that cross
the band: Magic follows the fringe field of a metal4 edge for up to 8 um onto
the metal2 beyond the band's edges, about 0.016 fF at each crossing. The same
field reached the switching band's tracks and moved the worst p/m difference of
a switching line from 0.021 to 0.166 fF. A vss metal4 guard line now runs
2.4 um from each side of the lifted track, and a reset switch stands between
the integrate and share switches. No coupling between a share bus and a gm
output is left in the extraction, and the worst p/m difference is 0.027 fF
(``make layout`` on commit 5e3a7bd).

Extracted fingers doubled the simulation time
---------------------------------------------

Magic writes each finger of a multi-finger device as its own transistor, so the
extracted core held 344 devices against 156 in the schematic, and a 0.6 us
chain transient took 51.7 CPU seconds against about 40 on the schematic. The
layout build now merges the parallel fingers of each device into one instance
with the summed width, areas and finger count (``tools/merge_fingers.tcl``),
which sign-off simulates and matches by LVS. The same transient takes 34.5 CPU
seconds.

pcs_g stranded after power-up
-----------------------------

In the first start-up runs pcs_g rose with the supply during the ramp, and the
5 uA current-source replica with a minimum reset switch left it 94 mV high
200 ns after the ramp, so the output common mode collapsed to 0.35 V. The
replica now carries 20 uA in four fingers of the trimmed width, and the pcs_g
reset switch is 2/0.15 with a 4/0.35 PMOS (``signoff sim`` startup).

gm gates not settled in reset
-----------------------------

The 5 uA gm input replica drove about 9 pF of gates and coupling capacitors
through reset and left an 8.6 mV gate error at tt at release. The replica now
carries 20 uA in four fingers, which leaves 0.011 mV. Widening the replica as
one finger had shifted its ratio and unbalanced the common-mode current by
3.8 uA at tt, so each finger keeps the trimmed width.

CMFB refresh charge over budget
-------------------------------

The 20 fF refresh capacitors took 1.20% of a bank's charge a window, over the
1% budget, because the capacitor's plate wiring adds to it and the bank holds
less than the output node by its switch drop. The capacitors are now 2.1 um
(about 10 fF), which takes 0.61 to 0.80% over the corners (``signoff sim``
cmfb, extracted core).

CMFB loop slower than its sizing note
-------------------------------------

The cmfb bench found a decay of 0.94 a window, where the first cut's comment
promised settling in ten windows, because pcs_g's 2.3 pF of gate load sets the
loop. One refresh set is always on the outputs and senses them, so the 100 fF
sense capacitors were removed, which gives 0.92 a window with no overshoot.

CMFB bench started from floating outputs
----------------------------------------

With every phase low in the operating point, the gm outputs of the cmfb bench
started near 1.5 V and kicked pcs_g as they fell at the first edge. The bench
now sets the outputs to 0.8 V with ``.ic`` and holds reset for 100 ns. Its
refresh-charge figure is taken from capacitance times plate voltage, because
ngspice gives a switch's current without its direction.

gm gates left low at ss_cold by the bias bypass switch
------------------------------------------------------

The startup bench failed at ss_cold on the extracted core: the gm gates sat
20 mV below their bias at the release of reset and drifted for microseconds,
because the bypass switch across each bias resistor was a minimum standard-Vt
NMOS, nearly off at the gate's 0.6 V at -40 C. The switch is now a 2/0.15
low-Vt device, drawn in the layout too, and the gate error at release is
-0.39 mV at ss_cold (CI sign-off run on commit d153a52, startup; 0.13 mV on
e39e16c, after the sequencer's reset change).

Startup record too short at ff_hot
----------------------------------

On the schematic at ff_hot the startup record ended 5.06 mV from the fitted
final common mode, more than the post script's 5 mV, so the run gave no
figure. The common mode settles by only 0.94 a window there. The record now
runs to 1.65 us, 41 windows after release.

Planted boost fault lost on the extracted core
----------------------------------------------

Once the core was drawn, the boost rows simulate the extracted netlist, so a
patch that drops boost_n's compensation capacitor from the schematic alone no
longer reaches the simulation (the first CI run of the drawn core also found
its context lines stale). The fault now removes the capacitor from
``spice/boost_n.spice`` and from ``layout/core.tcl``, and the NMOS-cascode
margins fall to 12 degrees at tt (``signoff sim`` boost on a patched copy).

First samples after reset off by the whole offset
-------------------------------------------------

``make reset`` missed on 19 of 24 runs. The sequencer shared and sampled group
B in the first frame after release, when group B had integrated nothing, so the
first sample read vcm and missed by the whole output offset (up to 11.7 mV).
The share bus also floated during reset, since no share was closed, and reached
about -1.2 V differential (ff_hot, mismatch sample 4); group B's first share
pulled it back and kicked the gm outputs through the off integrate switches by
1.5 mV differential in window 0, which left the first group A sample 1.36 mV
off. The sequencer now closes both shares in reset, so the bus is held at vcm
through the banks' reset switches, and leaves group B's share and sample out of
the first frame. Every run now meets the 1 mV condition, the worst first sample
0.54 mV off (``make reset``, ``doc/records.rst``).

Routed sequencer skew at the group boundaries
---------------------------------------------

The first routed sequencer (``make sequencer-flow``) reset ``integrate[0]``
through a set-type flip-flop, whose output rose 426 ps after the others at the
slow Liberty corner and 70 ps after them at the fast one. With the windows taken
straight from those outputs, as the drivers then did, the overlaps at the two
group boundaries would differ by 587 ps at slow, with a gap of 157 ps between
window 7 and window 0, and by 108 ps at fast. The model turns these into
interleave spurs of -65 and -34 dBc (``tools/skew_spur.tcl`` with the model
parameters of ss_cold and ff_hot). Even equal flip-flops leave 10 to 30 ps
between outputs, and at ff_hot 10 ps is a -55 dBc spur. The sequencer's
integrate outputs now only select a window, two clocks away from its edges,
and every window edge comes from its cmfb_1 output, even windows from its
rising edge and odd windows from its falling edge. Both group boundaries are
then the same edge of the same net.

Retiming flip-flops cost a third more simulation time
-----------------------------------------------------

Retiming all eight integrate phases and both CMFB phases with dfxtp_1
flip-flops in the drivers took the model bench at tt (``signoff sim`` on
scratch driver netlists) from 2.7 to 5.7 CPU minutes, most of it in its 1 MHz chain transient, and clocking them only at
window edges through a dlclkp_1 did not help (6.3 CPU minutes). Two flip-flops
for the even and odd phases still made a 0.4 us chain transient at tt take
49.3 s against 36.4 s without them (the chain deck of the CI run on bb0d122,
rerun by hand outside the tree with its drivers edited), and a set-reset latch flipped by a pulse at each
clock edge 45.5 s. The flip-flops and the pulse switch at every clock, and their
fast internal edges add time points and Newton iterations (6,277 and 6,445 time
points against 5,469). The CI run of commit bb0d122, with the two flip-flops,
took 211 CPU minutes against the 160 that two cores can spend in CI's two
hours. No element in the drivers is clocked now: both group boundaries are the
rising edge of cmfb_1 (see above).

Window overlap with one phase net
---------------------------------

With the window edges taken from the two phase flip-flops, one buf_1 in each
phase's delay gave overlaps of only 38 to 62 ps at ff_hot, because the
flip-flop's output rises later than it falls, and three buf_1 were needed.
Taking both phases from cmfb_1, with an inv_1 for the odd one, made the overlap
alternate from one boundary to the next by twice the inverter's delay: 82 to
204 ps at ff_hot and 233 to 464 ps at ss_cold, a ratio that no buffer count
fits into 100 to 400 ps. Both phases now come from an xor2_1 each, one with its
second input at vss and one at vdd, which narrows the alternation, and four
buf_1 give 125 to 176 ps at ff_hot, 170 to 235 ps at tt and 221 to 364 ps at
ss_cold (``benches/drivers_timing.sp`` on the drivers of commit 497cdbe; the
earlier figures come from the same bench on the scratch drivers named). Even and odd windows then differ in
length by 53 to 196 ps, which moves no charge between the groups, since each
group holds two windows of each kind between two rising edges of cmfb_1.

Model null floor from the AC coupling
-------------------------------------

The model's first null records shifted the second 40 MHz run by 90 degrees of
phase, so that tone started at zero. Its first quarter period then put a step
behind the AC coupling, which decays over microseconds and read as a -64 dB
residue whatever the output resistance. The second run now starts a quarter
period later at its peak, as the chain bench does.

Ideal switches in the model
---------------------------

With ideal integrate switches the model shared each closing bank's charge
half and half with the opening one during every overlap, so the overlap's
length no longer mattered and a skew between the group boundaries gave no
spur. The switches now have their measured resistance (``r_switch_ohm`` of
``benches/model_parts.sp``), and each bank hangs on the gm output through it
for the whole window. The output then runs ahead of the bank by the signal
current times that resistance, and the departing CMFB set carries that charge
away, which is the mechanism of the null residue found on the transistors
(``doc/null_depth.rst``).

One period of the chain's 1 MHz record
--------------------------------------

The mismatch bench's 1 MHz record is one coherent period, and the chain's was
to follow it. On the chain's tt run of commit d44df0e (``signoff sim
signoff/aitsinc.toml chain --corner tt``, extracted core), the first ten of
its twenty samples give a gain within 0.002 dB and a spur within 2.3 dB of
the whole record, but a SINAD of 74.9 dB against 70.7 dB. With ten samples
the fit of one period leaves less of the AC coupling's start-up transient in
its residual, so the SINAD reads 4.2 dB high. The chain keeps its two
periods.

Mismatch settings that saved nothing
------------------------------------

Two of the five settings tried on mismatch samples 1 and 2 at tt cost time
instead of saving it. The gear method, the 500 ps cap and reltol 2e-4 were
tried with the drivers of commit b80dd0c and the layout of commit d44df0e,
and reltol 3e-4 and 5e-4 on the tree of commit b80dd0c, each beside a run at
the present settings on the same tree and extracted core. The gear method took longer than the trapezoidal one
and was stopped after seven CPU minutes a sample, against about 6.7 minutes
for a whole trapezoidal run. A 500 ps step cap saved 2% of the CPU time and
moved the spur by 0.7 and 1.1 dB. Raising reltol from 1e-4 to 5e-4 saved 31%
and moved the spur by at most 0.63 dB and the offset by at most 0.0002 mV, so
the mismatch bench now runs at 5e-4 (the README's CPU section).

Gm-output coupling inside the integrate switch
----------------------------------------------

Routing the gm outputs on a shielded metal4 track cut each bank top plate's
coupling to its gm output from 1.751 to 0.727 fF and the share bus's from
1.637 fF to nothing that Magic extracts (``make layout`` on commit 5e3a7bd).
The 0.727 fF that remains is inside the integrate switch: 0.25 fF between
the facing li1 contact columns of the NMOS, 0.36 fF of the PMOS, and 0.11 fF
of their metal1, measured by extracting each switch alone. It stays while the
contacts cover the whole finger, and fewer contacts would raise the switch's
resistance, so the plan's aim of well under 0.1 fF for each top plate is not
met (``signoff/pending``).

Co-simulator path in a folder with capitals
-------------------------------------------

Two runs of ``.ci/run`` failed in every command bench (chain, startup and the
model bench's timing deck): one on eight cores of commit 0e5875f and one
pinned to two cores on commit a9b62fb. Each ngspice log shows "mismatched
XSPICE/co-simulator input counts: 2/0" and, on its first line, Icarus unable
to open ``/tmp/tmp.t0vx0ncsoj/main/build/sequencer/sequencer.vvp``: the clean
clone lay under ``/tmp/tmp.t0VX0nCSoJ``, and ngspice lowercases the path in a
d_cosim model's ``sim_args``. The deck benches passed, because ``signoff``
points their co-simulator at a lowercase link in each run folder. The runs
that passed had cloned into folders without capitals, so the failure was first
put down to the load beside the run. The command benches now write every
deck through ``bench::write_deck``, which links each absolute ``sim_args``
path into the run folder as ``cosim1`` and names the link in the deck. The
startup bench at tt in that same clone then read 0.106326 us, as before, and
``tests/chain_bench.test`` checks the link.

Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand.
A second reading of the plan and the specification added two cases (C1, C2).
The first cut was then reviewed by simulation, with a further reading of the
plan's layout and bench sections against the built netlists (V1 to V7). The
landed design was reviewed by a clean-clone run of CI, by reading the netlists,
the layout script and the documents, and by runs of the chain deck (W1 to W8).
Each row gives the failing case, its severity, the fix, and the test or run
that covers it. Where that test is not built yet, the row says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - A CMFB refresh capacitor that leaves the gm outputs inside a window
       takes differential charge (50 fF mid-window gives a -54 dB residue);
       one refreshed once a frame gives a -50 dBc group spur.
     - High
     - The refresh capacitors join and leave only on integrate edges, in
       ping-pong (``cmfb_1`` on even windows, ``cmfb_2`` on odd ones), the
       same way in every window, and break before they make. The share each
       bank loses (about 1%) is a gain term.
     - Chain bench: ``null_depth_db`` and ``spur_nominal_dbc`` (the 4 MHz
       spur of the 1 MHz run without mismatch). The cmfb bench prints
       ``refresh_charge_pct``, the differential charge a refresh set takes
       from a bank in a window (0.61 to 0.80% over the corners, budget 1%).
   * - R2
     - A tone started with ngspice's SIN phase sits in the operating point, so
       the AC coupling turns it into a step that decays over microseconds.
     - High
     - Every tone is a B source that is zero in the operating point and starts
       at its peak at ``tone_start``.
     - Chain bench: ``null_depth_half_db`` (second half of the null records)
       and ``null_halves_delta_db``, which are printed and gate nothing. In
       the chain runs of the CI sign-off they agree within 0.1 dB at tt and
       ss_cold; at ff_hot, where the null is
       80 dB deep, they differ by 1.3 dB because the residue still settles.
   * - R3
     - The gate bias resistors are the only DC path of the gm gates, so the
       transconductor stays off for tens of microseconds after power-up.
     - High
     - An NMOS switch across each bias resistor, closed while ``rst_n`` is low.
     - Startup bench and row (``settle_us``, with ``gate_error_mv`` logged
       beside it). The bypass switch had to become a 2/0.15 low-Vt device,
       because a minimum standard device left the gates 20 mV low at ss_cold
       (see the design failures).
   * - R4
     - With no bank integrating in reset, the gm outputs float and rail.
     - High
     - While ``rst_n`` is low, ``int0`` and ``reset_a`` (and ``reset_b``) are
       high, so bank 0 holds the outputs at vcm, and both shares are closed, so
       the share bus is held at vcm too. Reset is released at a frame
       boundary, some integrate phase is high in every state, and group B,
       which integrates nothing in the first frame, is neither shared nor
       sampled in it.
     - Sequencer RTL reset state and its testbench; chain runs start in reset.
       ``make reset`` runs every sample of the 12-sample mismatch draw at
       ss_cold and ff_hot and checks that the first four samples after release
       lie within 1 mV of the settled output: all 24 runs meet it, the worst
       0.54 mV off (``doc/records.rst``).
   * - R5
     - The tone-free run is symmetric, so repeating it with a finer step
       cannot expose a numerical floor.
     - Medium
     - The worse 40 MHz phase is rerun with a tenth of the tolerance and half
       the time step, and the null depth is printed only when both agree
       within 1 dB.
     - Chain bench post script (``tools/chain_post.tcl``). ``make
       known-answer`` puts a 1 Mohm res_high_po from each gm output to vcm
       and reads the predicted depth within 0.04 dB. Its coarse step moves
       the design's own null depth by 6.3 dB but the known leak's figure by
       only 0.03 dB, so the coarse-step condition on that figure is missed and
       listed in signoff/pending (``doc/records.rst``).
   * - R6
     - The leak budget was set at 40 MHz, where the real part of the output
       admittance can be negative.
     - Medium
     - The budget is an output resistance above 4 Mohm at 1 MHz and below,
       over the swing.
     - ``benches/rout.sp`` prints the 100 kHz output resistance and the
       largest conductance at 1 MHz. The model bench runs it at each corner
       and takes the resistance as the model's leak; ``make model-records``
       compares the model's null depth with the chain's (``doc/model.rst``).
   * - R7
     - The gain formula was 0.5 dB off (8C where four banks share, no sinc
       term, no input divider).
     - Medium
     - gain(f) = (gm T/C) x 4C/(4C + Cadc) x sinc(4fT) x Cac/(Cac + Cin),
       less the CMFB refresh share.
     - The chain bench measures ``gain_db``. ``tests/model.test`` checks
       the model at 17.82 dB at DC and the four-window sinc at 2.5 MHz, and
       ``model_gain`` compares the model with the transistors at every corner.
   * - R8
     - ``adc_clear`` wiped each sample 19 ns after it was taken.
     - Medium
     - ``adc_clear`` is high during clocks 15 to 16 and 31 to 0, so each
       sample is held for 50 ns.
     - Sequencer RTL; the check in the sequencer testbench that at least 8
       clocks pass from the fall of ``adc_sample`` to the rise of
       ``adc_clear``.
   * - C1
     - After routing, unequal delays of the sequencer's outputs move the
       window overlaps. A 50 ps change at the group boundaries moves 0.4% of a
       group's charge, a -48 dBc spur, and the d_cosim runs cannot see it.
     - High
     - The sequencer's integrate outputs only select a window, and change two
       clocks away from its edges. Every window edge comes from its cmfb_1
       output, even windows from the rising edge and odd windows from the
       falling one, so both group boundaries are the same edge of the same net
       and no skew between outputs reaches them. Retiming flip-flops in the
       drivers cost a third more simulation time (see the design failures).
     - ``make model-records`` takes the routed sequencer's arrivals at the
       slow and fast Liberty corners (flow bench) into the model, as built and
       with the windows timed straight from the integrate outputs
       (``doc/model.rst``). The sequencer testbench checks that every select
       holds through the clock on each side of both edges of its window.
   * - C2
     - A switched-capacitor gate bias samples the gm gate, so a tone at the
       switching rate aliases to DC ahead of the sinc and fills a null.
     - High
     - The gate bias resistor is a continuous res_high_po (1.5 Mohm with the
       4 pF coupling capacitor); the switched-capacitor option is dropped.
     - Already handled by the circuit (``spice/gm.spice``); the chain bench's
       40 MHz null runs exercise it.
   * - V1
     - Two tone phases 90 degrees apart can read up to 3 dB deeper than the
       worst phase, so the two-phase null figure is no measure of margin.
     - Medium
     - The chain prints ``null_depth_any_phase_db``, the root sum of squares
       of the two residues, beside the locked two-phase figure, and the README
       quotes margins on it.
     - Unit test with a residue at 30 degrees in ``tests/chain_post.test``;
       ``make known-answer`` subtracts the design's own residues phase by
       phase and reads 1/(2 pi 40 MHz R C) within 0.04 dB. A deliberately
       coarse step moved the design's own null depth by 6.3 dB but the known
       answer by only 0.03 dB, so that part of the run is recorded as a miss
       (``doc/records.rst``).
   * - V2
     - At ss_cold the bank reset and the ADC model's clear left part of the
       previous sample, and SINAD was 51.6 dB against 79.8 dB at tt.
     - High
     - The reset switches and the ADC clear switches were doubled (NMOS
       8/0.15, PMOS 16/0.35) with stronger reset drivers.
     - The chain prints ``reset_residue_pct`` and ``clear_residue_pct``, the
       share of the held value left after each phase: under 0.01% at every
       corner. SINAD on the extracted core is 71.0, 69.8 and 66.5 dB at tt,
       ss_cold and ff_hot (CI sign-off run on commit e39e16c), within 6 dB of
       tt everywhere.
   * - V3
     - The first cut took 179 CPU minutes, with one 23-minute chain corner as
       the critical path.
     - High
     - The chain's four independent transients run side by side, one ngspice
       process and folder each; the mismatch record is one coherent period
       (its figures agree with two periods within 0.6 dB and 0.6%); the
       extracted core's fingers are merged into one device each.
     - The README's CPU table and the CI time.
   * - V4
     - The noise budget missed its largest terms.
     - Low
     - The noise bench prints a table of the largest contributions at 1 MHz;
       three design attempts are recorded.
     - ``doc/noise.rst``. The input devices give 70% of the noise power; no
       attempt met the 10 nV/rtHz stretch row without a cost elsewhere. The
       row gates nothing, so signoff takes no pending row for it; it stays
       listed as a comment in ``signoff/pending``.
   * - V5
     - Unequal integrate lines unbalance the two group boundaries.
     - High
     - Every int and int_b line runs on metal2 with equal length to its p and
       m switch, and each is driven by an inv_4 (about 1.5 ps per fF).
     - ``make layout`` prints the 16 extracted line capacitances and fails
       above a 1 fF spread (0.49 fF). It also fails when a switching line
       couples more than 0.2 fF more to a p net than to its m twin (0.02 fF).
   * - V6
     - Read as (peak - final) / final, the CMFB overshoot fails a well-damped
       loop.
     - Medium
     - The overshoot is the recovery's excursion past its settled value, read
       just before every integrate edge, as a percentage of the recovery.
     - The cmfb row reads 0% at every corner. The plan's planted fault (2 pF
       refresh sets meant to make the loop ring) rested on a wrong premise,
       see W1: the bench now reads that fault as a ringing of 11% and a
       refresh charge of 42% at tt (``signoff sim`` of the cmfb bench at tt
       on a patched copy of the tree of commit 8003082, extracted core), and
       the fault is aimed at the refresh
       charge.
   * - V7
     - Magic may count metal4 over metal3 inside each MIM.
     - Medium
     - It does, by 86.8 fF on a 2 pF bank with the generator's full top
       contact. The top contact is drawn as a 0.32 um strip at the capm edge.
     - ``make layout`` compares each bank's extracted capacitance with its
       device value and fails above 0.5% (0.41% on all 16).
   * - W1
     - The planted CMFB fault rests on a wrong premise. The refresh set on
       the gm outputs couples them to pcs_g all through each window, so no
       refresh size makes this loop ring. A 2 pF set takes about half of
       each window's charge, and no locked row reads the gain that this
       costs.
     - High
     - The single channel has three rows of its own, each held by a goal:
       ``gain_1mhz`` (14.0 to 19.3 dB, which spans the crossed corners from
       14.47 dB at slow, 1.62 V, 85 C and high capacitance to 18.81 dB at
       fast, 1.98 V, -40 C and low capacitance, read by the mismatch bench
       without mismatch through ``flow/crossed.toml`` on the tree of commit
       b80dd0c, extracted core), ``refresh_charge`` (at most
       1% either way) and ``rout_min`` (at least 4 Mohm). The cmfb bench
       prints its figures whatever the loop does: a loop that corrects inside
       the window of the step reads 0%, one that rings reads its excursion,
       and one that runs away reads how far it went past the step's first
       effect. The CMFB fault is aimed at ``refresh_charge`` and the gm fault
       at ``rout_min``.
     - The faults check of the CI sign-off: the CMFB fault reads a refresh
       charge of 11 to 61% over the corners and the gm fault an output
       resistance of 0.18 to 0.19 Mohm (faults check of the two-core run of
       ``.ci/run`` on commit 93e4e29, extracted core).
       The tests of ``tools/cmfb_post.tcl`` cover the loop that corrects
       inside the window, the runaway and the slow recovery.
   * - W2
     - The scripts are Python, and the specification has them in Tcl.
     - Medium
     - Every script in Tcl 8.6 with tcllib and tcltest, one measurement
       package (``tools/measure/``) under the post scripts, plots by gnuplot;
       the KLayout macro that draws the layout picture is the one exception.
     - Each Tcl script was run beside its Python predecessor on the same run
       folders and records before the Python went, and every printed figure
       agreed to its printed digits: the table in ``doc/tcl_port.rst``. The
       datasheet regenerated by the Tcl generator from the same runs is the
       present one but for its first line, which names the generator.
   * - W3
     - On a machine of two cores CI would run out of time: the review's
       clean-clone run took 376 CPU minutes where the reference transient
       (the first 0.4 us of the chain's tone-free run at tt) takes 74 CPU
       seconds.
     - High
     - The gm fault reads the output resistance in seconds instead of
       rerunning the chain. The sequencer's clock comes from the pin through
       its own clock tree, so the drivers' clkbuf_2 is gone from every
       transient (without it the reference transient took 57.0 and 61.4 CPU
       seconds against 78.8 and 81.0 with it, in interleaved runs on the
       extracted core of commit d44df0e). The fine null rerun holds the first
       five samples and is compared with its coarse run over them. The
       mismatch runs at reltol 5e-4. The CMFB fault reruns a short refresh
       bench instead of the whole cmfb bench, the power bench reads one frame
       instead of two, and the faults rebuild only what their patches touch.
       Each setting was kept only where its figures agreed with the present
       ones, as the README's CPU section records.
     - The README's CPU table and the run of ``.ci/run`` pinned to two cores.
   * - W4
     - The README's schematic columns came from the circuits of an earlier
       commit.
     - Low
     - The schematic columns are dropped. The README's results come from one
       CI run, on the extracted core.
     - The README names the commit of its results.
   * - W5
     - The PMOS current sources and cascodes of the two halves, and the two
       bias resistors, are mirrored but not interleaved.
     - Low
     - Draw them common-centroid and interleaved.
     - Taken up by a later layout pass. Not built yet.
   * - W6
     - The model's testbench reads its plusargs and waits for its stop time
       in two initial blocks, a race that Verilator loses.
     - Low
     - Read the plusargs and wait in one initial block, and run the model in
       Verilator as well.
     - ``model/model_tb.sv`` waits for ``+stop`` in the block that reads it.
       ``make test`` builds the model in Icarus and in Verilator 5 with the
       same parameters and compares four runs (``tests/model.test``): the
       same sample times and values within 1e-12 V. The table of
       ``doc/tcl_port.rst`` names the test and its runs.
   * - W7
     - The gm outputs couple into the sampled group: each bank's top plate
       by 1.751 fF and the share bus by 1.637 fF a side, so a 10 MHz tone,
       which the sum of four windows should null, read 59.2 dB at the worst
       phase on the extracted core at tt against 95.5 dB on the schematic.
     - High
     - Each gm output runs on a metal4 track over a vss band with vss guard
       lines, and the integrate and share switches are strapped at their
       finger ends. The share bus no longer couples to the gm outputs, and
       each top plate couples 0.727 fF, equal in every bank, nearly all of it
       in the integrate switch's own li1 contact columns. The aim of well
       under 0.1 fF a top plate is not met (``signoff/pending``). The model
       carries the couplings that remain, read from the extracted netlist.
     - ``make layout`` prints each coupling and fails above 0.75 fF (top
       plate), 0.05 fF (share bus or the other side) or a 0.01 fF spread in a
       group. ``make decimation-null`` (``doc/records.rst``): the 10 MHz
       null at the worst phase reads 67.95 dB at tt and 67.20 dB at ss_cold
       on the extracted core (59.24 and 58.89 dB before), against 95.88 and
       93.69 dB on the schematic, and the model gives 67.70 and 65.96 dB.
       The datasheet gives the transistors' decimation null beside the
       model's.
   * - W8
     - The documents called the ss_cold stretch null met at any tone phase,
       left out that the cell netlists lack junction and wiring capacitance,
       and gave no input level.
     - Low
     - State each where it is read.
     - ``tests/datasheet.test`` checks the generated sentences.

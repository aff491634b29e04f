# aitsinc

aitsinc is a discrete-time baseband anti-alias sampler for a SKY130 radio
receiver. A pseudo-differential transconductor turns the mixer's baseband
voltage into current and integrates it on one capacitor bank for each 25 ns
window at fs = 40 MHz, which filters the input by a sinc with nulls at every
multiple of 40 MHz. Four consecutive banks of a group are then shorted
together, so the ADC sees their summed charge at 10 MS/s. The transconductor's
outputs are regulated cascodes driven by folded-cascode gain-boost amplifiers,
so the integrating node leaks little charge within a window and the nulls stay
deep.

## Block diagram

```
             100R   Cac                        core (drawn)                      ADC load (testbench)
 inp ───/\/\───┤├──┬─────────────┐   ┌──────────────────────────────┐
               Rb  │ gm, side p  ├───┤ out_p ── int[7:0] ── 8 banks ├── share ──┬── outp ── Sadc ── 1 pF
 inm ───/\/\───┤├──┴─────────────┤   │ out_m ── int[7:0] ── 8 banks ├── share ──┼── outm ── Sadc ── 1 pF
                   gm, side m    │   └──────────────┬───────────────┘           │
   boost_n x2, boost_p x2 ───────┘                  │ reset to vcm              │
   cmfb (switched capacitor) ── PMOS source gates   │                           │
   bias ◄── iref (10 uA), vcm (0.8 V)               │                           │
 clk 160 MHz ─► sequencer (SystemVerilog, d_cosim) ─► drivers (sky130_fd_sc_hd) ─► switch gates
```

| block | file | contents |
|---|---|---|
| gm | `spice/gm.spice` | AC coupling (4 pF), res_high_po gate bias (1.5 Mohm) with a low-Vt reset bypass, NMOS input pair, boosted NMOS and PMOS cascodes, PMOS current sources |
| boost_n, boost_p | `spice/boost_n.spice`, `spice/boost_p.spice` | folded-cascode gain-boost amplifiers, one per side for each cascode |
| bank_array | `spice/bank_array.spice` | 8 banks of 2 pF per side with integrate, share and reset switches |
| core | `spice/core.spice`, `layout/core.tcl` | gm, four boost amplifiers and bank_array, drawn as one layout; each boost loop closes above the core |
| cmfb | `spice/cmfb.spice` | two ping-pong sets of 10 fF refresh capacitors, one of which always senses the gm outputs |
| bias | `spice/bias.spice` | iref mirrors, gm and current-source replicas, boost references |
| drivers | `spice/drivers.spice` | sky130_fd_sc_hd cells at transistor level: the even and odd window phases from the sequencer's cmfb_1 (one xor2_1 each), one NAND of select and phase per window with a four-buffer overlap, inv_4 line drivers, CMFB break-before-make |
| sequencer | `rtl/sequencer.sv` | 5-bit frame counter with registered phases, run in ngspice through d_cosim and placed and routed on sky130hd with OpenROAD-flow-scripts (`make sequencer-flow`), whose clock tree takes clk from the pin; the power bench simulates that routed netlist, tree included; its integrate outputs only select a window, two clocks away from its edges, and every window edge follows cmfb_1, so both group boundaries are its rising edge; in reset every bank is held at vcm with both shares closed, and in the first frame after release group B, which has integrated nothing, is neither shared nor sampled, so the ADC's first sample is group A's |
| aitsinc | `spice/aitsinc.spice` | the top, included by the testbenches |
| model | `model/aitsinc_model.sv` | real-number SystemVerilog model of the whole sampler for Icarus and Verilator, with parameters measured by the model bench (`doc/model.rst`) |

## Layout

The core is drawn by `layout/core.tcl`, one Magic script that places the kit's
device generators and every wire by coordinates. `make layout` writes
`build/layout/core.gds`, extracts it with capacitance only, and checks the
extraction. It then merges each device's parallel fingers into one instance
(`tools/merge_fingers.tcl`), and that netlist is the one that sign-off matches
by LVS and simulates.

![core layout](doc/core_layout.png)

The 16 bank capacitors lie in one row per side, in the column order of banks
0, 4, 5, 1, 2, 6, 7, 3, so that the centroids of groups A and B coincide, with
the m side mirrored about the array's axis. The switching lines run on metal2
in a band on that axis between vss shields. The gm input pair is one row of
ten fingers with dummies at its ends, and the boost amplifiers of the two sides
are mirrored copies. The current sources and cascodes of each side are drawn
as their own multi-finger devices, and the two bias resistors are mirrored but
not interleaved.

While one group is shared and sampled, the gm output swings by about 150 mV
integrating the other, so every coupling of a sampled node (a bank's top plate
or the share bus) to a gm output moves the sampled charge. In the bank array
each gm output therefore leaves its metal3 track for a metal4 track over a vss
band of metal3, with a vss metal4 guard line 2.4 um to either side. The share
bus, vcm and gate stubs cross it under the band, and the guards end the
fringe field of the metal4 edges. In each bank's switch row the two integrate
switches stand at the ends, the share switches in the middle and a reset switch
between them. The integrate and share switches have their straps at the ends
of the fingers, metal1 on only a fifth of each contact column, and their drains
joined past the guard ring, so that source and drain face each other almost
only in the li1 of the kit's contact columns. That li1 couples each top plate
to its gm output by 0.61 fF of the 0.727 fF in the table (0.25 fF in the NMOS
integrate switch, 0.36 fF in the PMOS one, from an extraction of each switch
alone), and it stays as long as the contacts cover the whole finger. The metal1
ends, pads and straps inside the switches give 0.11 fF, and the wiring outside
them less than 0.01 fF. The share
switches couple each top plate to its share bus in the same way, by 0.733 fF.
Each gm output carries 123 fF of wiring capacitance, against 111 fF with the
metal3 track of commit d44df0e.

| check of `make layout` | limit | value |
|---|---|---|
| spread of the 16 integrate-line capacitances | 1 fF | 0.43 fF |
| bank capacitance against the 2 pF device value | 0.5% | +0.42% on all 16 |
| largest coupling of a switching line to a p net over its m twin | 0.2 fF | 0.027 fF (share_a to outm) |
| coupling of a bank top plate to its own side's gm output | 0.75 fF | 0.727 fF on all 16 (1.751 fF on d44df0e) |
| coupling of a top plate to the other side's gm output, or of a share bus to either gm output | 0.05 fF | none extracted (outp to out_p 1.637 fF on d44df0e) |
| spread of a top plate's coupling to its gm output over the four banks of a group | 0.01 fF | under 0.001 fF |
| DRC (KLayout deck and Magic), LVS | clean, match | clean, 174 devices and 50 ports match |
| area | | 81,648 um2 |

The values are from the extracted layout, by `make layout` and `signoff run
signoff/core.toml` on commit 5e3a7bd.

## Results

Every figure below is from `signoff run` on both configurations in one run
of `.ci/run` on a clean clone of commit 93e4e29, pinned to two cores
(`taskset -c 0,1`; the CPU section gives its time). Every row simulates the
drawn core as extracted from its layout, with cmfb, bias and drivers as
schematics. The standard cells of the drivers and of the routed sequencer are
the kit's sky130_fd_sc_hd netlists, which carry no junction areas and no
wiring capacitance, and the routed sequencer's parasitics are not simulated,
so the power figure reads low. Both configurations ended `SIGNOFF PASS`, with
every planted fault caught and every goal met. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V,
85 C, low R and C). The
schematic columns of earlier versions of this table came from older circuits
and are dropped.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| function_tt, function: SINAD at 10 MS/s, 1 MHz | 40 dB (tt), 34 dB | 69.2 dB | 67.4 dB | 66.4 dB | chain |
| null_depth_tt, null_depth, null_depth_stretch: first null, two phases | 56 dB (tt), 50 dB; 60 dB (stretch) | 75.7 dB | 60.0 dB | 77.5 dB | chain |
| first null at the worst phase (no row) |  | 75.0 dB | 57.3 dB | 77.4 dB | chain |
| gain_1mhz: gain, input to output at 1 MHz (project row and goal) | 14.0 to 19.3 dB | 16.43 dB | 16.92 dB | 16.29 dB | chain |
| interleave_spur, worst of 12 mismatch samples | -50 dBc | -57.7 dBc (tt sample 11) | | | mismatch |
| offset, input referred, worst of 12 samples | 5 mV | 1.77 mV (tt sample 12) | | | mismatch |
| boost_ncas_p/m: phase margin, worse side | 55 deg | 75.5 deg | 77.1 deg | 75.3 deg | boost |
| boost_pcas_p/m: phase margin, worse side | 55 deg | 66.6 deg | 66.8 deg | 66.0 deg | boost |
| cmfb_stability: overshoot after a common-mode step | 15% | 0% | 0% | 0% | cmfb |
| refresh_charge: charge the refresh takes a window, share of a bank's (project row and goal) | 1% either way | 0.69% | 0.81% | 0.66% | refresh |
| rout_min: lowest gm output resistance over the swing, 100 kHz (project row and goal) | 4 Mohm | 697 Mohm | 588 Mohm | 225 Mohm | rout |
| startup: supply ramp end to common mode within 20 mV | 3 us | 0.106 us | 0.156 us | 0.531 us | startup |
| power, sequencer and drivers included | 2 mW | 0.735 mW (reads low: cells without junction areas or wiring capacitance) |  |  | power |
| noise at 1 MHz (stretch, an estimate from .noise) | 10 nV/rtHz | 17.4 nV/rtHz (missed) |  |  | noise |
| model_gain: model's 1 MHz gain less the transistors' | 0.3 dB | 0.054 dB | 0.032 dB | 0.075 dB | model |
| sequencer_bench, sequencer_reset | 0 | 0 failures, 0 unknown outputs | | | sequencer |
| sequencer_setup, sequencer_hold: worst slack, slow and fast Liberty, 5% derate | 0 ns | 0.865 ns, 0.251 ns | | | flow |
| sequencer_route: route and antenna violations | 0 | 0 | | | flow |
| core_boost_margin (core configuration): worst of the four loops | 55 deg | 66.6 deg | 66.8 deg | 66.0 deg | boost, `signoff/core.toml` |

The null depth passed the numerical-floor check at every corner: the worse
phase, rerun over its first five samples with a tenth of the tolerance and
half the time step, agreed within 1 dB with its coarse run over the same
samples. Margins are quoted on the worst-phase figure, which can read up to
3 dB below the locked two-phase one. With the gm outputs shielded from the
sampled nodes the two-phase figure at ss_cold reaches the 60 dB stretch row,
by 0.05 dB, but only at the bench's tone phase: at other phases it misses the
row, with 57.3 dB at the worst phase. The interleave spur and offset rows run
12 fixed-seed mismatch samples at tt only, now at reltol 5e-4. The layout of commit 5e3a7bd renumbered the devices, which changed the
draws of every sample, so their worst figures (-57.7 dBc on sample 11 and 1.77 mV on sample 12) are those
of a new set of twelve. The sequencer rows come from the flow bench on the
routed sequencer of `make sequencer-flow` in the same run. The goals hold the
three project rows: the gain at 1 MHz within the 14.0 to 19.3 dB that the
datasheet states, the refresh charge within 1% and the output resistance
above 4 Mohm. The planted faults are aimed at the shortest bench that each
fails, and each was caught: the boost_n fault by the boost rows (12 to 23
degrees of margin left), the CMFB fault by the refresh charge (11 to 61% over
the corners), the gm fault by the output resistance (0.18 to 0.19 Mohm), the
sequencer fault by its testbench (4 failures), and the layout fault by LVS of
the core.

Block figures that feed no row, from the same run:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| memory of the bank resets (share of the held value left) | 0.0017% | 0.0043% | 0.0016% | chain |
| memory of the ADC model's clear | 0.00001% | 0.00569% | 0.00014% | chain |
| interleave spur without mismatch | -77.3 dBc | -99.4 dBc | -80.7 dBc | chain |
| null depth from the second half of the samples, less the whole record's | 0.07 dB | 0.01 dB | 0.89 dB | chain |
| CMFB decay a window | 0.923 | 0.918 | 0.936 | cmfb |
| gm gate error at the release of reset | -0.13 mV | -0.29 mV | 0.53 mV | startup |
| supply current after start-up | 0.309 mA | 0.302 mA | 0.315 mA | startup |

The interleave spur without mismatch read -97.3 dBc at tt before the layout
of commit 5e3a7bd and -77.3 dBc since, a group gain difference of about 0.03%
against the 0.3% budget. Its cause has not been isolated; it moves by 20 dB
between the corners, so part of it may be numerical at the chain's coarse
tolerance.

The noise table is in `doc/noise.rst`, the cause of the shallow null at ss_cold
and three attempts at the stretch row in `doc/null_depth.rst`, the crossed corners in
`doc/crossed.rst`, the known-answer and reset runs in `doc/records.rst`, the
model and its records in `doc/model.rst`, the generated datasheet in
`doc/datasheet.md`, the
review cases in `doc/design_review.rst` and the design failures in
`doc/failures.rst`. Rows and parts that are not met or not built yet are
listed in `signoff/pending`.

## Use

The sign-off command `signoff` must be on your PATH; the project judges every
figure with it, and only a run whose last line is `SIGNOFF PASS` is signed
off. ngspice 45 with d_cosim (Icarus), Icarus Verilog, Verilator 5, Yosys,
Magic, Netgen, KLayout, tclsh 8.6 with tcllib, gnuplot (Debian's gnuplot-nox)
and the sky130A PDK under `$PDK_ROOT` are needed too.

Every script is Tcl and runs under tclsh 8.6 with tcllib: the command benches
under `benches/`, the post scripts, reports, model runner and datasheet
generator under `tools/`, and the measurement package that they share
(`tools/measure/`, loaded with `package require measure`). Its tests use
tcltest (`tests/*.test`, run by `tests/all.tcl`, whose last line is
`N passed, N failed`), and the datasheet's plots are drawn by gnuplot from
Tcl. The one script in another language is `tools/layout_png.py`, the KLayout
macro that draws `doc/core_layout.png`: KLayout runs Python or Ruby macros and
no Tcl, and Magic's batch plot of this layout cannot be read. `doc/tcl_port.rst`
records the figures that the Tcl scripts and the Python scripts before them
printed from the same runs.

Run the main job, the whole chain at the typical corner:

    make chain

Run the tests of the measurement code, the model in Icarus and Verilator, and
the sequencer:

    make test

`make signoff` runs every check of `signoff/aitsinc.toml`; `.ci/run` does the
same on a clean clone for both configurations (`signoff/aitsinc.toml` for the
whole sampler, `signoff/core.toml` for the drawn core alone) and prints
`signoff/pending`, the list of open items. `make layout` builds and checks the
core's layout, and `make layout-png` redraws `doc/core_layout.png`. `make
sequencer-flow` places and routes the sequencer with OpenROAD-flow-scripts
under `build/flow/sequencer` (`make all` builds it too, so OpenROAD is needed
as well). The runs that CI does not make are `make known-answer`, `make
decimation-null`, `make reset`, `make crossed` and `make model-records`; their
results are recorded in `doc/`. `make decimation-null` reads the 10 MHz null of
the four-window sum beside the first null, at tt and ss_cold, on the extracted
core and on the schematic, and writes
`build/records/decimation_null/summary.csv`. `make model-records` runs the model bench at the three corners, the
model's frequency response to 200 MHz, its null depth against the output
resistance, its 10 and 40 MHz nulls at each corner, and the spur of the routed
sequencer's skew (`doc/model.rst`). `make datasheet DATASHEET_RUN="..."
DATASHEET_RECORDS_RUN="..." DATASHEET_DECIMATION_NULL_RUN="..."` writes
`doc/datasheet.md` and its plots from a finished sign-off run, the model
records and the summary of `make decimation-null`, naming each run. `make
crossed -j 7` runs its 48 single-bench runs side by side, one `signoff sim` a
worker; the last sweep (commit 0a501bf, with the circuits of commit 1ecc1c2
and the extracted core) met every row and budget at all eight cases but one:
the least window overlap of drivers_timing at fast process, 1.98 V and -40 C
reads 94.1 ps against its budget of 100 ps, which is listed in
`signoff/pending` (`doc/crossed.rst`). `make cpu-times -j 4` runs each sign-off bench at the
corners of its rows, one `signoff sim` call a bench, and prints the user,
system and wall seconds of each (the CPU time section below).

## Testbenches

| bench | kind | what it runs | rows |
|---|---|---|---|
| chain | command, `benches/chain.tcl` | tone-free, 40 MHz at two phases a quarter period apart and 1 MHz side by side, then the worse 40 MHz phase again over its first five samples with a tenth of the tolerance and half the time step | function_tt, function, null_depth_tt, null_depth, null_depth_stretch, gain_1mhz |
| mismatch | deck, `benches/mismatch.sp` | 1 MHz tone, ten output samples, once for each mismatch sample, at reltol 5e-4 | interleave_spur, offset |
| cmfb | deck, `benches/cmfb.sp` on `benches/cmfb_fixture.spice` | 8 uA common-mode step into each gm output with the switched-capacitor loop closed by its real phases | cmfb_stability |
| refresh | deck, `benches/refresh.sp` on the same fixture | the windows before any step, 0.335 us: the differential charge that the refresh takes from a bank | refresh_charge |
| startup | command, `benches/startup.tcl` | supply ramp from zero in 200 ns, clocks running, rst_n released 0.4 us after the ramp | startup |
| boost | deck, `benches/boost.sp` | loop gain of the four boost loops by Tian's method, each broken at its pin pair above the core | boost_ncas_p/m, boost_pcas_p/m |
| power | deck, `benches/power.sp` | one whole frame after the first with the routed sequencer, clock tree included, at transistor level | power |
| noise | deck, `benches/noise.sp` | .noise with bank 0 integrating and noiseless 1 kohm loads, and a table of the largest contributions | noise |
| rout | deck, `benches/rout.sp` | gm output resistance with every bank switch open, over the swing | rout_min |
| model | command, `benches/model.tcl` | block decks for the model's parameters (`benches/model_parts.sp`, `benches/rout.sp`, `benches/drivers_timing.sp`) one after another beside a 1.47 us chain transient at 1 MHz, and the couplings to the gm outputs from the netlist, then the model in Icarus: the model's 1 MHz gain less the transistors' | model_gain |
| sequencer | command, `make sequencer-test` | self-checking Icarus testbench of the RTL, with a reset test | sequencer_bench, sequencer_reset |
| flow | command, `tools/flow_report.tcl` | the routed sequencer of `make sequencer-flow` (OpenROAD-flow-scripts, sky130hd, slow and fast Liberty corners, 5% derate), one OpenROAD session a corner with the flow's parasitics: worst setup and hold slack, route and antenna violations, and the arrivals of the integrate and CMFB outputs | sequencer_setup, sequencer_hold, sequencer_route |
| boost (core) | deck, `benches/core_boost.sp` | the same loops on the core configuration | core_boost_margin |
| drivers_timing | deck, `benches/drivers_timing.sp` | sequencer and drivers over two frames: overlaps, gaps, phase table | none; feeds the model |
| known_answer, decimation_null, reset | commands and deck | recorded runs outside CI (`make known-answer`, `make decimation-null`, `make reset`), see `doc/records.rst` | none |

### CPU time

The run is measured in units of one reference transient: the first 0.4 us
of the chain's tone-free transient at tt, one ngspice process on one thread,
on the circuits of commit d44df0e (those of commit 87e386d) with the drawn
core extracted. On the machine of the runs below it took 78.8 and 81.0 CPU
seconds (user and system) in two runs, so a unit here is 80 CPU seconds. A
machine of the faster kind takes about 41 seconds. The bound is 160 units
for both configurations with their faults, so that `.ci/run` on two cores
stays inside CI's 120 minutes on the slower kind.

| bench | runs | CPU minutes | units |
|---|---|---|---|
| chain | 3 corners, 5 transients each | 69.7 | 52.3 |
| mismatch | 12 samples at tt | 57.5 | 43.1 |
| model | 3 corners | 16.2 | 12.1 |
| cmfb | 3 corners | 14.5 | 10.9 |
| startup | 3 corners | 14.2 | 10.6 |
| power | tt | 14.6 | 10.9 |
| refresh | 3 corners | 3.2 | 2.4 |
| boost, core boost, rout, noise | 3, 3, 3 and 1 corners | 1.6 | 1.2 |
| sequencer, flow | once | 0.1 | 0.1 |
| fault of boost_n | the four boost rows at 3 corners, and the layout rebuilt | 0.7 | 0.5 |
| fault of the CMFB | the refresh row at 3 corners | 3.2 | 2.4 |
| fault of the gm | the rout row at 3 corners, and the layout rebuilt | 0.5 | 0.4 |
| faults of the sequencer and the layout | the testbench rebuilt and run; the layout rebuilt and matched by LVS | 0.5 | 0.4 |
| **benches and faults** | | **196.5** | **147.4** |

Each bench's time is the user and system time of one `signoff sim` call
over the corners (or samples) of its rows, from `make cpu-times` on commit
38e32f0, which has the present circuits; the power and refresh benches are
from `signoff sim` runs on commit 93e4e29. Each such call also extracts and
matches the core itself, which `signoff run` does once. A fault costs its
row's bench at the row's corners and the build of what its patch touches
(about 10 CPU seconds for the layout). The run of `.ci/run` that made the results above, on a clean clone of commit
93e4e29 with an empty HOME and pinned to two cores (`taskset -c 0,1`), took
104.4 minutes of wall time and 200.7 CPU minutes, build and tests included.
Its two `signoff run` calls took 194.6 CPU minutes, 146 units, against the
bound of 160. The reference transient takes 80 CPU seconds on this machine
against 41 on the faster kind, so the same run would take about 54 minutes
there, inside the 60 that leave room for the slower kind. The other six cores
ran other simulations throughout, so these times read high. The same run on
commit 38e32f0, before the refresh bench and the one-frame power record,
took 118.5 minutes and 205.9 CPU minutes of sign-off (154 units), with its
faults at 849 seconds of wall time against 182.

With the scripts in Tcl (commit 4f3574d), `.ci/run` on a clean clone with an
empty HOME, on all eight cores of an otherwise idle machine of the same kind,
ended SIGNOFF PASS for both configurations in 30.7 minutes of wall time and
150.9 CPU minutes, build and tests included. Its two `signoff run` calls took
145.0 CPU minutes, 109 units. The same run on commit 215d4cc, pinned to two
cores (`taskset -c 0,1`) with nothing beside it, ended SIGNOFF PASS for both
configurations in 56.5 minutes of wall time and 105.6 CPU minutes, build and
tests included; its two `signoff run` calls took 99.8 CPU minutes, 75 units.

The cuts that brought the run here were each checked on the same runs before
they were kept:

| change | comparison | figures | CPU saved |
|---|---|---|---|
| sequencer clocked from the pin through its own clock tree, the drivers' clkbuf_2 removed | reference transient with and without the buffer; the chain at tt on commit e95294f against d44df0e | the gain stayed at 16.435 dB; the null depth (75.7 against 70.6 dB) and SINAD (69.2 against 70.7 dB) moved with the layout of commit 5e3a7bd, which came in at the same time | 28% of every transient (57.0 and 61.4 against 78.8 and 81.0 s) |
| gm fault read by the rout row instead of the chain at tt | | 0.19 Mohm against the 4 Mohm bound | about 25 units |
| fine null rerun over the first five of the ten null samples | chain at tt, commit d44df0e: the fine rerun against its coarse run over ten samples and over five | 0.091 and 0.090 dB apart (the check allows 1 dB) | a third of the fine rerun |
| mismatch at reltol 5e-4 instead of 1e-4 | samples 1 and 2 at tt, on the tree of commit b80dd0c, extracted core | spur -62.91 and -63.57 against -63.46 and -64.19 dBc, offset 0.4593 and 1.1550 against 0.4591 and 1.1552 mV (1 dB and 2% allowed) | 31% of each sample |
| CMFB fault on a 0.335 us refresh bench instead of the whole cmfb bench | refresh against cmfb at the three corners | 0.6939, 0.8104, 0.6601% against 0.6939, 0.8067, 0.6601% (the refresh bench reads one window more at ss_cold) | 6 units, net of the refresh row's own runs |
| power over one frame instead of two | one power record of the routed sequencer, with the drivers of commit b80dd0c and the layout of commit d44df0e | 0.7354 against 0.7352 mW | a quarter of the power bench |

Three cuts were tried and dropped. The chain's 1 MHz record of one period
read a SINAD 4.2 dB above that of two periods, and the mismatch run with a
500 ps step cap or the gear method saved nothing (see the design failures).

Every tone starts at its peak at 240 ns (the 40 MHz tone of the 90 degree
phase at 246.25 ns) and is zero in the operating point.
Reset is released at 203 ns and the first frame starts on the next rising clock
edge. Output samples are read 5 ns after each fall of `adc_sample`, and only
those from 0.54 us on count: ten for the null runs and twenty (two periods) for
the chain's 1 MHz run.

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
| drivers | `spice/drivers.spice` | sky130_fd_sc_hd cells at transistor level: the even and odd window phases from the sequencer's cmfb_1 (one xor2_1 each), one NAND of select and phase per window with a four-buffer overlap, inv_4 line drivers, CMFB break-before-make, clock input buffer |
| sequencer | `rtl/sequencer.sv` | 5-bit frame counter with registered phases, run in ngspice through d_cosim and placed and routed on sky130hd with OpenROAD-flow-scripts (`make sequencer-flow`); its integrate outputs only select a window, two clocks away from its edges, and every window edge follows cmfb_1, so both group boundaries are its rising edge; in reset every bank is held at vcm with both shares closed, and in the first frame after release group B, which has integrated nothing, is neither shared nor sampled, so the ADC's first sample is group A's |
| aitsinc | `spice/aitsinc.spice` | the top, included by the testbenches |
| model | `model/aitsinc_model.sv` | real-number SystemVerilog model of the whole sampler for Icarus, with parameters measured by the model bench (`doc/model.rst`) |

## Layout

The core is drawn by `layout/core.tcl`, one Magic script that places the kit's
device generators and every wire by coordinates. `make layout` writes
`build/layout/core.gds`, extracts it with capacitance only, and checks the
extraction. It then merges each device's parallel fingers into one instance
(`tools/merge_fingers.py`), and that netlist is the one that sign-off matches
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

The extracted columns are from `signoff run signoff/aitsinc.toml` in a run of
`.ci/run` on a clean clone of commit f7cd1a5, in which every row simulates the
extracted core with the other blocks as schematics. The schematic columns are
from `signoff sim signoff/aitsinc.toml BENCH --corner tt,ss_cold,ff_hot
--schematic` runs on the circuits of commit d153a52, whose drivers took each
window's edges from its own sequencer output and whose sequencer left the share
bus open in reset; they have not been repeated on the present drivers. The
schematic startup figures at tt and ss_cold come from the 1.15 us record of
that time, and the one at ff_hot from the 1.65 us record now in
`benches/startup.sp`. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

| row | limit | schematic tt | schematic ss_cold | schematic ff_hot | extracted tt | extracted ss_cold | extracted ff_hot | bench |
|---|---|---|---|---|---|---|---|---|
| function_tt, function: SINAD at 10 MS/s, 1 MHz | 40 dB (tt), 34 dB | 71.3 dB | 69.5 dB | 69.4 dB | 70.7 dB | 68.0 dB | 65.0 dB | chain |
| null_depth_tt, null_depth: first null, two phases | 56 dB (tt), 50 dB | 76.0 dB | 61.4 dB | 79.8 dB | 70.6 dB | 59.0 dB | 70.8 dB | chain |
| null depth at the worst phase (no row) | | 74.5 dB | 58.4 dB | 79.0 dB | 70.2 dB | 56.8 dB | 70.6 dB | chain |
| null_depth_stretch (stretch) | 60 dB | 76.0 dB | 61.4 dB | 79.8 dB | 70.6 dB | 59.0 dB (missed) | 70.8 dB | chain |
| gain, input to output at 1 MHz (no row) | | 16.6 dB | 17.1 dB | 16.5 dB | 16.4 dB | 16.9 dB | 16.3 dB | chain |
| interleave_spur, worst of 12 mismatch samples | -50 dBc | not run | | | -57.1 dBc | | | mismatch |
| offset, input referred, worst of 12 samples | 5 mV | not run | | | 2.34 mV | | | mismatch |
| boost_ncas_p/m: phase margin | 55 deg | 78.5 deg | 79.8 deg | 78.1 deg | 75.5 deg | 77.1 deg | 75.3 deg | boost |
| boost_pcas_p/m: phase margin | 55 deg | 71.1 deg | 71.3 deg | 70.6 deg | 66.6 deg | 66.8 deg | 66.0 deg | boost |
| cmfb_stability: overshoot after a common-mode step | 15% | 0% | 0% | 0% | 0% | 0% | 0% | cmfb |
| startup: supply ramp end to common mode within 20 mV | 3 us | 0.006 us | 0.156 us | 0.531 us | 0.106 us | 0.156 us | 0.531 us | startup |
| power, sequencer and drivers included | 2 mW | 0.664 mW | | | 0.691 mW | | | power |
| noise at 1 MHz (stretch, an estimate from .noise) | 10 nV/rtHz | 17.2 nV/rtHz (missed) | | | 17.4 nV/rtHz (missed) | | | noise |
| model_gain: model's 1 MHz gain less the transistors' | 0.3 dB | | | | 0.076 dB | 0.160 dB | 0.059 dB | model |
| sequencer_bench, sequencer_reset | 0 | | | | 0 failures, 0 unknown outputs | | | sequencer |
| sequencer_setup, sequencer_hold: worst slack, slow and fast Liberty, 5% derate | 0 ns | | | | 0.865 ns, 0.251 ns | | | flow |
| sequencer_route: route and antenna violations | 0 | | | | 0 | | | flow |
| core_boost_margin (core configuration): worst of the four loops | 55 deg | | | | 66.6 deg | 66.8 deg | 66.0 deg | boost, `signoff/core.toml` |

The null depth passed the numerical-floor check at every corner: the worse
phase, rerun with a tenth of the tolerance and half the time step, agreed
within 1 dB. Margins are quoted on the worst-phase figure, which can read up
to 3 dB below the locked two-phase one; at ss_cold it reads 56.8 dB against
the 50 dB limit. The interleave spur and offset rows run 12 fixed-seed
mismatch samples at tt only. Their worst figures moved from -64.2 dBc and
1.48 mV in the run on e39e16c to -57.1 dBc and 2.34 mV. The offsets of the same
sample numbers changed entirely although the gm did not, so the drivers' new
devices changed the draws of the whole netlist, and the twelve samples are a
different set; the cause of the worse spur has not been isolated beyond that.
The sequencer rows come from the flow bench on the routed sequencer of `make
sequencer-flow` in the same run. A second CI run, on commit 87e386d with the
same circuits, repeated every row within 0.15 of its unit (SINAD at ff_hot
65.2 dB, null depth at ff_hot 70.7 dB, worst spur -57.1 dBc). The planted faults of boost_n, the sequencer
and the gm are caught by the rows named in `signoff/aitsinc.toml`; the CMFB
fault is not, and stands in `signoff/pending`.

Block figures that feed no row, from the same run:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| memory of the bank resets (share of the held value left) | 0.0042% | 0.0085% | 0.0040% | chain |
| memory of the ADC model's clear | 0.00001% | 0.0057% | 0.00014% | chain |
| interleave spur without mismatch | -97.3 dBc | -93.0 dBc | -78.5 dBc | chain |
| CMFB decay a window | 0.921 | 0.915 | 0.934 | cmfb |
| CMFB refresh charge a window, share of a bank's charge | 0.69% | 0.81% | 0.66% | cmfb |
| gm gate error at the release of reset | -0.03 mV | -0.32 mV | 0.58 mV | startup |
| supply current after start-up | 0.310 mA | 0.302 mA | 0.317 mA | startup |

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
off. ngspice 45 with d_cosim (Icarus), Icarus Verilog, Yosys, Magic, Netgen,
KLayout and the sky130A PDK under `$PDK_ROOT` are needed too.

Run the main job, the whole chain at the typical corner:

    make chain

Run the tests of the measurement code and the sequencer:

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
core and on the schematic, and writes `build/records/decimation_null/summary.csv`. `make model-records` runs the model bench at the three corners, the
model's frequency response to 200 MHz, its null depth against the output
resistance, its 10 and 40 MHz nulls at each corner, and the spur of the routed
sequencer's skew (`doc/model.rst`). `make datasheet DATASHEET_RUN="..."
DATASHEET_RECORDS_RUN="..." DATASHEET_DECIMATION_NULL_RUN="..."` writes
`doc/datasheet.md` and its plots from a finished sign-off run, the model
records and the summary of `make decimation-null`, naming each run. `make
crossed -j 7` runs its 48 single-bench runs side by side, one `signoff sim` a
worker; the last sweep (commit 4062328, extracted core) met every row and
budget at all eight cases, the cmfb and startup benches included
(`doc/crossed.rst`).

## Testbenches

| bench | kind | what it runs | CPU time at tt |
|---|---|---|---|
| chain | command, `benches/chain.py` | tone-free, 40 MHz at two phases a quarter period apart and 1 MHz side by side, then the worse 40 MHz phase again with a tenth of the tolerance and half the time step | 16 min (drivers of e39e16c) |
| mismatch | deck, `benches/mismatch.sp` | 1 MHz tone, ten output samples, once for each mismatch sample | 3.6 min per sample (schematic core) |
| cmfb | deck, `benches/cmfb.sp` | 8 uA common-mode step into each gm output with the switched-capacitor loop closed by its real phases | 2.7 min |
| startup | command, `benches/startup.py` | supply ramp from zero in 200 ns, clocks running, rst_n released 0.4 us after the ramp | 2.9 min |
| boost | deck, `benches/boost.sp` | loop gain of the four boost loops by Tian's method, each broken at its pin pair above the core | 7 s |
| power | deck, `benches/power.sp` | two whole frames with the synthesised sequencer at transistor level | 5.6 min (schematic core) |
| noise | deck, `benches/noise.sp` | .noise with bank 0 integrating and noiseless 1 kohm loads, and a table of the largest contributions | 3 s |
| rout | deck, `benches/rout.sp` | gm output resistance with every bank switch open | 4 s |
| drivers_timing | deck, `benches/drivers_timing.sp` | sequencer and drivers over two frames: overlaps, gaps, phase table | 23 s |
| known_answer | command, `benches/known_answer.py` | the null records with and without a known leak, and again with a coarse step (`make known-answer`) | 22 min (schematic core) |
| reset | deck, `benches/reset.sp` | tone-free run from the release of reset, for every mismatch sample (`make reset`) | about 2 min per sample, estimated from the chain |
| sequencer | command, `make sequencer-test` | self-checking Icarus testbench of the RTL, with a reset test | 2 s |
| flow | command, `tools/flow_report.py` | the routed sequencer of `make sequencer-flow` (OpenROAD-flow-scripts, sky130hd, slow and fast Liberty corners, 5% derate), one OpenROAD session a corner with the flow's parasitics: worst setup and hold slack, route and antenna violations, and the arrivals of the integrate and CMFB outputs | 2 s, after a flow of 100 s wall and 2 CPU minutes in `make all` |
| model | command, `benches/model.py` | block decks for the model's parameters (`benches/model_parts.sp`, `benches/rout.sp`, `benches/drivers_timing.sp`) one after another beside a 1.47 us chain transient at 1 MHz, and the couplings to the gm outputs from the netlist, then the model in Icarus: the model's 1 MHz gain less the transistors' | 3.2 min |

The chain's four first transients run side by side, each ngspice process in
its own folder and on one thread, and the fine rerun follows them, so one chain
corner took 7 to 9 minutes of wall time here. The
mismatch record is one coherent period of the 1 MHz tone, ten output samples.
Two samples simulated with two periods and with one gave spurs of -77.5 and
-75.5 dBc against -77.4 and -75.0 dBc, and offsets of 0.252 and 0.581 mV
against 0.254 and 0.584 mV, at a third less CPU time; with the tolerance raised
to 1e-3 the second sample's spur moved by 5 dB, so the tolerance stays at 1e-4.
The drawn core's fingers are merged into one device each, which cut a 0.6 us
chain transient from 51.7 to 34.5 CPU seconds. Raising the step cap to 250 ps
would save another 40% of a chain transient, and a trtol of 7 another 25%,
but a 250 ps cap moved the ff_hot null residue by 30%, and a trtol of 7 with
a 200 ps cap scattered the window edges by up to 90 ps, so both stay as they
are (see the design failures).

The CPU times above are user times from `/usr/bin/time` on single `signoff sim`
runs with the drawn core extracted unless the table says otherwise, measured
while other runs shared the machine, so they read high. The cmfb, startup,
model and drivers_timing times are from runs on the circuits of commit 497cdbe;
the others come from earlier drivers, as marked, and were not measured again. The whole `.ci/run` on
8 cores, with the extracted core, both configurations and their planted faults,
took 120 CPU minutes (user and system) and 23 minutes on commit e39e16c, and
174 CPU minutes and 33 minutes on commit f7cd1a5, and 164 CPU minutes and 31
minutes on commit 87e386d, each with nothing beside it.
The later runs add the model bench (about 3.5 CPU minutes a corner), the
planted gm fault, which runs the chain at tt, and the sequencer's flow in
every build, and the drivers' window logic makes a chain transient about 17%
longer (40.9 against 35.0 CPU seconds for the first 0.4 us). That is 4 to 14 CPU
minutes over the 160 that the design review set, so that a machine of 2 cores
stays inside CI's 120 minutes; such a machine needs about 87 minutes for the
simulations alone, and has not been tried.

Every tone starts at its peak at 240 ns and is zero in the operating point.
Reset is released at 203 ns and the first frame starts on the next rising clock
edge. Output samples are read 5 ns after each fall of `adc_sample`, and only
those from 0.54 us on count: ten for the null runs and twenty (two periods) for
the chain's 1 MHz run.

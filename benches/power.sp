aitsinc power: one whole frame with the routed sequencer

.include spice/aitsinc.spice
.include build/sequencer/sequencer_routed.spice
.include benches/adc_load.spice
.include benches/sampler_bench.spice

.control
set wr_singlescale
set wr_vecnames
save i(vdd)
tran 50p 0.65u 0 250p
wrdata power.dat i(vdd)
.endc
.end

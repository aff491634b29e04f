aitsinc mismatch: 1 MHz tone, ten output samples over one period

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice
.include benches/sampler_bench.spice

.control
set wr_singlescale
set wr_vecnames
option reltol=5e-4 klu
save v(adcp) v(adcm) v(adc_sample)
tran 50p 1.47u 0 250p
let outd = v(adcp) - v(adcm)
wrdata tone_1m.dat outd v(adc_sample)
.endc
.end

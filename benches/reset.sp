aitsinc reset: output samples from the release of reset, no tone

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice
.include benches/sampler_bench.spice

.control
set wr_singlescale
set wr_vecnames
alterparam tone_amp=0
reset
option reltol=1e-3 klu
save v(adcp) v(adcm) v(adc_sample)
tran 25p 1.47u 0 125p
let outd = v(adcp) - v(adcm)
wrdata quiet.dat outd v(adc_sample)
.endc
.end

aitsinc chain: one transient of the whole sampler

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice
.include benches/sampler_bench.spice

.control
set wr_singlescale
set wr_vecnames

* tone of this run; d_cosim survives one transient per process, so every run is its own
alterparam tone_amp=$tone_amp
alterparam tone_freq=$tone_freq
alterparam tone_start=$tone_start
reset

* reset clears options, so they come after it
option reltol=$reltol
option klu

save v(adcp) v(adcm) v(adc_sample) v(adc_clear) v(xdut.reset_a) v(xdut.reset_b)
save v($bank0_p) v($bank0_m) v($bank4_p) v($bank4_m)
tran $tstep $tstop 0 $tmax
let outd = v(adcp) - v(adcm)
wrdata $record outd v(adc_sample)

* held value of the ADC capacitor and of one bank of each group, for the memory of their resets
let bank0 = v($bank0_p) - v($bank0_m)
let bank4 = v($bank4_p) - v($bank4_m)
wrdata $residue outd v(adc_clear) bank0 v(xdut.reset_a) bank4 v(xdut.reset_b)
.endc
.end

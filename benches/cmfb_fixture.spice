* cmfb and refresh test fixture

* supply, references, clock and reset
vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 100
iiref 0 iref 10u
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 103n 0 103.1n {vdd})
rrst rst_source rst_n 100

* inputs at rest through 100 ohms
vinp inp_source 0 0.8
rinp inp_source inp 100
vinm inm_source 0 0.8
rinm inm_source inm 100

* sampler and its ADC load
xdut vdd 0 inp inm iref vcm clk rst_n outp outm adc_sample adc_clear aitsinc
xadc vdd_adc 0 outp outm vcm adc_sample adc_clear adcp adcm adc_load

* Start the gm outputs at the level that reset holds them at. Every phase is low in the
* operating point, so the outputs would start near 1.5 V and kick pcs_g as they fall at the
* first edge. The switch edges of the first clocks still kick it, so reset is held for 100 ns.
.ic v(xdut.out_p)=0.8 v(xdut.out_m)=0.8

* differential current for the refresh charge
idiff_p 0 xdut.out_p 1u
idiff_m xdut.out_m 0 1u

aitsinc startup: supply ramp from zero, clock running, rst_n released after the ramp

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice

* supply and the references of the receiver around it ramp together from zero
vdd vdd 0 pwl(0 0 200n {vdd})
vdd_adc vdd_adc 0 pwl(0 0 200n {vdd})
vvcm vcm_source 0 pwl(0 0 200n 0.8)
rvcm vcm_source vcm 100
iiref 0 iref pwl(0 0 200n 10u)

* Clock from the start, its high level following the supply so that no clock pin sits above
* a low supply. The sequencer's bridges still drive fixed levels, and the post script checks
* that they hold the reset state until release.
vclk clk_unit 0 pulse(0 1 0 100p 100p 3.025n 6.25n)
bclk clk_source 0 v = v(clk_unit)*v(vdd)
rclk clk_source clk 100

* reset released 400 ns after the ramp, between clock edges
vrst rst_source 0 pwl(0 0 603n 0 603.1n {vdd})
rrst rst_source rst_n 100

* inputs at the mixer's common mode, which ramps with the supply
vinp inp_source 0 pwl(0 0 200n 0.8)
rinp inp_source inp 100
vinm inm_source 0 pwl(0 0 200n 0.8)
rinm inm_source inm 100

* sampler and its ADC load
xdut vdd 0 inp inm iref vcm clk rst_n outp outm adc_sample adc_clear aitsinc
xadc vdd_adc 0 outp outm vcm adc_sample adc_clear adcp adcm adc_load

* benches/startup.tcl runs this deck with $gate_p and $gate_m set to the gm gates' nets
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3 klu
save v(vdd) v(rst_n) v(xdut.s_cmfb_1) v(xdut.out_p) v(xdut.out_m) v($gate_p) v($gate_m) v(xdut.vbias_gm) i(vdd)
tran 25p 1.65u 0 125p

* supply current drawn, positive
let supply_current = -i(vdd)
wrdata startup.dat v(vdd) v(rst_n) v(xdut.s_cmfb_1) v(xdut.out_p) v(xdut.out_m) v($gate_p) v($gate_m)
+ v(xdut.vbias_gm) supply_current
.endc
.end

aitsinc cmfb: common-mode current step into the gm outputs, switched-capacitor loop closed

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice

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

* common-mode step just after the eighth integrate edge from release
istep_p 0 xdut.out_p pwl(0 0 307.25n 0 307.75n 8u)
istep_m 0 xdut.out_m pwl(0 0 307.25n 0 307.75n 8u)

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3 klu
save v(xdut.out_p) v(xdut.out_m) v(xdut.pcs_g) v(xdut.s_cmfb_1) v(xdut.cmfb_1_b) v(xdut.cmfb_2_b)
+ v(xdut.xcmfb.ref1p_o) v(xdut.xcmfb.ref1m_o) v(xdut.xcmfb.ref2p_o) v(xdut.xcmfb.ref2m_o)
+ v(xdut.xcmfb.ref1p_g) v(xdut.xcmfb.ref1m_g) v(xdut.xcmfb.ref2p_g) v(xdut.xcmfb.ref2m_g)
+ @idiff_p[current] @idiff_m[current] @istep_p[current]
tran 25p 1.45u 0 125p

* Differential charge on each refresh set, from its capacitors and the wire load of their output
* plates. The four switches on each output plate add about 1.5 fF more, which this leaves out.
let cap_1p = @c.xdut.xcmfb.xcr1p.c1[capacitance]
let cap_1m = @c.xdut.xcmfb.xcr1m.c1[capacitance]
let cap_2p = @c.xdut.xcmfb.xcr2p.c1[capacitance]
let cap_2m = @c.xdut.xcmfb.xcr2m.c1[capacitance]
let wire_1p = @c.xdut.xcmfb.cw_ref1p_o[capacitance]
let wire_1m = @c.xdut.xcmfb.cw_ref1m_o[capacitance]
let wire_2p = @c.xdut.xcmfb.cw_ref2p_o[capacitance]
let wire_2m = @c.xdut.xcmfb.cw_ref2m_o[capacitance]
let charge_1 = cap_1p*(v(xdut.xcmfb.ref1p_o) - v(xdut.xcmfb.ref1p_g)) + wire_1p*v(xdut.xcmfb.ref1p_o) - cap_1m*(v(xdut.xcmfb.ref1m_o) - v(xdut.xcmfb.ref1m_g)) - wire_1m*v(xdut.xcmfb.ref1m_o)
let charge_2 = cap_2p*(v(xdut.xcmfb.ref2p_o) - v(xdut.xcmfb.ref2p_g)) + wire_2p*v(xdut.xcmfb.ref2p_o) - cap_2m*(v(xdut.xcmfb.ref2m_o) - v(xdut.xcmfb.ref2m_g)) - wire_2m*v(xdut.xcmfb.ref2m_o)
* differential current into out_p less that into out_m
let diff_current = @idiff_p[current] + @idiff_m[current]
let step_current = @istep_p[current]
wrdata cmfb.dat v(xdut.out_p) v(xdut.out_m) v(xdut.pcs_g) v(xdut.s_cmfb_1) v(xdut.cmfb_1_b) v(xdut.cmfb_2_b)
+ charge_1 charge_2 diff_current step_current
.endc
.end

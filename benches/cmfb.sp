aitsinc cmfb: common-mode current step into the gm outputs, switched-capacitor loop closed

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice

.include benches/cmfb_fixture.spice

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

.include benches/refresh_charges.control
let step_current = @istep_p[current]
wrdata cmfb.dat v(xdut.out_p) v(xdut.out_m) v(xdut.pcs_g) v(xdut.s_cmfb_1) v(xdut.cmfb_1_b) v(xdut.cmfb_2_b)
+ charge_1 charge_2 diff_current step_current
.endc
.end

aitsinc refresh: charge that the CMFB refresh takes from a bank, no common-mode step

.include spice/aitsinc.spice
.include spice/sequencer_cosim.spice
.include benches/adc_load.spice

.include benches/cmfb_fixture.spice

* The windows from the fourth integrate edge after release to the record's end are read,
* as the cmfb bench reads those before its step
.control
set wr_singlescale
set wr_vecnames
option reltol=1e-3 klu
save v(xdut.s_cmfb_1) v(xdut.cmfb_1_b) v(xdut.cmfb_2_b)
+ v(xdut.xcmfb.ref1p_o) v(xdut.xcmfb.ref1m_o) v(xdut.xcmfb.ref2p_o) v(xdut.xcmfb.ref2m_o)
+ v(xdut.xcmfb.ref1p_g) v(xdut.xcmfb.ref1m_g) v(xdut.xcmfb.ref2p_g) v(xdut.xcmfb.ref2m_g)
+ @idiff_p[current] @idiff_m[current]
tran 25p 0.335u 0 125p

.include benches/refresh_charges.control
wrdata refresh.dat v(xdut.s_cmfb_1) v(xdut.cmfb_1_b) v(xdut.cmfb_2_b) charge_1 charge_2 diff_current
.endc
.end

* aitsinc switch drivers

.subckt drivers vdd vss rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7 s_share_a
+ s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2 int0 int1 int2 int3 int4
+ int5 int6 int7 int0_b int1_b int2_b int3_b int4_b int5_b int6_b int7_b share_a share_a_b share_b
+ share_b_b reset_a reset_a_b reset_b reset_b_b cmfb_1 cmfb_1_b cmfb_2 cmfb_2_b rst adc_sample
+ adc_clear

* Window phases. The sequencer's integrate outputs only select a window, and every window edge
* comes from its cmfb_1 output: even windows follow it and odd windows its inverse, made here.
* The two group boundaries, window 3 to 4 and window 7 to 0, are then both its rising edge, so
* the routed sequencer's output skew, hundreds of ps between its outputs, cannot unbalance
* them. The sequencer's cmfb_2 is left unused for the same reason.
xeven_phase s_cmfb_1 vss vss vss vdd vdd even sky130_fd_sc_hd__xor2_1  ; xor2_1 both: the same cell makes each phase, so even and odd edges keep step
xodd_phase s_cmfb_1 vdd vss vss vdd vdd odd sky130_fd_sc_hd__xor2_1

* A window turns on with its parity phase and turns off only when the delayed copy of the
* phase has fallen too, so adjacent windows overlap by the buffer delay. Both lines of a
* window are driven by inv_4 stages, so a femtofarad of line mismatch moves an edge by about
* 1.5 ps; the NAND drives only the first of them.
xeven_delay0 even vss vss vdd vdd even_delay1 sky130_fd_sc_hd__buf_1  ; four buf_1: the overlap, above 100 ps at ff_hot and below 400 ps at ss_cold
xeven_delay1 even_delay1 vss vss vdd vdd even_delay2 sky130_fd_sc_hd__buf_1
xeven_delay2 even_delay2 vss vss vdd vdd even_delay3 sky130_fd_sc_hd__buf_1
xeven_delay3 even_delay3 vss vss vdd vdd even_delayed sky130_fd_sc_hd__buf_1
xeven_stretch even even_delayed vss vss vdd vdd even_window sky130_fd_sc_hd__or2_1  ; or2_1: four NAND inputs
xodd_delay0 odd vss vss vdd vdd odd_delay1 sky130_fd_sc_hd__buf_1
xodd_delay1 odd_delay1 vss vss vdd vdd odd_delay2 sky130_fd_sc_hd__buf_1
xodd_delay2 odd_delay2 vss vss vdd vdd odd_delay3 sky130_fd_sc_hd__buf_1
xodd_delay3 odd_delay3 vss vss vdd vdd odd_delayed sky130_fd_sc_hd__buf_1
xodd_stretch odd odd_delayed vss vss vdd vdd odd_window sky130_fd_sc_hd__or2_1

* int0
xint0_nand s_int0 even_window vss vss vdd vdd int0_n sky130_fd_sc_hd__nand2_1  ; nand2_1: drives one inv_4 input, about 10 fF
xint0_inv int0_n vss vss vdd vdd int0 sky130_fd_sc_hd__inv_4  ; inv_4: two 4 um NMOS gates and the line, about 1.5 ps per fF
xint0_inv_b int0 vss vss vdd vdd int0_b sky130_fd_sc_hd__inv_4  ; inv_4: two 8 um PMOS gates, about 50 fF, with edges near 80 ps

* int1
xint1_nand s_int1 odd_window vss vss vdd vdd int1_n sky130_fd_sc_hd__nand2_1
xint1_inv int1_n vss vss vdd vdd int1 sky130_fd_sc_hd__inv_4
xint1_inv_b int1 vss vss vdd vdd int1_b sky130_fd_sc_hd__inv_4

* int2
xint2_nand s_int2 even_window vss vss vdd vdd int2_n sky130_fd_sc_hd__nand2_1
xint2_inv int2_n vss vss vdd vdd int2 sky130_fd_sc_hd__inv_4
xint2_inv_b int2 vss vss vdd vdd int2_b sky130_fd_sc_hd__inv_4

* int3
xint3_nand s_int3 odd_window vss vss vdd vdd int3_n sky130_fd_sc_hd__nand2_1
xint3_inv int3_n vss vss vdd vdd int3 sky130_fd_sc_hd__inv_4
xint3_inv_b int3 vss vss vdd vdd int3_b sky130_fd_sc_hd__inv_4

* int4
xint4_nand s_int4 even_window vss vss vdd vdd int4_n sky130_fd_sc_hd__nand2_1
xint4_inv int4_n vss vss vdd vdd int4 sky130_fd_sc_hd__inv_4
xint4_inv_b int4 vss vss vdd vdd int4_b sky130_fd_sc_hd__inv_4

* int5
xint5_nand s_int5 odd_window vss vss vdd vdd int5_n sky130_fd_sc_hd__nand2_1
xint5_inv int5_n vss vss vdd vdd int5 sky130_fd_sc_hd__inv_4
xint5_inv_b int5 vss vss vdd vdd int5_b sky130_fd_sc_hd__inv_4

* int6
xint6_nand s_int6 even_window vss vss vdd vdd int6_n sky130_fd_sc_hd__nand2_1
xint6_inv int6_n vss vss vdd vdd int6 sky130_fd_sc_hd__inv_4
xint6_inv_b int6 vss vss vdd vdd int6_b sky130_fd_sc_hd__inv_4

* int7
xint7_nand s_int7 odd_window vss vss vdd vdd int7_n sky130_fd_sc_hd__nand2_1
xint7_inv int7_n vss vss vdd vdd int7 sky130_fd_sc_hd__inv_4
xint7_inv_b int7 vss vss vdd vdd int7_b sky130_fd_sc_hd__inv_4

* Share and reset phases; a clock of slack on each side, so plain inverters serve
xshare_a_inv_b s_share_a vss vss vdd vdd share_a_b sky130_fd_sc_hd__inv_2  ; inv_2: eight 8 um PMOS gates, about 200 fF, with a 0.5 ns edge
xshare_a_inv share_a_b vss vss vdd vdd share_a sky130_fd_sc_hd__inv_1  ; inv_1: eight 4 um NMOS gates, about 50 fF
xshare_b_inv_b s_share_b vss vss vdd vdd share_b_b sky130_fd_sc_hd__inv_2
xshare_b_inv share_b_b vss vss vdd vdd share_b sky130_fd_sc_hd__inv_1
xreset_a_inv_b s_reset_a vss vss vdd vdd reset_a_b sky130_fd_sc_hd__inv_4  ; inv_4: eight 16 um PMOS gates, about 0.8 pF, with edges near 2 ns
xreset_a_inv reset_a_b vss vss vdd vdd reset_a sky130_fd_sc_hd__inv_2  ; inv_2: eight 8 um NMOS gates, about 0.2 pF
xreset_b_inv_b s_reset_b vss vss vdd vdd reset_b_b sky130_fd_sc_hd__inv_4
xreset_b_inv reset_b_b vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_2

* CMFB phases. Each turns on only when its delayed copy has risen and turns off at
* once, so the two sets of refresh switches break before they make.
xcmfb1_delay even vss vss vdd vdd cmfb1_delayed sky130_fd_sc_hd__clkdlybuf4s50_1  ; clkdlybuf4s50_1: longer than the NAND and inverter, the gap between the two phases
xcmfb1_nand even cmfb1_delayed vss vss vdd vdd cmfb_1_b sky130_fd_sc_hd__nand2_1  ; nand2_1 and inv_1: eight minimum switch gates, about 15 fF
xcmfb1_inv cmfb_1_b vss vss vdd vdd cmfb_1 sky130_fd_sc_hd__inv_1
xcmfb2_delay odd vss vss vdd vdd cmfb2_delayed sky130_fd_sc_hd__clkdlybuf4s50_1
xcmfb2_nand odd cmfb2_delayed vss vss vdd vdd cmfb_2_b sky130_fd_sc_hd__nand2_1
xcmfb2_inv cmfb_2_b vss vss vdd vdd cmfb_2 sky130_fd_sc_hd__inv_1

* ADC phases and reset
xadc_sample s_adc_sample vss vss vdd vdd adc_sample sky130_fd_sc_hd__buf_2  ; buf_2: off-chip ADC switch gates and wire, about 60 fF
xadc_clear s_adc_clear vss vss vdd vdd adc_clear sky130_fd_sc_hd__buf_2
xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1  ; inv_1: two bias switches and the CMFB reset, no timing need

* estimated wire loads
cw_int0 int0 vss 10f
cw_int0_b int0_b vss 10f
cw_int1 int1 vss 10f
cw_int1_b int1_b vss 10f
cw_int2 int2 vss 10f
cw_int2_b int2_b vss 10f
cw_int3 int3 vss 10f
cw_int3_b int3_b vss 10f
cw_int4 int4 vss 10f
cw_int4_b int4_b vss 10f
cw_int5 int5 vss 10f
cw_int5_b int5_b vss 10f
cw_int6 int6 vss 10f
cw_int6_b int6_b vss 10f
cw_int7 int7 vss 10f
cw_int7_b int7_b vss 10f
cw_share_a share_a vss 30f
cw_share_a_b share_a_b vss 30f
cw_share_b share_b vss 30f
cw_share_b_b share_b_b vss 30f
cw_reset_a reset_a vss 30f
cw_reset_a_b reset_a_b vss 30f
cw_reset_b reset_b vss 30f
cw_reset_b_b reset_b_b vss 30f
cw_cmfb_1 cmfb_1 vss 10f
cw_cmfb_1_b cmfb_1_b vss 10f
cw_cmfb_2 cmfb_2 vss 10f
cw_cmfb_2_b cmfb_2_b vss 10f
cw_adc_sample adc_sample vss 40f
cw_adc_clear adc_clear vss 40f
cw_even_window even_window vss 5f
cw_odd_window odd_window vss 5f
.ends drivers

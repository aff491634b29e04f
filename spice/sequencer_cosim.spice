* aitsinc sequencer, RTL through d_cosim

.subckt sequencer vdd vss clk rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7
+ s_share_a s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2

* Sample clk and rst_n at half supply
aclock_in [rst_n clk] [rst_n_d clk_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL in Icarus; the first node of a vector is its most significant bit.
* The output delay stands in for the routed clock tree's insertion delay and the flip-flops'
* clock-to-output time; every window edge follows cmfb_1, so it shifts every window alike.
alogic [rst_n_d clk_d]
+ [cmfb_2_d cmfb_1_d adc_clear_d adc_sample_d reset_b_d reset_a_d share_b_d share_a_d
+  int7_d int6_d int5_d int4_d int3_d int2_d int1_d int0_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"] delay=300p

* Drive the phases with 100 ps edges
aphase_out [int0_d int1_d int2_d int3_d int4_d int5_d int6_d int7_d share_a_d share_b_d
+  reset_a_d reset_b_d adc_sample_d adc_clear_d cmfb_1_d cmfb_2_d]
+ [s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7 s_share_a s_share_b
+  s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sequencer

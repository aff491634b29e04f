* aitsinc top
.subckt aitsinc vdd vss inp inm iref vcm clk rst_n outp outm adc_sample adc_clear

* phase sequencer; its own clock tree takes clk from the pin
xseq vdd vss clk rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7
+ s_share_a s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2 sequencer

* switch drivers
xdrv vdd vss rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7
+ s_share_a s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2
+ int0 int1 int2 int3 int4 int5 int6 int7 int0_b int1_b int2_b int3_b int4_b int5_b int6_b int7_b
+ share_a share_a_b share_b share_b_b reset_a reset_a_b reset_b reset_b_b
+ cmfb_1 cmfb_1_b cmfb_2 cmfb_2_b rst adc_sample adc_clear drivers

* bias
xbias vdd vss iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc bias

* core; each boost loop closes here, amplifier output and cascode gate on one net
xcore vdd vss inp inm vcm outp outm rst pcs_g out_p out_m vbias_gm vref_ncas vref_pcas
+ vbp vbn vbpc vbnc int0 int1 int2 int3 int4 int5 int6 int7
+ int0_b int1_b int2_b int3_b int4_b int5_b int6_b int7_b share_a share_a_b share_b share_b_b
+ reset_a reset_a_b reset_b reset_b_b ncas_g_p ncas_g_m pcas_g_p pcas_g_m
+ ncas_g_p ncas_g_m pcas_g_p pcas_g_m core

* common-mode feedback
xcmfb vdd vss out_p out_m vcm vcmfb_ref pcs_g rst cmfb_1 cmfb_1_b cmfb_2 cmfb_2_b cmfb
.ends aitsinc

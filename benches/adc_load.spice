* ADC sampling load
.subckt adc_load vdd vss outp outm vcm adc_sample adc_clear adcp adcm

* gate complements
xnis adc_sample_b adc_sample vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpis adc_sample_b adc_sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnic adc_clear_b adc_clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpic adc_clear_b adc_clear vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling switches
xnsp outp adc_sample adcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsp outp adc_sample_b adcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsm outm adc_sample adcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsm outm adc_sample_b adcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* sampling capacitors, 1 pF per side
xcp adcp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcm adcm vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* clear to vcm: 1.5 kohm at ss_cold, so the 12.5 ns clear is eight time constants of the 1 pF
xncp vcm adc_clear adcp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcp vcm adc_clear_b adcp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncm vcm adc_clear adcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcm vcm adc_clear_b adcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends adc_load

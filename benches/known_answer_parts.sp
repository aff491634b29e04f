aitsinc known answer: leak resistance and integrating node capacitance

* supply, references and bias
vdd vdd 0 {vdd}
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 100
iiref 0 iref 10u

* inputs at rest through 100 ohms
vinp inp_source 0 0.8
rinp inp_source inp 100
vinm inm_source 0 0.8
rinm inm_source inm 100

* bank 0 integrating, the CMFB's first set on the outputs and its gate node held
vhigh high 0 {vdd}
vlow low 0 0

xbias vdd 0 iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc bias
xcore vdd 0 inp inm vcm outp outm low pcs_g out_p out_m vbias_gm vref_ncas vref_pcas vbp vbn vbpc vbnc
+ high low low low low low low low  low high high high high high high high
+ low high low high  low high low high
+ ncas_g_p ncas_g_m pcas_g_p pcas_g_m ncas_g_p ncas_g_m pcas_g_p pcas_g_m core
xcmfb vdd 0 out_p out_m vcm vcmfb_ref pcs_g high high low low high cmfb

* adc sampling capacitors on the share bus
xcadc_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcadc_m outm 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* output level held at vcm through 1 MH, which is taken out of the result
vhold hold 0 0.8
lhold_p out_p hold 1e6
lhold_m out_m hold 1e6

* differential test current
itest_p 0 out_p dc 0 ac 1
itest_m 0 out_m dc 0 ac 1 180

* the known leak, alone, 0.1 V across it
vleak leak_top 0 0.1
xleak leak_top 0 0 sky130_fd_pr__res_high_po w=0.35 l=1000

.control
op
let leak_ohm = 0.1/(-i(vleak))
echo "leak_ohm = $&leak_ohm"

* node capacitance per side from the differential admittance at 1 MHz
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let admittance = 2/(v(out_p) - v(out_m)) - 1/(j(omega)*1e6)
let node_cap_f = imag(admittance)/omega
let node_leak_ohm = 1/real(admittance)
echo "node_cap_f = $&node_cap_f"
echo "node_leak_ohm = $&node_leak_ohm"
.endc
.end

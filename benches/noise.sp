aitsinc noise: input-referred noise with the integrate path held on

* supply, references and bias
vdd vdd 0 {vdd}
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 100
iiref 0 iref 10u

* differential input, 100 ohms per side
vcm_in cm_in 0 0.8
vin inp_source cm_in dc 0 ac 1
rinp inp_source inp 100
rinm cm_in inm 100

* bank 0 integrating, no reset, gate bias resistors in circuit
vhigh high 0 {vdd}
vlow low 0 0

xbias vdd 0 iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc bias
xcore vdd 0 inp inm vcm outp outm low vcmfb_ref out_p out_m vbias_gm vref_ncas vref_pcas vbp vbn vbpc vbnc
+ high low low low low low low low  low high high high high high high high
+ low high low high  low high low high
+ ncas_g_p ncas_g_m pcas_g_p pcas_g_m ncas_g_p ncas_g_m pcas_g_p pcas_g_m core

* noiseless 1 kohm loads hold the outputs at vcm in place of the common-mode loop
rload_p out_p vcm 1k noisy=0
rload_m out_m vcm 1k noisy=0

.control
* run one point at 1 MHz and keep every device's contribution in the noise1 plot
noise v(out_p, out_m) vin lin 1 1meg 1meg 1
setplot noise1

* write the contributions for the table of largest terms (tools/noise_table.tcl)
print all > noise_contributions.txt

let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end

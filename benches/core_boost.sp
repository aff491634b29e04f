aitsinc core boost: loop gain of the four gain-boost loops of the drawn core

* bias schematic; the core is the cell under test
.include spice/bias.spice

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

* reset state: bank 0 integrates, both groups reset, gate bias bypassed
vhigh high 0 {vdd}
vlow low 0 0

xbias vdd 0 iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc bias

* pcs_g held at its nominal value
xcore vdd 0 inp inm vcm outp outm high vcmfb_ref out_p out_m vbias_gm vref_ncas vref_pcas vbp vbn vbpc vbnc
+ high low low low low low low low  low high high high high high high high
+ low high low high  high low high low
+ bn_out_p bn_out_m bp_out_p bp_out_m ncas_g_p ncas_g_m pcas_g_p pcas_g_m core

* adc sampling capacitors on the share bus
xcadc_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcadc_m outm 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* loop breaks: series voltage and shunt current injection at each cascode gate
vprobe_ncas_p ncas_g_p bn_out_p dc 0 ac 0
iprobe_ncas_p 0 ncas_g_p dc 0 ac 0
vprobe_ncas_m ncas_g_m bn_out_m dc 0 ac 0
iprobe_ncas_m 0 ncas_g_m dc 0 ac 0
vprobe_pcas_p pcas_g_p bp_out_p dc 0 ac 0
iprobe_pcas_p 0 pcas_g_p dc 0 ac 0
vprobe_pcas_m pcas_g_m bp_out_m dc 0 ac 0
iprobe_pcas_m 0 pcas_g_m dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(ncas_g_p) v(ncas_g_m) v(pcas_g_p) v(pcas_g_m)
+ i(vprobe_ncas_p) i(vprobe_ncas_m) i(vprobe_pcas_p) i(vprobe_pcas_m)

* Tian's method: a voltage-injection run and a current-injection run per loop. The formula
* holds for probes oriented as above (plus side and current injection on the gate side), and
* gives T positive and large at low frequency, so the phase margin is 180 + arg T at |T| = 1.
* ncas_p
alter vprobe_ncas_p ac = 1
ac dec 40 1k 10g
set voltage_run = $curplot
alter vprobe_ncas_p ac = 0
alter iprobe_ncas_p ac = 1
ac dec 40 1k 10g
alter iprobe_ncas_p ac = 0
let v_voltage = {$voltage_run}.v(ncas_g_p)
let i_voltage = {$voltage_run}.i(vprobe_ncas_p)
let tloop = -1/(1 - 1/(2*(i_voltage*v(ncas_g_p) - v_voltage*i(vprobe_ncas_p)) + v_voltage + i(vprobe_ncas_p)))
wrdata loop_ncas_p.dat tloop
echo "boost: loop_ncas_p.dat written"

* ncas_m
alter vprobe_ncas_m ac = 1
ac dec 40 1k 10g
set voltage_run = $curplot
alter vprobe_ncas_m ac = 0
alter iprobe_ncas_m ac = 1
ac dec 40 1k 10g
alter iprobe_ncas_m ac = 0
let v_voltage = {$voltage_run}.v(ncas_g_m)
let i_voltage = {$voltage_run}.i(vprobe_ncas_m)
let tloop = -1/(1 - 1/(2*(i_voltage*v(ncas_g_m) - v_voltage*i(vprobe_ncas_m)) + v_voltage + i(vprobe_ncas_m)))
wrdata loop_ncas_m.dat tloop
echo "boost: loop_ncas_m.dat written"

* pcas_p
alter vprobe_pcas_p ac = 1
ac dec 40 1k 10g
set voltage_run = $curplot
alter vprobe_pcas_p ac = 0
alter iprobe_pcas_p ac = 1
ac dec 40 1k 10g
alter iprobe_pcas_p ac = 0
let v_voltage = {$voltage_run}.v(pcas_g_p)
let i_voltage = {$voltage_run}.i(vprobe_pcas_p)
let tloop = -1/(1 - 1/(2*(i_voltage*v(pcas_g_p) - v_voltage*i(vprobe_pcas_p)) + v_voltage + i(vprobe_pcas_p)))
wrdata loop_pcas_p.dat tloop
echo "boost: loop_pcas_p.dat written"

* pcas_m
alter vprobe_pcas_m ac = 1
ac dec 40 1k 10g
set voltage_run = $curplot
alter vprobe_pcas_m ac = 0
alter iprobe_pcas_m ac = 1
ac dec 40 1k 10g
alter iprobe_pcas_m ac = 0
let v_voltage = {$voltage_run}.v(pcas_g_m)
let i_voltage = {$voltage_run}.i(vprobe_pcas_m)
let tloop = -1/(1 - 1/(2*(i_voltage*v(pcas_g_m) - v_voltage*i(vprobe_pcas_m)) + v_voltage + i(vprobe_pcas_m)))
wrdata loop_pcas_m.dat tloop
echo "boost: loop_pcas_m.dat written"
.endc
.end

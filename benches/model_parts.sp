aitsinc model parts: transconductance, input high-pass and node capacitances

.include benches/adc_load.spice

* supply, references and bias
vdd vdd 0 {vdd}
vdd_adc vdd_adc 0 {vdd}
vvcm vcm_source 0 0.8
rvcm vcm_source vcm 100
iiref 0 iref 10u
xbias vdd 0 iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc bias

* differential input through 100 ohms, AC drive switched on for the transconductance only
vinp inp_source 0 dc 0.8 ac 0
rinp inp_source inp 100
vinm inm_source 0 dc 0.8 ac 0
rinm inm_source inm 100

* static switch phases, every switch open; the control section closes them one set at a time
vhigh high 0 {vdd}
vlow low 0 0
vint0 int0 0 0
vint1 int1 0 0
vint2 int2 0 0
vint3 int3 0 0
vint4 int4 0 0
vint5 int5 0 0
vint6 int6 0 0
vint7 int7 0 0
vint0_b int0_b 0 {vdd}
vint1_b int1_b 0 {vdd}
vint2_b int2_b 0 {vdd}
vint3_b int3_b 0 {vdd}
vint4_b int4_b 0 {vdd}
vint5_b int5_b 0 {vdd}
vint6_b int6_b 0 {vdd}
vint7_b int7_b 0 {vdd}
vcmfb_1 cmfb_1 0 0
vcmfb_1_b cmfb_1_b 0 {vdd}
vsample adc_sample 0 0

* gm, banks, CMFB sets and ADC load; pcs_g is held at its reference as on the rout bench
xcore vdd 0 inp inm vcm outp outm low vcmfb_ref out_p out_m vbias_gm vref_ncas vref_pcas vbp vbn vbpc vbnc
+ int0 int1 int2 int3 int4 int5 int6 int7 int0_b int1_b int2_b int3_b int4_b int5_b int6_b int7_b
+ low high low high  low high low high
+ ncas_g_p ncas_g_m pcas_g_p pcas_g_m ncas_g_p ncas_g_m pcas_g_p pcas_g_m core
xcmfb vdd 0 out_p out_m vcm vcmfb_ref vcmfb_ref low cmfb_1 cmfb_1_b low high cmfb
xadc vdd_adc 0 outp outm vcm adc_sample low adcp adcm adc_load

* Each output is held at 0.8 V through 1 MH, which the result takes out. For the transconductance,
* 1 F to the same level shorts the gm outputs and the current through vsense is read.
vhold hold 0 0.8
lhold_p out_p hold 1e6
lhold_m out_m hold 1e6
lhold_bp outp hold 1e6
lhold_bm outm hold 1e6
vsense_p out_p short_p 0
vsense_m out_m short_m 0
cshort_p short_p hold 1e-21
cshort_m short_m hold 1e-21

* test currents, opposite on the two sides
itest_p 0 out_p dc 0 ac 0
itest_m 0 out_m dc 0 ac 0
itest_bp 0 outp dc 0 ac 0
itest_bm 0 outm dc 0 ac 0

* With every switch open the refresh capacitors' plates have no DC path; 1 Tohm from each node
* gives them one and is nothing at 1 MHz
.option rshunt=1e12

.control
set wr_singlescale
let omega = 2*pi*1e6

* Read the supply level for the switch gates; vectors live in their own analysis, so results
* pass between analyses as variables
op
let vsup = v(high)
set vdd_level = $&vsup

* Transconductance: input driven, outputs shorted; 1 MHz is point 31 of the sweep
alter cshort_p = 1
alter cshort_m = 1
alter @vinp[acmag] = 0.5
alter @vinm[acmag] = 0.5
alter @vinm[acphase] = 180
ac dec 10 1k 10meg
let gm_ac = i(vsense_p) - i(vsense_m)
let f_1m = real(frequency[30])
if abs(f_1m - 1e6) > 10
  echo "model_parts: the sweep does not hold 1 MHz"
  quit 1
end
let gm_1m_ms = 1e3*abs(gm_ac[30])
set gm_1m_ms = $&gm_1m_ms
let gm_magnitude = abs(gm_ac)
wrdata gm_sweep.dat gm_magnitude
alter cshort_p = 1e-21
alter cshort_m = 1e-21
alter @vinp[acmag] = 0
alter @vinm[acmag] = 0

* Node capacitances per side at 1 MHz, the 1 MH hold taken out: gm output and share bus with
* every switch open
alter @itest_p[acmag] = 1
alter @itest_m[acmag] = 1
alter @itest_m[acphase] = 180
alter @itest_bp[acmag] = 1
alter @itest_bm[acmag] = 1
alter @itest_bm[acphase] = 180
ac lin 1 1meg 1meg
let c_open = (imag(2/(v(out_p) - v(out_m))) + 1/(omega*1e6))/omega
let c_bus = (imag(2/(v(outp) - v(outm))) + 1/(omega*1e6))/omega
set c_open = $&c_open
set c_bus = $&c_bus

* integrate switch resistance from the admittance that bank 0 adds at 100 MHz
let omega_100m = 2*pi*1e8
ac lin 1 100meg 100meg
let y_open = 2/(v(out_p) - v(out_m))
let y_open_re = real(y_open)
set y_open_re = $&y_open_re
let y_open_im = imag(y_open)
set y_open_im = $&y_open_im
alter vint0 = $vdd_level
alter vint0_b = 0
ac lin 1 100meg 100meg
let y_bank = 2/(v(out_p) - v(out_m)) - ($y_open_re + j($y_open_im))
let r_switch = real(1/y_bank)
set r_switch = $&r_switch
alter vint0 = 0
alter vint0_b = $vdd_level

* one CMFB set on the gm outputs, ADC sampling switch closed on the bus
alter vcmfb_1 = $vdd_level
alter vcmfb_1_b = 0
alter vsample = $vdd_level
ac lin 1 1meg 1meg
let c_refresh_node = (imag(2/(v(out_p) - v(out_m))) + 1/(omega*1e6))/omega
let c_sampling = (imag(2/(v(outp) - v(outm))) + 1/(omega*1e6))/omega
set c_refresh_node = $&c_refresh_node
set c_sampling = $&c_sampling
alter vcmfb_1 = 0
alter vcmfb_1_b = $vdd_level
alter vsample = 0

* each bank on the gm outputs in turn
foreach k 0 1 2 3 4 5 6 7
  alter vint$k = $vdd_level
  alter vint{$k}_b = 0
  ac lin 1 1meg 1meg
  let c_bank = (imag(2/(v(out_p) - v(out_m))) + 1/(omega*1e6))/omega
  set c_bank_$k = $&c_bank
  alter vint$k = 0
  alter vint{$k}_b = $vdd_level
end

* Report per side, in fF
let c_banks = vector(8)
let c_banks[0] = $c_bank_0
let c_banks[1] = $c_bank_1
let c_banks[2] = $c_bank_2
let c_banks[3] = $c_bank_3
let c_banks[4] = $c_bank_4
let c_banks[5] = $c_bank_5
let c_banks[6] = $c_bank_6
let c_banks[7] = $c_bank_7
let c_banks = 1e15*(c_banks - $c_open)
let c_node_ff = 1e15*$c_open
let c_refresh_ff = 1e15*($c_refresh_node - $c_open)
let c_bank_ff = mean(c_banks)
let c_bank_spread_ff = vecmax(c_banks) - vecmin(c_banks)
let c_bus_ff = 1e15*$c_bus
let c_adc_ff = 1e15*($c_sampling - $c_bus)
let gm_1m_ms = $gm_1m_ms
let r_switch_ohm = $r_switch
echo "gm_1m_ms = $&gm_1m_ms"
echo "c_node_ff = $&c_node_ff"
echo "c_refresh_ff = $&c_refresh_ff"
echo "c_bank_ff = $&c_bank_ff"
echo "c_bank_spread_ff = $&c_bank_spread_ff"
echo "c_bus_ff = $&c_bus_ff"
echo "c_adc_ff = $&c_adc_ff"
echo "r_switch_ohm = $&r_switch_ohm"
.endc
.end

drivers timing, RTL sequencer through d_cosim

.include spice/sequencer_cosim.spice
.include spice/drivers.spice

* supplies, one per block so that each block's current can be read
vsupply vdd 0 {vdd}
vsequencer vdd_seq 0 {vdd}
vdrivers vdd_drv 0 {vdd}
* Switch channels of the gate loads sit on a stiff 0.8 V, so that one line's
* gate charge does not couple into the others through a shared node
vchannel channel 0 0.8

* clock and reset, 100 ps edges through 100 ohms; rst_n is released between clock edges
vclock clk_src 0 pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
rclock clk_src clk 100
vreset rst_src 0 pwl(0 0 100n 0 100.1n {vdd})
rreset rst_src rst_n 100

xsequencer vdd_seq 0 clk rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7 s_share_a
+ s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2 sequencer
xdrivers vdd_drv 0 rst_n s_int0 s_int1 s_int2 s_int3 s_int4 s_int5 s_int6 s_int7 s_share_a
+ s_share_b s_reset_a s_reset_b s_adc_sample s_adc_clear s_cmfb_1 s_cmfb_2 int0 int1 int2 int3 int4
+ int5 int6 int7 int0_b int1_b int2_b int3_b int4_b int5_b int6_b int7_b share_a share_a_b share_b
+ share_b_b reset_a reset_a_b reset_b reset_b_b cmfb_1 cmfb_1_b cmfb_2 cmfb_2_b rst adc_sample
+ adc_clear drivers

* switch gate loads
xload_int0 channel int0 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int0_b channel int0_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int1 channel int1 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int1_b channel int1_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int2 channel int2 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int2_b channel int2_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int3 channel int3 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int3_b channel int3_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int4 channel int4 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int4_b channel int4_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int5 channel int5 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int5_b channel int5_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int6 channel int6 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int6_b channel int6_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_int7 channel int7 channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_int7_b channel int7_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_share_a channel share_a channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8
xload_share_a_b channel share_a_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8
xload_share_b channel share_b channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8
xload_share_b_b channel share_b_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8
xload_reset_a channel reset_a channel 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8
xload_reset_a_b channel reset_a_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8
xload_reset_b channel reset_b channel 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8
xload_reset_b_b channel reset_b_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8
xload_cmfb_1 channel cmfb_1 channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8
xload_cmfb_1_b channel cmfb_1_b channel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
xload_cmfb_2 channel cmfb_2 channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8
xload_cmfb_2_b channel cmfb_2_b channel vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8
* ADC model switches: each phase drives an NMOS gate and, through an inverter, a PMOS gate
xload_adc_sample channel adc_sample channel 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2
xload_adc_sample_inv adc_sample 0 0 vdd vdd adc_sample_b sky130_fd_sc_hd__inv_2
xload_adc_sample_b channel adc_sample_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_adc_clear channel adc_clear channel 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2
xload_adc_clear_inv adc_clear 0 0 vdd vdd adc_clear_b sky130_fd_sc_hd__inv_2
xload_adc_clear_b channel adc_clear_b channel vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2
* reset switches of the gm bias resistors and the CMFB gate node
xload_rst channel rst channel 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4

.save v(clk) v(vdd) v(int0) v(int1) v(int2) v(int3) v(int4) v(int5) v(int6) v(int7) v(int0_b)
+ v(int1_b) v(int2_b) v(int3_b) v(int4_b) v(int5_b) v(int6_b) v(int7_b) v(share_a) v(share_a_b)
+ v(share_b) v(share_b_b) v(reset_a) v(reset_a_b) v(reset_b) v(reset_b_b) v(cmfb_1) v(cmfb_1_b)
+ v(cmfb_2) v(cmfb_2_b) v(rst) v(adc_sample) v(adc_clear) i(vsequencer) i(vdrivers)
* The XSPICE devices hold trtol at 1, which resolves every edge to a few ps at a 200 ps step cap
.tran 20p 520n 0 200p

.control
run
let failed = 0

* Read the supply and set the clock grid; clock 0 of the first frame starts at t0
let vsup = -1
meas tran vsup find v(vdd) at=50n
let failed = failed + (vsup lt 0)
let vhalf = vsup/2
let t0 = 102n
let tclk = 6.25n

* Measure each window edge at the NMOS gates and at the PMOS gates
let overlap_n = vector(16)
let overlap_p = vector(16)
let window_rise = vector(16)
let window_fall = vector(16)
foreach frame 0 1
  foreach k 0 1 2 3 4 5 6 7
    let edge = $k + 8*$frame
    let next = $k + 1 - 8*($k eq 7)
    let start = t0 + (4*($k + 1) + 32*$frame - 1)*tclk
    let t_on = -1
    let t_off = -1
    let t_on_b = -1
    let t_off_b = -1
    meas tran t_on when v(int$&next)=$&vhalf rise=1 td=$&start
    meas tran t_off when v(int$k)=$&vhalf fall=1 td=$&start
    meas tran t_on_b when v(int{$&next}_b)=$&vhalf fall=1 td=$&start
    meas tran t_off_b when v(int{$k}_b)=$&vhalf rise=1 td=$&start
    let failed = failed + (t_on lt 0) + (t_off lt 0) + (t_on_b lt 0) + (t_off_b lt 0)
    let overlap_n[edge] = t_off - t_on
    let overlap_p[edge] = t_off_b - t_on_b
    let window_rise[edge] = t_on
    let window_fall[edge] = t_off
  end
end

* Window lengths, rise at one edge to fall at the next
let window = window_fall[1,15] - window_rise[0,14]

* Measure the CMFB break-before-make gap at every window edge
let gap = vector(16)
let j = 1
while j le 16
  let start = t0 + (4*j - 1)*tclk
  let old = 2 - (j - 2*floor(j/2))
  let new = 3 - old
  let on_n = -1
  let on_p = -1
  let off_n = -1
  let off_p = -1
  meas tran on_n when v(cmfb_$&new)=$&vhalf rise=1 td=$&start
  meas tran on_p when v(cmfb_{$&new}_b)=$&vhalf fall=1 td=$&start
  meas tran off_n when v(cmfb_$&old)=$&vhalf fall=1 td=$&start
  meas tran off_p when v(cmfb_{$&old}_b)=$&vhalf rise=1 td=$&start
  let failed = failed + (on_n lt 0) + (on_p lt 0) + (off_n lt 0) + (off_p lt 0)
  let first_on = on_n*(on_n le on_p) + on_p*(on_n gt on_p)
  let last_off = off_n*(off_n ge off_p) + off_p*(off_n lt off_p)
  let gap[j - 1] = first_on - last_off
  let j = j + 1
end

* Check every phase at the switch gates in the middle of each clock of two frames; in the first
* frame after release group B, which has integrated nothing, is neither shared nor sampled
let phase_errors = 0
let high = 0.9*vsup
let low = 0.1*vsup
let c = 0
while c lt 64
  let cc = c - 32*floor(c/32)
  let w = floor(cc/4)
  let ts = t0 + c*tclk + 3.6n
  foreach k 0 1 2 3 4 5 6 7
    let want = (w eq $k)
    let vx = -1
    let vb = -1
    meas tran vx find v(int$k) at=$&ts
    meas tran vb find v(int{$k}_b) at=$&ts
    let phase_errors = phase_errors + want*((vx lt high) + (vb gt low)) + (1 - want)*((vx gt low) + (vb lt high))
  end
  let want_share_a = (cc ge 17)*(cc le 23)
  let first_frame = (c lt 32)
  let want_share_b = (cc ge 1)*(cc le 7)*(1 - first_frame)
  let want_reset_a = (cc ge 25)*(cc le 29)
  let want_reset_b = (cc ge 9)*(cc le 13)
  let want_cmfb_1 = (w eq 2*floor(w/2))
  let want_cmfb_2 = 1 - want_cmfb_1
  foreach name share_a share_b reset_a reset_b cmfb_1 cmfb_2
    let want = want_$name
    let vx = -1
    let vb = -1
    meas tran vx find v($name) at=$&ts
    meas tran vb find v({$name}_b) at=$&ts
    let phase_errors = phase_errors + want*((vx lt high) + (vb gt low)) + (1 - want)*((vx gt low) + (vb lt high))
  end
  let want_adc_sample = (cc ge 18)*(cc le 22) + (cc ge 2)*(cc le 6)*(1 - first_frame)
  let want_adc_clear = (cc eq 15) + (cc eq 16) + (cc eq 31) + (cc eq 0)
  let want_rst = 0
  foreach name adc_sample adc_clear rst
    let want = want_$name
    let vx = -1
    meas tran vx find v($name) at=$&ts
    let phase_errors = phase_errors + want*(vx lt high) + (1 - want)*(vx gt low)
  end
  let c = c + 1
end

* Check the reset state while rst_n is low
let reset_errors = 0
foreach name int0 reset_a reset_b adc_clear cmfb_1 rst int1_b int2_b int3_b int4_b int5_b int6_b int7_b share_a share_b cmfb_2_b
  let vx = -1
  meas tran vx find v($name) at=50n
  let reset_errors = reset_errors + (vx lt high)
end
foreach name int0_b reset_a_b reset_b_b cmfb_1_b int1 int2 int3 int4 int5 int6 int7 share_a_b share_b_b cmfb_2 adc_sample
  let vx = 10
  meas tran vx find v($name) at=50n
  let reset_errors = reset_errors + (vx gt low)
end

* Average supply power over the second frame
let from = t0 + 200n
let to = t0 + 400n
let i_drivers = 1
let i_sequencer = 1
meas tran i_drivers avg i(vdrivers) from=$&from to=$&to
meas tran i_sequencer avg i(vsequencer) from=$&from to=$&to
let failed = failed + (i_drivers gt 0) + (i_sequencer gt 0)

* Report; the model takes the overlap at each group boundary and inside the groups, as the
* mean of the NMOS and PMOS gates over both frames
if failed gt 0
  echo "error: $&failed measurements failed, no timing figures printed"
else
  let overlap_nmos_min_ps = vecmin(overlap_n)*1e12
  let overlap_nmos_max_ps = vecmax(overlap_n)*1e12
  let overlap_pmos_min_ps = vecmin(overlap_p)*1e12
  let overlap_pmos_max_ps = vecmax(overlap_p)*1e12
  let nmos_lower = overlap_nmos_min_ps le overlap_pmos_min_ps
  let nmos_upper = overlap_nmos_max_ps ge overlap_pmos_max_ps
  let overlap_min_ps = nmos_lower*overlap_nmos_min_ps + (1 - nmos_lower)*overlap_pmos_min_ps
  let overlap_max_ps = nmos_upper*overlap_nmos_max_ps + (1 - nmos_upper)*overlap_pmos_max_ps
  let window_spread_ps = (vecmax(window) - vecmin(window))*1e12
  let cmfb_gap_ps = vecmin(gap)*1e12
  let drivers_mw = -i_drivers*vsup*1e3
  let sequencer_mw = -i_sequencer*vsup*1e3
  let overlap_mid = (overlap_n + overlap_p)/2
  let overlap_ab_ps = 1e12*(overlap_mid[3] + overlap_mid[11])/2
  let overlap_ba_ps = 1e12*(overlap_mid[7] + overlap_mid[15])/2
  let overlap_inner_ps = (1e12*16*mean(overlap_mid) - 2*overlap_ab_ps - 2*overlap_ba_ps)/12
  echo "overlap_min_ps = $&overlap_min_ps"
  echo "overlap_max_ps = $&overlap_max_ps"
  echo "overlap_nmos_min_ps = $&overlap_nmos_min_ps"
  echo "overlap_nmos_max_ps = $&overlap_nmos_max_ps"
  echo "overlap_pmos_min_ps = $&overlap_pmos_min_ps"
  echo "overlap_pmos_max_ps = $&overlap_pmos_max_ps"
  echo "overlap_ab_ps = $&overlap_ab_ps"
  echo "overlap_ba_ps = $&overlap_ba_ps"
  echo "overlap_inner_ps = $&overlap_inner_ps"
  echo "window_spread_ps = $&window_spread_ps"
  echo "cmfb_gap_ps = $&cmfb_gap_ps"
  echo "phase_errors = $&phase_errors"
  echo "reset_errors = $&reset_errors"
  echo "drivers_mw = $&drivers_mw"
end
.endc

.end

* gm: pseudo-differential transconductor with regulated cascodes

.subckt gm vdd vss inp inm vbias_gm rst pcs_g out_p out_m ncas_g_p ncas_g_m ncas_s_p ncas_s_m
+ pcas_g_p pcas_g_m pcas_s_p pcas_s_m

* ac coupling, 4 pF per side
xcac_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcac_m inm gate_m sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* gate bias: 1.5 Mohm with Cac and the gate load gives 6.7 us at tt, 5.5 to 8 us over corners
xrb_p vbias_gm gate_p vss sky130_fd_pr__res_high_po w=0.35 l=1500
xrb_m vbias_gm gate_m vss sky130_fd_pr__res_high_po w=0.35 l=1500

* bias resistor bypass for reset: low Vt, because a standard device is nearly off at the gate's
* 0.6 V at ss_cold; 2 um settles the gate in reset and adds about 3 fF to it
xsw_p gate_p rst vbias_gm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_m gate_m rst vbias_gm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input devices: 0.7 mS at 60 uA, and W*L = 72 um2 for a Vth sigma of 0.4 mV
xin_p ncas_s_p gate_p vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xin_m ncas_s_m gate_m vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74

* nmos cascodes: low Vt keeps the boosted gate near 1 V at ss_cold, Vdsat 0.09 V leaves room
* for out_x down to 0.5 V, and the short channel keeps the gate load small next to Cc
xnc_p out_p ncas_g_p ncas_s_p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnc_m out_m ncas_g_m ncas_s_m vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* pmos cascodes: low Vt keeps the boosted gate above 0.5 V at ss_cold; W is held down so that
* the gate stays below 1.45 V at ff_hot, where boost_p runs out of headroom, while Vdsat
* stays under 0.15 V for out_x up to 1.12 V
xpc_p out_p pcas_g_p pcas_s_p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpc_m out_m pcas_g_m pcas_s_m vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* pmos current sources: Vdsat under 0.2 V at 60 uA in the 0.3 V left to them, and
* W*L = 200 um2 so that their share of the offset matches the input devices'
xcs_p pcas_s_p pcs_g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs_m pcas_s_m pcs_g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends gm

* bias: reference currents and bias lines

.subckt bias vdd vss iref vbias_gm vcmfb_ref vref_ncas vref_pcas vbp vbn vbpc vbnc

* iref diode, 10 uA; 4 um long so that its copies hold their ratio while their drains move
* from 0.3 V to 1.7 V over the corners
xiref iref iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vbp line, 5 uA into a diode at 0.8 um per uA, the density of every vbp source
xpref_sink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn line, 5 uA into a diode at 0.4 um per uA, the density of every vbn sink
xnref_src vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm input replica, 20 uA for the inputs' 60 uA; each finger's W trimmed from 3 um for the ratio,
* and the cascode holds the replica's drain near the inputs' 0.3 V so that the ratio holds over
* corners. In reset it also settles both gm gates with their coupling capacitors, about 9 pF,
* which took longer than 200 ns at 5 uA.
xgm_src vbias_gm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xgm_cas vbias_gm vbnc gm_rep_d vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 nf=4 ad=0.9744 as=1.4616 pd=7.88 ps=11.82
xgm_rep gm_rep_d vbias_gm vss vss sky130_fd_pr__nfet_01v8 w=13.36 l=2 nf=4 ad=1.9372 as=2.9058 pd=14.52 ps=21.78

* gm current-source replica, 20 uA for 60 uA; each finger's W trimmed from 8.33 um for the
* ratio, and the cascode holds the replica's drain at vdd - 0.3 V like the gm's own. In reset
* this branch also pulls pcs_g's 2.3 pF down from near vdd after power-up, which took longer
* than 200 ns at 5 uA.
xcs_sink vcmfb_ref iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcs_cas vcmfb_ref cs_cas_g cs_rep_d vdd sky130_fd_pr__pfet_01v8_lvt w=26.68 l=0.5 nf=4 ad=3.8686 as=5.8029 pd=27.84 ps=41.76
xcs_rep cs_rep_d vcmfb_ref vdd vdd sky130_fd_pr__pfet_01v8 w=32.56 l=2 nf=4 ad=4.7212 as=7.0818 pd=33.72 ps=50.58

* replica cascode gate, 5 uA: the 0.3 V drop of xrp, then a diode at xcs_cas's current density
xcg_res vdd cs_cas_top vss sky130_fd_pr__res_high_po w=0.35 l=60
xcg_diode cs_cas_g cs_cas_g cs_cas_top vdd sky130_fd_pr__pfet_01v8_lvt w=6.67 l=0.5 ad=1.9343 as=1.9343 pd=13.92 ps=13.92
xcg_sink cs_cas_g iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ncas_s reference, 5 uA into 60 kohm for 0.3 V
xrn_src vref_ncas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn vref_ncas vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* pcas_s reference, 5 uA through 60 kohm for vdd - 0.3 V
xrp vdd vref_pcas vss sky130_fd_pr__res_high_po w=0.35 l=60
xrp_sink vref_pcas iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos cascode gate, 5 uA into a diode a tenth as strong as the cascodes, which leaves 0.2 to
* 0.3 V on the sinks below them
xnc_src vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos cascode gate, 5 uA out of a low Vt diode a sixth as strong as the cascodes, which leaves 0.2 to
* 0.35 V on the sources above them; regular Vt would put this line below 0.1 V at ss_cold
xpc_sink vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_vbp vbp vss 10f
cw_vbn vbn vss 10f
cw_vbpc vbpc vss 10f
cw_vbnc vbnc vss 10f
cw_vbias_gm vbias_gm vss 5f
cw_vcmfb_ref vcmfb_ref vss 5f
cw_vref_ncas vref_ncas vss 5f
cw_vref_pcas vref_pcas vss 5f
.ends bias

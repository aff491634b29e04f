* boost_n: gain-boost amplifier for the nmos cascode

.subckt boost_n vdd vss sense ref out vbp vbn vbpc vbnc

* tail, 14 uA at the vbp line's 0.8 um per uA
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=1 ad=3.248 as=3.248 pd=22.98 ps=22.98

* input pair: low Vt with the well on the tail so that the inputs work near 0.3 V at 1.62 V,
* wide for weak inversion, where gm per current is highest
xin_ref fold_ref ref tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin_sense fold_sense sense tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* fold sinks, 12 uA each at the vbn line's 0.4 um per uA
xsink_ref fold_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xsink_sense fold_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* nmos cascodes, 5 uA each; 1 um long for gain, which also keeps the loop unstable without Cc
xncas_ref mirror vbnc fold_ref vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas_sense out vbnc fold_sense vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded mirror load, low Vt so that the mirror node clears the nmos cascodes at ss_cold
xload_ref load_ref mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_sense load_sense mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcas_ref mirror vbpc load_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_sense out vbpc load_sense vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation: 290 fF against 40 fF of cascode gate and wiring sets the dominant pole
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends boost_n

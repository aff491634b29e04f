* boost_p: gain-boost amplifier for the pmos cascode

.subckt boost_p vdd vss sense ref out vbp vbn vbpc vbnc

* tail, 14 uA at the vbn line's 0.4 um per uA
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78

* input pair, wide for weak inversion
xin_ref fold_ref ref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xin_sense fold_sense sense tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fold sources, 12 uA each at the vbp line's 0.8 um per uA
xsrc_ref fold_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xsrc_sense fold_sense vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=19.78 ps=19.78

* pmos cascodes, 5 uA each; low Vt to fit above the output at ss_cold, 1 um long for gain
xpcas_ref mirror vbpc fold_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_sense out vbpc fold_sense vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded nmos mirror load, 5 uA each
xload_ref load_ref mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_sense load_sense mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncas_ref mirror vbnc load_ref vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncas_sense out vbnc load_sense vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation to vdd, which the cascode gate is referred to: 510 fF against 60 fF of
* cascode gate and wiring sets the dominant pole
xcc vdd out sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends boost_p

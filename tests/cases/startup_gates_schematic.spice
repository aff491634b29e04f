* gm and core in the hierarchy of the schematic
.subckt gm vdd vss inp inm vbias_gm rst gate_out
xcac_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xcac_m inm gate_m sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
xrb_p vbias_gm gate_p vss sky130_fd_pr__res_high_po w=0.35 l=1500
xrb_m vbias_gm gate_m vss sky130_fd_pr__res_high_po w=0.35 l=1500
xsw_p gate_p rst vbias_gm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw_m gate_m rst vbias_gm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gm

.subckt core vdd vss inp inm vbias_gm rst
xgm vdd vss inp inm vbias_gm rst
+ gate_out gm
xdecoy inp decoy sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core

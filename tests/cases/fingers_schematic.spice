* test schematic
.subckt core outp out_p top0_p share_a int0 vcm
+ vss vbias gate_p
xmn outp share_a top0_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends core

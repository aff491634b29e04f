* core as extracted, inner nets named by position
.subckt core vdd vss inp inm vbias_gm rst
X51 inm a_10728_n8166# sky130_fd_pr__cap_mim_m3_1 l=44.7 w=44.7
X85 vbias_gm a_10728_7734# vss sky130_fd_pr__res_high_po_0p35 l=1.50011k
X198 a_10728_n8166# vbias_gm vss sky130_fd_pr__res_high_po_0p35 l=1.50011k
X279 inp a_10728_7734# sky130_fd_pr__cap_mim_m3_1 l=44.7 w=44.7
X300 inp a_5_5# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C99 inp a_10728_7734# 5.43072f
.ends core

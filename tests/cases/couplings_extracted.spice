* core as extracted, with known couplings of the bank tops and share buses to the gm outputs
.subckt core vdd vss out_p out_m outp outm vcm int0 share_a
X0 xbank_top0_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X1 xbank_top0_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X2 xbank_top1_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X3 xbank_top1_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X4 xbank_top2_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X5 xbank_top2_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X6 xbank_top3_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X7 xbank_top3_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X8 xbank_top4_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X9 xbank_top4_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X10 xbank_top5_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X11 xbank_top5_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X12 xbank_top6_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X13 xbank_top6_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X14 xbank_top7_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X15 xbank_top7_p int0 out_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X16 xbank_top0_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X17 xbank_top0_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X18 xbank_top1_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X19 xbank_top1_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X20 xbank_top2_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X21 xbank_top2_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X22 xbank_top3_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X23 xbank_top3_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X24 xbank_top4_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X25 xbank_top4_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X26 xbank_top5_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X27 xbank_top5_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X28 xbank_top6_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X29 xbank_top6_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X30 xbank_top7_m vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47
X31 xbank_top7_m int0 out_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
C0 xbank_top0_p out_p 1.70f
C1 out_p xbank_top1_p 1.72f
C2 xbank_top2_p out_p 1.74f
C3 out_p xbank_top3_p 1.76f
C4 xbank_top4_p out_p 1.78f
C5 xbank_top6_p out_p 1.75f
C6 out_p xbank_top7_p 1.75f
C7 xbank_top5_p out_p 1.00f
C8 out_p xbank_top5_p 0.8f
C9 xbank_top0_m out_m 1.75f
C10 xbank_top1_m out_m 1.75f
C11 xbank_top2_m out_m 1.75f
C12 xbank_top3_m out_m 1.90f
C13 xbank_top4_m out_m 1.75f
C14 xbank_top5_m out_m 1.75f
C15 xbank_top6_m out_m 1.75f
C16 xbank_top7_m out_m 1.75f
C17 xbank_top6_m out_p 0.10f
C18 outp out_p 1.60f
C19 out_m outm 1.70f
C20 outm out_p 40a
C21 xbank_top0_p vss 8.02f
C22 xbank_top1_p xbank_top2_p 0.30f
C23 int0 out_p 0.76f
C24 outp vss 52.1f
C25 out_p vdd 6.35f
C26 a_2320_3169# out_m 0
.ends core

* bias
.subckt bias vdd vss out_p outp
cw_out out_p outp 10f
.ends bias

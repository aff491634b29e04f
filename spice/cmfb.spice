* switched-capacitor common-mode feedback
.subckt cmfb vdd vss out_p out_m vcm vcmfb_ref pcs_g rst cmfb_1 cmfb_1_b cmfb_2 cmfb_2_b

* refresh capacitors, set 1 and set 2
* There are no separate sense capacitors. One set is always on the gm outputs and senses them,
* and sense capacitors would only slow the loop, which pcs_g's 2.3 pF gate load already sets.
* 10 fF: with the wire and switches on its output plate, each set takes under 1% of a bank's
* charge a window at every corner, the gain that the refresh may take
xcr1p ref1p_g ref1p_o sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcr1m ref1m_g ref1m_o sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcr2p ref2p_g ref2p_o sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcr2m ref2m_g ref2m_o sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* set 1 in the loop, set 2 charged to the references (cmfb_1)
* minimum low-Vt switches: they carry only refresh charge, small ones inject little,
* and standard devices are near off at vcm at ss_cold
xn1po ref1p_o cmfb_1 out_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1po ref1p_o cmfb_1_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1pg ref1p_g cmfb_1 pcs_g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1pg ref1p_g cmfb_1_b pcs_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1mo ref1m_o cmfb_1 out_m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1mo ref1m_o cmfb_1_b out_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1mg ref1m_g cmfb_1 pcs_g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1mg ref1m_g cmfb_1_b pcs_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2po ref2p_o cmfb_1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2po ref2p_o cmfb_1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2pg ref2p_g cmfb_1 vcmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2pg ref2p_g cmfb_1_b vcmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2mo ref2m_o cmfb_1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2mo ref2m_o cmfb_1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2mg ref2m_g cmfb_1 vcmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2mg ref2m_g cmfb_1_b vcmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* set 2 in the loop, set 1 charged to the references (cmfb_2)
xn3po ref2p_o cmfb_2 out_p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3po ref2p_o cmfb_2_b out_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3pg ref2p_g cmfb_2 pcs_g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3pg ref2p_g cmfb_2_b pcs_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3mo ref2m_o cmfb_2 out_m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3mo ref2m_o cmfb_2_b out_m vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn3mg ref2m_g cmfb_2 pcs_g vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3mg ref2m_g cmfb_2_b pcs_g vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4po ref1p_o cmfb_2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4po ref1p_o cmfb_2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4pg ref1p_g cmfb_2 vcmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4pg ref1p_g cmfb_2_b vcmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4mo ref1m_o cmfb_2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4mo ref1m_o cmfb_2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn4mg ref1m_g cmfb_2 vcmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4mg ref1m_g cmfb_2_b vcmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold the gate node at its reference in reset
* the node sits near vdd - 0.75 V, where an NMOS alone is weak at ss_cold, so the switch is CMOS;
* it is wide enough that pcs_g's 2.3 pF keeps up with the replica branch that pulls both down
* from near vdd after power-up
xnrst pcs_g rst vcmfb_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprst pcs_g rst_b vcmfb_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xninv rst_b rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpinv rst_b rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cw_pcs_g pcs_g vss 15f
cw_ref1p_o ref1p_o vss 3f
cw_ref1m_o ref1m_o vss 3f
cw_ref2p_o ref2p_o vss 3f
cw_ref2m_o ref2m_o vss 3f
.ends cmfb

* sequencer output buffer on vdd18
* a fast input edge lifts mid above vdd18 through the first stage's gate-drain capacitance, 57 mv in the kit's
* buf_2 at ff, -20 c, against the 60 mv that the 1.95 v rating leaves. the first stage is therefore of minimum
* width and mid carries a mim capacitor, which holds that kick to about 10 mv. the pmos are hvt, as in the kit's
* buffers, because twelve buffers of standard pmos raised the power-down current at ff, 85 c by 30%
.subckt arosc_seq_buf in gnd vdd18 out
xn1 mid in gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width, least feedthrough
xp1 mid in vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ twice the nmos for equal edges
xcmid mid gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 ff, ten times the gates on mid
xn2 out mid gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about the drive of the kit's buf_2
xp2 out mid vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the nmos for equal edges
.ends

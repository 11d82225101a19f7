* three-input nor on vdd18
* the clock a sits at the rail and the static input c at the output. in every cycle the clock turns its pmos off
* first, while b is still low, so the stack discharges with the output and no stack node is left floating high
* for a later gate edge to kick past the 60 mv of rating that 1.8 v devices have at ff. with c off the stack
* floats while the clock still runs, so each stack node carries 100 ff, which holds that kick to about 20 mv
.subckt arosc_nor3 vdd18 gnd a b c y
xna y a gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc y c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa n1 a vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb n2 b n1 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc y c n2 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 n1 vdd18 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc2 n2 vdd18 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

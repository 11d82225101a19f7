* three-input nor on vdd18
* the static input c sits at the rail and the clock a at the output. the two stack nodes carry 50 ff
* each, because a stack node left floating between two off devices is kicked by the gate edges and
* the channel charge of its neighbours far past the 60 mv of rating that 1.8 v devices have at ff
.subckt arosc_nor3 vdd18 gnd a b c y
xna y a gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb y b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc y c gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc n1 c vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb n2 b n1 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa y a n2 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 n1 vdd18 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 n2 vdd18 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends

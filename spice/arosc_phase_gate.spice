* phase line drivers on vin, forced off while vdd18 is low
.subckt arosc_phase_gate vin gnd phb okb p pb
* phb is the shifter output whose fast edge turns the phase off
xna x phb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xnb x okb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xpa n1 phb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xpb x okb n1 vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8

* pb line: eight gating gates and the line
xn1 pb x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=8.8 ps=8.8
xp1 pb x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=8 as=8 pd=17.6 ps=17.6

* p line, one stage later
xn2 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xp2 y x vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2 as=2 pd=5.8 ps=5.8
xn3 p y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=8.8 ps=8.8
xp3 p y vin vin sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=8 as=8 pd=17.6 ps=17.6
.ends

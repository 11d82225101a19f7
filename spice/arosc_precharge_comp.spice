* precharge comparator: charged rises once cft passes vin/2, powered only in precharge
.subckt arosc_precharge_comp vin vdd18 gnd cft preh prehb charged pon ponb
* vin/2 reference, 1.5 ua at 3 v
xrefswitch reftop prehb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xrefupper reftop half gnd sky130_fd_pr__res_high_po w=0.35 l=540
xreflower half gnd gnd sky130_fd_pr__res_high_po w=0.35 l=540

* bias, about 2 ua into the diode and 4 ua of tail
xbiasswitch biastop prehb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xbiasres biastop nbias gnd sky130_fd_pr__res_high_po w=0.35 l=1000
xbiasdiode nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
xbiasoff nbias prehb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xtail tail nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=3.2 as=3.2 pd=17.6 ps=17.6

* nmos pair with a mirror load: out is high once cft is above half
xinput left cft tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=4 as=4 pd=10.8 ps=10.8
xreference out half tail gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=4 as=4 pd=10.8 ps=10.8
xloadleft left left vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xloadright out left vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xoutoff out prehb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8

* precharge switches on only until the trip, so cf stops at vin/2 whatever the sequencer's synchroniser latency
xponn1 pon prehb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponn2 pon out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponp1 ponstack prehb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=17.6 ps=17.6
xponp2 pon out ponstack vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=17.6 ps=17.6
xponbn ponb pon gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponbp ponb pon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2 as=2 pd=10.8 ps=10.8

* vin-domain inverter, then a thick-oxide inverter on vdd18 because its gate sees vin
xinvn outb out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
xinvp outb out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlevn charged outb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlevp charged outb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
.ends

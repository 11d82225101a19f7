* vin presence detector on vdd18: vinlow stays high until vin is valid
.subckt arosc_vin_detect vin vdd18 gnd vinlow

* sense follows vin one thick pfet threshold down
xpd sense sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.4 as=0.4 pd=2.8 ps=2.8 $ long to raise the trip level
xrs sense gnd gnd sky130_fd_pr__res_high_po w=0.35 l=6000 $ about 5.6 mohm, 0.3 ua at 3 v

* level detector
xnd det sense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8 $ trips near 1.97 v at tt
xpu1 det gnd pull1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt holds det high with vin at 0
xpu2 pull1 gnd pull2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ six in series for 0.3 ua
xpu3 pull2 gnd pull3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4 pull3 gnd pull4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu5 pull4 gnd pull5 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu6 pull5 gnd vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis
xnh det sense hyst gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8 $ twice xnd, about 90 mv
xnhs hyst valid gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, minimum

* two inverters, the first one long to keep the crowbar current low on a slow ramp
xn1 valid det gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 valid det vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn2 vinlow valid gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 vinlow valid vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

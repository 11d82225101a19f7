* vdd18 presence detector on vin: okb stays high until vdd18 can switch the level shifters
.subckt arosc_vdd18_detect vin vdd18 gnd okb
* 4 mohm load, 0.75 ua from vin while vdd18 is up
xrl vin d gnd sky130_fd_pr__res_high_po w=0.35 l=4300
* same device as the shifter inputs, degenerated so it trips about 0.4 v above their threshold
xn d vdd18 s gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xrs s gnd gnd sky130_fd_pr__res_high_po w=0.35 l=1100

* two inverters, the first one weak to keep the crowbar current low while d slews
xn1 e d gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.4 as=0.4 pd=2.8 ps=2.8
xp1 e d vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.4 as=0.4 pd=2.8 ps=2.8
xn2 okb e gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xp2 okb e vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2 as=2 pd=10.8 ps=10.8
.ends

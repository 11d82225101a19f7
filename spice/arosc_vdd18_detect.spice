* vdd18 detector on vin: okb stays high until vdd18 can flip the level shifters
.subckt arosc_vdd18_detect vin vdd18 gnd enable clkok okb
* replica of a shifter's input fight, its load five times stronger against the input than in the shifters
xp d gnd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=1 ad=0.2 as=0.2 pd=1.8 ps=1.8
xn d vdd18 s gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
* enable is low in reset, so power-down draws no replica current and okb stays high, and clkok low from the
* clock watchdog raises okb the same way
xe s enable w gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xw w clkok gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8

* two inverters, the first one weak to keep the crowbar current low while d slews
xn1 e d gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.4 as=0.4 pd=2.8 ps=2.8
xp1 e d vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.4 as=0.4 pd=2.8 ps=2.8
xn2 okb e gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xp2 okb e vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2 as=2 pd=10.8 ps=10.8
.ends

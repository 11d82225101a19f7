* two-phase non-overlapping clock on vdd18, phase 2 while clk is high
.subckt arosc_nonoverlap vdd18 gnd clk run p1 p2 clkbuf
* input buffer
xn0 clkb clk gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 clkb clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 clkbuf clkb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 clkbuf clkb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 runb run gnd gnd sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 runb run vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 100 ff on runb, which the small inverter alone can't hold against the edges of both nor outputs next to it
xcrunb runb gnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cross-coupled nor gates
xnor1 vdd18 gnd clkbuf d2 runb q1 arosc_nor3
xnor2 vdd18 gnd clkb d1 runb q2 arosc_nor3

* delays of about 9 ns rc, set by a poly resistor and a mim capacitor so they move with process far less than gate delay
* r1 sets the gap ahead of phase 2 and is a sixth shorter than r2. s1 turns off one stage after s3, so equal
* delays would leave phase 1 conducting longer and the gap ahead of phase 2 the longer one
xr1 q1 r1 gnd sky130_fd_pr__res_high_po w=1 l=50
xc1 r1 gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xr2 q2 r2 gnd sky130_fd_pr__res_high_po w=1 l=60
xc2 r2 gnd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xi1 vdd18 gnd r1 s1 arosc_inv18
xi2 vdd18 gnd s1 d1 arosc_inv18
xi3 vdd18 gnd r2 s2 arosc_inv18
xi4 vdd18 gnd s2 d2 arosc_inv18

* phase outputs to the level shifters
* a fan-out of 2, 4 um output devices and 50 and 200 fF on the two nodes hold the phase against the
* miller kick of the shifter input, which swings vin, because the 1.8 v devices have only 60 mv of
* rating above vdd18 at ff
xi5 vdd18 gnd q1 t1 arosc_inv18 wn=2 wp=4
xi6 vdd18 gnd t1 p1 arosc_inv18 wn=4 wp=8
xi7 vdd18 gnd q2 t2 arosc_inv18 wn=2 wp=4
xi8 vdd18 gnd t2 p2 arosc_inv18 wn=4 wp=8
xct1 t1 gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xct2 t2 gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcp1 p1 gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 p2 gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends

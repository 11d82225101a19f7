* one segment of all four switches with their drivers
.subckt arosc_slice vin gnd p1 p1b p2 p2b en enb cft1 cft2 cfb3 cfb4 out2 out3 gnd4 hold quench
+ ws1=7717 ls1=0.5 ws4=3993 dn1=32 dp1=80 dn23=28 dp23=70 dn4=14 dp4=35

* drivers
xd1 vin gnd p1 en g1d arosc_drv_high wn={dn1} wp={dp1}
xd3 vin gnd p1b enb y3 arosc_drv_low_front wn={dn23} wp={dp23}
xd2 vin gnd p2b enb y2 arosc_drv_low_front wn={dn23} wp={dp23}
xd4 vin gnd p2b enb g4d arosc_drv_low wn={dn4} wp={dp4}

* gate lines of s1 and s4: estimated metal2 strap and wiring capacitance
rg1 g1d g1 sky130_fd_pr__res_generic_m2 w=2 l=30
rg4 g4d g4 sky130_fd_pr__res_generic_m2 w=2 l=30
cg1 g1 gnd 0.5p
cg4 g4 gnd 0.5p

* switches
xs1 vin cft1 g1 arosc_sw_high wt={ws1} lch={ls1}
xs2 a2 b2 g2 y2 pw2 vin gnd arosc_seg_mid
xs3 a3 b3 g3 y3 pw3 vin gnd arosc_seg_mid
xs4 cfb4 gnd4 g4 arosc_sw_low wt={ws4}

* straps of the drawn segment, 31.8 and 31.5 mohm by its layout script, which the c-only extraction leaves out
rsa2 cft2 a2 sky130_fd_pr__res_generic_m4 w=100 l=67.7
rsb2 b2 out2 sky130_fd_pr__res_generic_m4 w=100 l=67.1
rsa3 cfb3 a3 sky130_fd_pr__res_generic_m4 w=100 l=67.7
rsb3 b3 out3 sky130_fd_pr__res_generic_m4 w=100 l=67.1

* well junctions of the drawn segment: deep n-well 10425 um2 and 448 um, n+ 1110 um2 a side
xj2 vin gnd a2 b2 pw2 arosc_mid_junctions
xj3 vin gnd a3 b3 pw3 arosc_mid_junctions

* phase 2 tie of s3's well to ground, a substrate nmos beside the segment
* p2 starts to rise ahead of the gates of s2 and s4 and is not gated by the enable, because cfb falls under the
* well of every segment. in phase 2 the well then sits between ground and cfb, so its n+ on cfb is never further
* forward than s4's drain. 240 um to take the well's 42 pf, 28 pf of it to the deep n-well, down while cfb falls
* by up to 1.6 v in 1 to 3 ns at ff, 85 c
xwt3 pw3 p2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=24 ad=37.5 as=37.5 pd=257.5 ps=257.5

* well bleeders, 1 mohm
* they hold a well whose selectors are both off, as in reset and the precharge, where junction leakage alone would
* leave it up to 0.47 v over its terminals, and 42 us with the well's capacitance keeps them out of the phase edges
xrw2 pw2 b2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=118
xrw3 pw3 gnd gnd sky130_fd_pr__res_xhigh_po w=0.35 l=118

* reset ties of both wells
* in reset every terminal sits near ground, so the wells are held there. the bleeders alone let a 10 us vin ramp
* lift a well about 0.55 v over its n+ terminals through its deep n-well capacitance
* neither tie may pull a well from vout to ground fast, since its junctions then take cfb below ground
* (-261 mv at ff_hot on entry to power-down): the okb tie is long and narrow, the disch tie 10 um on a
* gate that rises over about a microsecond, wide enough to carry the ramp's 8 ua
xrh2 pw2 hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.2 as=0.2 pd=1.8 ps=1.8
xrq2 pw2 quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xrh3 pw3 hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.2 as=0.2 pd=1.8 ps=1.8
xrq3 pw3 quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
.ends

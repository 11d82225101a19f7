* segment 1 of all four switches; s1 and s4 also close in precharge
.subckt arosc_slice_first vin gnd p1 p1b p2 p2b en enb pre preb cft1 cft2 cfb3 cfb4 out2 out3 gnd4 hold quench
+ ws1=3601 ls1=1.2 ws4=1864 dn1=32 dp1=80 dn23=14 dp23=35 dn4=8 dp4=20

* drivers
xd1 vin gnd p1 en pre g1d arosc_drv_high_pre wn={dn1} wp={dp1}
xd3 vin gnd p1b enb g3d arosc_drv_low wn={dn23} wp={dp23}
xd2 vin gnd p2b enb g2d arosc_drv_low wn={dn23} wp={dp23}
xd4 vin gnd p2b enb preb g4d arosc_drv_low_pre wn={dn4} wp={dp4}

* gate lines: estimated metal2 strap and wiring capacitance
rg1 g1d g1 sky130_fd_pr__res_generic_m2 w=2 l=30
rg2 g2d g2 sky130_fd_pr__res_generic_m2 w=2 l=30
rg3 g3d g3 sky130_fd_pr__res_generic_m2 w=2 l=30
rg4 g4d g4 sky130_fd_pr__res_generic_m2 w=2 l=30
cg1 g1 gnd 0.5p
cg2 g2 gnd 0.5p
cg3 g3 gnd 0.5p
cg4 g4 gnd 0.5p

* switches
xs1 vin cft1 g1 arosc_sw_high wt={ws1} lch={ls1}
xs2 a2 b2 g2 pw2 arosc_sw_mid_first
xs3 a3 b3 g3 pw3 arosc_sw_mid_first
xs4 cfb4 gnd4 g4 arosc_sw_low wt={ws4}

* well junctions scaled from the drawn segment by width
xj2 vin gnd a2 b2 pw2 arosc_mid_junctions area=4844 pj=300 emitter=516
xj3 vin gnd a3 b3 pw3 arosc_mid_junctions area=4844 pj=300 emitter=516

* phase 2 tie and bleeders as in the drawn segments, the tie scaled by the well's size
xwt3 pw3 p2 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12 ad=19.5 as=19.5 pd=133.9 ps=133.9
xrw2 pw2 b2 gnd sky130_fd_pr__res_xhigh_po w=0.35 l=118
xrw3 pw3 gnd gnd sky130_fd_pr__res_xhigh_po w=0.35 l=118

* reset ties of both wells, as in the other slices
* neither tie may pull a well from vout to ground fast, since its junctions then take cfb below ground
* (-261 mv at ff_hot on entry to power-down): the okb tie is long and narrow, the disch tie 10 um on a
* gate that rises over about a microsecond, wide enough to carry the ramp's 8 ua
xrh2 pw2 hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.2 as=0.2 pd=1.8 ps=1.8
xrq2 pw2 quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xrh3 pw3 hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=3 ad=0.2 as=0.2 pd=1.8 ps=1.8
xrq3 pw3 quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8

* straps scaled from the drawn segment by width, 68.4 and 67.7 mohm
rsa2 cft2 a2 sky130_fd_pr__res_generic_m4 w=100 l=145.7
rsb2 b2 out2 sky130_fd_pr__res_generic_m4 w=100 l=144.4
rsa3 cfb3 a3 sky130_fd_pr__res_generic_m4 w=100 l=145.7
rsb3 b3 out3 sky130_fd_pr__res_generic_m4 w=100 l=144.4
.ends

* nmos segment driver ahead of its last stage: gating nor and the first taper stage
.subckt arosc_drv_low_front vin gnd pb enb y wn=32 wp=80
* gating nor, series pmos doubled
xna1 x pb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/16} l=0.5 ad={0.4*wn/16} as={0.4*wn/16} pd={0.8*wn/16+0.8} ps={0.8*wn/16+0.8}
xna2 x enb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/16} l=0.5 ad={0.4*wn/16} as={0.4*wn/16} pd={0.8*wn/16+0.8} ps={0.8*wn/16+0.8}
xpa1 n1 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}
xpa2 x enb n1 vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}

* taper of 4
xn1 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/4} l=0.5 ad={0.4*wn/4} as={0.4*wn/4} pd={0.8*wn/4+0.8} ps={0.8*wn/4+0.8}
xp1 y x vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/4} l=0.5 ad={0.4*wp/4} as={0.4*wp/4} pd={0.8*wp/4+0.8} ps={0.8*wp/4+0.8}
.ends

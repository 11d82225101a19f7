* s4 segment 1 driver: gate high when both inverted inputs are low, or in precharge
.subckt arosc_drv_low_pre vin gnd pb enb preb g wn=8 wp=20
* or-and-invert gating
xna1 x pb n1 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/8} l=0.5 ad={0.4*wn/8} as={0.4*wn/8} pd={0.8*wn/8+0.8} ps={0.8*wn/8+0.8}
xna2 x enb n1 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/8} l=0.5 ad={0.4*wn/8} as={0.4*wn/8} pd={0.8*wn/8+0.8} ps={0.8*wn/8+0.8}
xnc n1 preb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/8} l=0.5 ad={0.4*wn/8} as={0.4*wn/8} pd={0.8*wn/8+0.8} ps={0.8*wn/8+0.8}
xpa1 n2 pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}
xpa2 x enb n2 vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}
xpc x preb vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/16} l=0.5 ad={0.4*wp/16} as={0.4*wp/16} pd={0.8*wp/16+0.8} ps={0.8*wp/16+0.8}

* taper of 4
xn1 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/4} l=0.5 ad={0.4*wn/4} as={0.4*wn/4} pd={0.8*wn/4+0.8} ps={0.8*wn/4+0.8}
xp1 y x vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/4} l=0.5 ad={0.4*wp/4} as={0.4*wp/4} pd={0.8*wp/4+0.8} ps={0.8*wp/4+0.8}
xn2 g y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={max(1,floor(wn/10))} ad={0.4*wn} as={0.4*wn} pd={0.8*wn+0.8} ps={0.8*wn+0.8}
xp2 g y vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={max(1,floor(wp/10))} ad={0.4*wp} as={0.4*wp} pd={0.8*wp+0.8} ps={0.8*wp+0.8}
.ends

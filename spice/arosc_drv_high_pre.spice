* s1 segment 1 driver: gate low when phase and enable are both high, or in precharge
.subckt arosc_drv_high_pre vin gnd p en pre g wn=32 wp=80
* and-or-invert gating, a sixteenth of the last stage
xna1 x p n1 gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/8} l=0.5 ad={0.4*wn/8} as={0.4*wn/8} pd={0.8*wn/8+0.8} ps={0.8*wn/8+0.8}
xna2 n1 en gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/8} l=0.5 ad={0.4*wn/8} as={0.4*wn/8} pd={0.8*wn/8+0.8} ps={0.8*wn/8+0.8}
xnc x pre gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/16} l=0.5 ad={0.4*wn/16} as={0.4*wn/16} pd={0.8*wn/16+0.8} ps={0.8*wn/16+0.8}
xpa1 x p n2 vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}
xpa2 x en n2 vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}
xpc n2 pre vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/8} l=0.5 ad={0.4*wp/8} as={0.4*wp/8} pd={0.8*wp/8+0.8} ps={0.8*wp/8+0.8}

* taper of 4
xn1 y x gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn/4} l=0.5 ad={0.4*wn/4} as={0.4*wn/4} pd={0.8*wn/4+0.8} ps={0.8*wn/4+0.8}
xp1 y x vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp/4} l=0.5 ad={0.4*wp/4} as={0.4*wp/4} pd={0.8*wp/4+0.8} ps={0.8*wp/4+0.8}
xn2 g y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={max(1,floor(wn/10))} ad={0.4*wn} as={0.4*wn} pd={0.8*wn+0.8} ps={0.8*wn+0.8}
xp2 g y vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={max(1,floor(wp/10))} ad={0.4*wp} as={0.4*wp} pd={0.8*wp+0.8} ps={0.8*wp+0.8}
.ends

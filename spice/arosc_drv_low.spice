* nmos segment driver: gate high when both inverted inputs are low
.subckt arosc_drv_low vin gnd pb enb g wn=32 wp=80
xfront vin gnd pb enb y arosc_drv_low_front wn={wn} wp={wp}

* last stage
xn2 g y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 nf={max(1,floor(wn/10))} ad={0.4*wn} as={0.4*wn} pd={0.8*wn+0.8} ps={0.8*wn+0.8}
xp2 g y vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 nf={max(1,floor(wp/10))} ad={0.4*wp} as={0.4*wp} pd={0.8*wp+0.8} ps={0.8*wp+0.8}
.ends

* inverter on vdd18
.subckt arosc_inv18 vdd18 gnd a y wn=1 wp=2
xn y a gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd18 vdd18 sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends

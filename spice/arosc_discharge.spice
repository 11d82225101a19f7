* output discharge in reset
.subckt arosc_discharge vout gnd dischh quench
* about 40 ohm in all: vout from 1.5 v to under 50 mv in 20 us with 100 nf, 40 ma peak
xr vout n gnd sky130_fd_pr__res_high_po w=80 l=1
xn n dischh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=40 as=40 pd=88 ps=88
* quench from disch on vdd18 keeps the discharge on while vin falls away
xq n quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=80 as=80 pd=176 ps=176
.ends

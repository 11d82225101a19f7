* cells of the stress measurement check
.subckt meas_inv vdd gnd a y wn=1
xn1 y a n1 gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xn2 n1 a gnd gnd sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8
+ w={2 * wn} l = 0.15
.ends meas_inv

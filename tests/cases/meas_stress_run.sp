* stress measurement check
.param vin=3.0
.include cells.spice
.subckt meas_stage vin vdd gnd in out
.subckt meas_clamp p n
xd p n sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends meas_clamp
xclamp out gnd meas_clamp
xinv vdd gnd in mid meas_inv wn=2
xhv out bias vin gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ nf=1 ad=0.4 as=0.4
* resistors carry no rating
xr out gnd sky130_fd_pr__res_high_po w=0.35 l=10 $ load
rw vin vdd sky130_fd_pr__res_generic_m4 w=1 l=10
.ends
XTOP VIN VDD 0 IN OUT MEAS_STAGE ; names in upper case
xlone a b 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.15
vsupply vin 0 {vin}
.tran 1n 10n
.control
set num_threads=1
run
.endc
.end

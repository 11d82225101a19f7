* raw file reader check
.subckt half top bottom
r1 top mid 1k
r2 mid bottom 1k
.ends half
.subckt pair top gnd
xa top node half
r3 node gnd 2k
.ends pair
v1 in 0 pwl(0 0 1u 2)
xouter in 0 pair
.tran 0.1u 1u
.control
set num_threads=1
run
set filetype=binary
write meas_raw.raw
set filetype=ascii
write meas_raw.txt
.endc
.end

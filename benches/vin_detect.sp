AROSC VIN detector, VIN ramped 0 to 3.0 V and back with VDD18 up
.include ../spice/arosc_vin_detect.spice
.param vpeak=3.0

* supplies
vsupply18 vsrc18 0 {vdd}
rsupply18 vsrc18 vdd18 0.5
vsupply vsrc 0 pwl(0 0 10u 0 160u {vpeak} 210u {vpeak} 360u 0)
rsupply vsrc vin 20m

* device under test, loaded by a minimum gate
xdetect vin vdd18 0 vinlow arosc_vin_detect
xload vinlow 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.control
set num_threads=1
save vin vdd18 vinlow vsupply#branch vsupply18#branch
tran 20n 380u 0 100n

let threshold = 0.5*v(vdd18)
meas tran valid_at when v(vinlow)=threshold fall=1
meas tran valid_v find v(vin) at=valid_at
meas tran invalid_at when v(vinlow)=threshold rise=1 from=210u
meas tran invalid_v find v(vin) at=invalid_at
meas tran low_start find v(vinlow) at=5u
meas tran supply_current avg vsupply#branch from=190u to=210u
meas tran supply18_current avg vsupply18#branch from=190u to=210u

let vin_rise_v = valid_v
let vin_fall_v = invalid_v
let hysteresis_mv = (valid_v - invalid_v)*1e3
let vinlow_at_0v_v = low_start
let iin_static_ua = -supply_current*1e6
let idd_static_ua = -supply18_current*1e6
echo "vin_rise_v = $&vin_rise_v"
echo "vin_fall_v = $&vin_fall_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "vinlow_at_0v_v = $&vinlow_at_0v_v"
echo "iin_static_ua = $&iin_static_ua"
echo "idd_static_ua = $&idd_static_ua"
.endc
.end

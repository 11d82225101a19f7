AROSC power-on reset, VDD18 ramped slowly up and down, VIN valid
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/arosc_por_schmitt.spice
.include ../spice/arosc_vin_detect.spice
.include ../spice/arosc_por.spice

* supplies
* 9 mv/us, so the 3 us release delay adds under 30 mv
vsupply supply 0 pwl(0 0 200u {vdd} 220u {vdd} 420u 0.5)
rsupply supply vdd18 0.5
cbypass vdd18 0 100n
vinput vin 0 {vin}

* device under test, loaded by a reset gate input
xpor vin vdd18 0 por arosc_por
xreset_load por 0 0 vdd18 vdd18 por_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save por vdd18 xpor.ready
tran 10n 420u

let threshold = 0.5*v(vdd18)
meas tran ready_at when v(xpor.ready)=threshold rise=1 from=1u
meas tran release when v(por)=threshold fall=1 from=1u
meas tran release_v find v(vdd18) at=ready_at
meas tran assert when v(por)=threshold rise=1 from=220u
meas tran assert_v find v(vdd18) at=assert
let por_release_v = release_v
let por_assert_v = assert_v
let por_hysteresis_mv = (release_v - assert_v)*1e3
let por_delay_us = (release - ready_at)*1e6
echo "por_release_v = $&por_release_v"
echo "por_assert_v = $&por_assert_v"
echo "por_hysteresis_mv = $&por_hysteresis_mv"
echo "por_delay_us = $&por_delay_us"
.endc
.end

AROSC power-on reset, VDD18 ramp of 10 us up and a slow fall
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/arosc_por_schmitt.spice
.include $ROOT/spice/arosc_vin_detect.spice
.include $ROOT/spice/arosc_por.spice
.param vdd=1.8

* supplies
vsupply supply 0 pwl(0 0 10u {vdd} 40u {vdd} 80u {0.5*vdd})
rsupply supply vdd18 0.5
cbypass vdd18 0 100n
vinput vin 0 3.0

* device under test, loaded by a reset gate input
xpor vin vdd18 0 por arosc_por
xreset_load por 0 0 vdd18 vdd18 por_load sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save por vdd18 xpor.ready vsupply#branch
tran 10n 80u

let threshold = 0.5*v(vdd18)
meas tran ready_rise when v(xpor.ready)=threshold rise=1 from=1u
meas tran release when v(por)=threshold fall=1 from=1u
meas tran release_v find v(vdd18) at=release
meas tran assert when v(por)=threshold rise=1 from=40u
meas tran assert_v find v(vdd18) at=assert
meas tran supply_up when v(vdd18)=0.9 rise=1
let hold_end = release - 0.2u
let droop = v(vdd18) - v(por)
meas tran hold_droop max droop from=supply_up to=hold_end
meas tran supply_current avg vsupply#branch from=30u to=40u

let por_release_v = release_v
let por_release_us = release*1e6
let por_delay_us = (release - ready_rise)*1e6
let por_assert_v = assert_v
let por_hold_droop_mv = hold_droop*1e3
let por_idd_na = -supply_current*1e9
echo "por_release_v = $&por_release_v"
echo "por_release_us = $&por_release_us"
echo "por_delay_us = $&por_delay_us"
echo "por_assert_v = $&por_assert_v"
echo "por_hold_droop_mv = $&por_hold_droop_mv"
echo "por_idd_na = $&por_idd_na"
.endc
.end

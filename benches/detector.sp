AROSC vdd18 detector against a level shifter, vdd18 ramped up to the corner level and down in 190 us
.include ../spice/arosc_level_shifter.spice
.include ../spice/arosc_vdd18_detect.spice
.param vin=3.0

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vin 20m
vsrc18 vsrc18 0 pwl(0 0 5u 0 195u {vdd} 215u {vdd} 405u 0)
rsrc18 vsrc18 vdd18 0.5

* shifter held in its wrong state with the input high, so it flips where its input wins the fight
xls vin vdd18 0 vdd18 out outb arosc_level_shifter
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ic v(xls.a)={vin} v(xls.b)=0

* detector enabled with clkok at vdd18, as the running watchdog holds it, and a second one in reset
xdet vin vdd18 0 vin vdd18 okb arosc_vdd18_detect
cokb okb 0 50f
xoff vin vdd18 0 0 vdd18 okboff arosc_vdd18_detect
cokboff okboff 0 50f

.tran 10n 410u
.save v(vin) v(vdd18) v(okb) v(okboff) v(xls.a) i(vsrc)

.control
set num_threads=1
run

* levels
let half = 0.5*v(vin)
meas tran flip when v(xls.a)=half fall=1
meas tran switch_v find v(vdd18) at=flip
meas tran release when v(okb)=half fall=1
meas tran release_v find v(vdd18) at=release
meas tran assert when v(okb)=half rise=1 from=210u
meas tran assert_v find v(vdd18) at=assert
let lower = release_v
if assert_v < lower
  let lower = assert_v
end
let margin_mv = (lower - switch_v)*1000

* supply current with vdd18 up
meas tran vin_avg avg i(vsrc) from=205u to=215u
let run_ua = -vin_avg*1e6

* the detector in reset must hold okb high
meas tran okb_off_min min v(okboff) from=1u to=405u
let reset_okb_v = okb_off_min

echo "switch_v = $&switch_v"
echo "release_v = $&release_v"
echo "assert_v = $&assert_v"
echo "margin_mv = $&margin_mv"
echo "run_ua = $&run_ua"
echo "reset_okb_v = $&reset_okb_v"
.endc
.end

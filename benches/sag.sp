AROSC vdd18 sag with the vdd18 detector, power-on reset and sequencer, clk running
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/arosc_level_shifter.spice
.include ../spice/arosc_vdd18_detect.spice
.include ../spice/arosc_clock_watchdog.spice
.include ../spice/arosc_por_schmitt.spice
.include ../spice/arosc_vin_detect.spice
.include ../spice/arosc_por.spice
.include ../spice/arosc_seq_buf.spice
.include ../spice/arosc_sequencer.spice

* vdd18 from the corner's level to 1.0 v in 40 us, held 5 us, and back in 40 us
.param low=1.0
.param sag_at=70u
.param fall=40u
.param hold=5u
.param stop=210u

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vin 20m
vsrc18 vsrc18 0 pwl(0 {vdd} {sag_at} {vdd} {sag_at + fall} {low} {sag_at + fall + hold} {low} {sag_at + 2*fall + hold} {vdd})
rsrc18 vsrc18 vdd18 0.5
cbyp18 vdd18 0 100n

* clk from a gate on vdd18, power-down released at 2 us
vclk clks 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rclk clks clkin 50
xclk clkin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__inv_2
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pds pd 50

* the detector enabled by the shifted disch, as in the core
xls_disch vin vdd18 0 disch dischh dischhb arosc_level_shifter
xwatchdog vdd18 0 clk disch clkok arosc_clock_watchdog
xdetect vin vdd18 0 dischhb clkok okb arosc_vdd18_detect
xpor vin vdd18 0 por arosc_por
* cf counts as charged at once, so each precharge lasts the synchroniser alone
xseq vdd18 0 clk pd por vdd18 okb pre run disch done en0 en1 en2 en3 en4 en5 en6 en7 arosc_sequencer

* loads
xcrun run 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cpre pre 0 20f
cdone done 0 20f
cokb okb 0 50f

vpar_vin par_vin 0 {vin}
vpar_vdd par_vdd 0 {vdd}
vpar_sag par_sag 0 {sag_at}
vpar_stop par_stop 0 {stop}

.param reference=0
.csparam reference_run={reference}
.tran 10n {stop} 0 {reference ? 10n : 20n}
.save v(vdd18) v(okb) v(por) v(pre) v(run) v(disch) v(done) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(par_vin) v(par_vdd) v(par_sag) v(par_stop)

.control
set num_threads=1
* the sequencer's d_cosim makes ngspice force trtol to 1 for the whole circuit, so xtrtol restores 7
* reference=1 is the tolerance study's run, with trtol 1 and half the step; reltol 1e-4 as well
* stops it at its first step
if reference_run
  set xtrtol=1
else
  set xtrtol=7
end
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
run

let vin_half = 0.5*v(par_vin)[0]
let threshold = 0.5*v(par_vdd)[0]
let sag_at = v(par_sag)[0]
let stop = v(par_stop)[0]

* okb over the sag, and every sequencer output while it has been high for 300 ns
meas tran okb_assert when v(okb)=$&vin_half rise=1 from=$&sag_at
meas tran okb_release when v(okb)=$&vin_half fall=1 from=$&okb_assert
meas tran okb_assert_v find v(vdd18) at=$&okb_assert
meas tran okb_release_v find v(vdd18) at=$&okb_release
let held = okb_assert + 300n
meas tran run_max max v(run) from=$&held to=$&okb_release
let outputs_max = run_max
foreach output pre done en0 en1 en2 en3 en4 en5 en6 en7
  meas tran output_max max v($output) from=$&held to=$&okb_release
  if output_max > outputs_max
    let outputs_max = output_max
  end
end

* power-on reset over the sag, where it asserts at all
let missing = -1
let por_assert = missing
meas tran por_peak max v(por) from=$&sag_at to=$&stop
if por_peak > 0.5
  meas tran por_assert when v(por)=0.5 rise=1 from=$&sag_at
  meas tran por_assert_v find v(vdd18) at=$&por_assert
  echo "por_assert_v = $&por_assert_v"
end

* the restart: precharge, then en[0], then the first soft-start step
meas tran pre_again when v(pre)=$&threshold rise=1 from=$&okb_release
meas tran en0_again when v(en0)=$&threshold rise=1 from=$&okb_release
meas tran en1_again when v(en1)=$&threshold rise=1 from=$&okb_release
let restart_us = (pre_again - okb_release)*1e6
let precharge_us = (en0_again - pre_again)*1e6
let first_step_us = (en1_again - en0_again)*1e6

echo "okb_assert_v = $&okb_assert_v"
echo "okb_release_v = $&okb_release_v"
echo "run_max_v = $&run_max"
echo "outputs_max_v = $&outputs_max"
echo "restart_us = $&restart_us"
echo "precharge_us = $&precharge_us"
echo "first_step_us = $&first_step_us"
.endc
.end

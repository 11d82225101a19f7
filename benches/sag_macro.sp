AROSC vdd18 sag after a soft start, 30 ohm load, recovery inrush
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/arosc_sw_high.spice
.include ../spice/arosc_seg_mid.spice
.include ../spice/arosc_sw_mid_first.spice
.include ../spice/arosc_mid_junctions.spice
.include ../spice/arosc_sw_low.spice
.include ../spice/arosc_drv_high.spice
.include ../spice/arosc_drv_low_front.spice
.include ../spice/arosc_drv_low.spice
.include ../spice/arosc_drv_high_pre.spice
.include ../spice/arosc_drv_low_pre.spice
.include ../spice/arosc_precharge_comp.spice
.include ../spice/arosc_level_shifter.spice
.include ../spice/arosc_phase_gate.spice
.include ../spice/arosc_vdd18_detect.spice
.include ../spice/arosc_inv18.spice
.include ../spice/arosc_nor3.spice
.include ../spice/arosc_discharge.spice
.include ../spice/arosc_clock_watchdog.spice
.include ../spice/arosc_cf_discharge.spice
.include ../spice/arosc_por_schmitt.spice
.include ../spice/arosc_vin_detect.spice
.include ../spice/arosc_por.spice
.include ../spice/arosc_seq_buf.spice
.include ../spice/arosc_sequencer.spice
.include ../spice/arosc_pgood_divider.spice
.include ../spice/arosc_pgood_comp.spice
.include ../spice/arosc_nonoverlap.spice
.include ../spice/arosc_slice.spice
.include ../spice/arosc_slice_first.spice
.include ../spice/arosc_core.spice
.include ../spice/arosc.spice

* vdd18 from the corner's level to 1.0 v in 40 us, held 5 us, and back in 40 us, once the soft start is done
.param low=1.0
.param sag_at=66u
.param fall=40u
.param hold=5u
.param stop=210u

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 pwl(0 {vdd} {sag_at} {vdd} {sag_at + fall} {low} {sag_at + fall + hold} {low} {sag_at + 2*fall + hold} {vdd})
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* clock, power-down and reference
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pds pd 50
vvref vrefs 0 0.75
rvref vrefs vref 1k

xdut vin vdd18 0 clk pd vref vout cft cfb pgood arosc

* flying and output capacitors with their esr, 30 ohm load
* cf starts just above vin/2 and vout at vin/2, so the first start is short
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 30
cpgood pgood 0 20f
.ic v(cft)={vin/2 + 0.05} v(cfi)={vin/2 + 0.05} v(cfb)=0 v(vout)={vin/2} v(coi)={vin/2}

vpar_sag par_sag 0 {sag_at}
vpar_back par_back 0 {sag_at + fall + hold}
vpar_stop par_stop 0 {stop}

.param reference=0
.csparam reference_run={reference}
* with trtol 7 the run stopped on a timestep too small at a clk edge while vdd18 recovered (133 us, the
* sequencer's output bridge), so every node carries 1e12 ohm to ground and currents converge to 0.1 na
.option klu rshunt=1e12 abstol=1e-10
.tran 2n {stop} 0 {reference ? 10n : 20n}
.save v(vin) v(vdd18) v(vout) v(cft) v(cfb) v(xdut.okb) v(xdut.por) v(xdut.pre) v(xdut.run) v(xdut.en0) v(xdut.en7)
+ i(vmeas_vin) v(par_sag) v(par_back) v(par_stop)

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

let sag_at = v(par_sag)[0]
let back = v(par_back)[0]
let stop = v(par_stop)[0]
let tend = time[length(time)-1]
if tend < 0.999*stop
  echo "error: the transient stopped at $&tend s"
else
  let vin_half = 0.5*v(vin)[0]
  let threshold = 0.5*v(vdd18)[0]
  meas tran done_before find v(xdut.en7) at=$&sag_at
  meas tran okb_assert when v(xdut.okb)=$&vin_half rise=1 from=$&sag_at
  meas tran okb_release when v(xdut.okb)=$&vin_half fall=1 from=$&okb_assert
  meas tran run_max max v(xdut.run) from=$&okb_assert to=$&okb_release
  meas tran pre_again when v(xdut.pre)=$&threshold rise=1 from=$&okb_release
  meas tran vout_low min v(vout) from=$&sag_at to=$&stop
  meas tran iin_recovery max i(vmeas_vin) from=$&back to=$&stop
  meas tran vout_peak max v(vout) from=$&back to=$&stop
  let okb_release_us = okb_release*1e6
  let pre_again_us = pre_again*1e6
  let iin_recovery_ma = iin_recovery*1000
  echo "done_before_sag_v = $&done_before"
  echo "okb_release_us = $&okb_release_us"
  echo "run_max_v = $&run_max"
  echo "pre_again_us = $&pre_again_us"
  echo "vout_min_v = $&vout_low"
  echo "vout_peak_recovery_v = $&vout_peak"
  echo "iin_peak_recovery_ma = $&iin_recovery_ma"
end
.endc
.end

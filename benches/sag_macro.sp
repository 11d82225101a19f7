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

* vdd18 from the corner's level to low in 40 us, held 5 us, and back in 40 us, once the soft start is done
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
foreach segment 1 2 3 4 5 6 7 8
  foreach node pw2 pw3 a2 b2 a3 b3
    save v(xdut.xcore.xseg{$segment}.{$node})
  end
end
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

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let sag_at = v(par_sag)[0]
let back = v(par_back)[0]
let stop = v(par_stop)[0]
let tend = time[length(time)-1]
let complete = tend gt 0.999*stop
let vin_half = 0.5*v(vin)[0]
let threshold = 0.5*v(vdd18)[0]

* detector stop and release
let done_before = missing
let okb_assert = missing
let okb_assert_vdd18 = missing
let okb_release = missing
let run_max = missing
let pre_again = missing
meas tran done_before find v(xdut.en7) at=$&sag_at
meas tran okb_assert when v(xdut.okb)=$&vin_half rise=1 from=$&sag_at
if okb_assert gt missing
  meas tran okb_assert_vdd18 find v(vdd18) at=$&okb_assert
  meas tran okb_release when v(xdut.okb)=$&vin_half fall=1 from=$&okb_assert
end
if okb_release gt missing
  meas tran run_max max v(xdut.run) from=$&okb_assert to=$&okb_release
  meas tran pre_again when v(xdut.pre)=$&threshold rise=1 from=$&okb_release
end

* power-on reset, against half of the sagging vdd18
let por_over = v(xdut.por) - 0.5*v(vdd18)
let por_assert = missing
let por_assert_vdd18 = missing
let por_release = missing
meas tran por_assert when por_over=0 rise=1 from=$&sag_at
if por_assert gt missing
  meas tran por_assert_vdd18 find v(vdd18) at=$&por_assert
  meas tran por_release when por_over=0 fall=1 from=$&por_assert
end

* output and input current on recovery
let vout_low = missing
let iin_recovery = missing
let vout_peak = missing
meas tran vout_low min v(vout) from=$&sag_at to=$&stop
meas tran iin_recovery max i(vmeas_vin) from=$&back to=$&stop
meas tran vout_peak max v(vout) from=$&back to=$&stop

* bottom plate on the restart
let cfb_min = missing
let cfb_min_at = missing
if okb_release gt missing
  meas tran cfb_min min v(cfb) from=$&okb_release to=$&tend
end
if cfb_min gt missing
  let cfb_level = cfb_min + 10u
  meas tran cfb_min_at when v(cfb)=$&cfb_level fall=1 from=$&okb_release
end

* well bias over the run and on the restart
let forward = -1
let forward_restart = -1
foreach segment 1 2 3 4 5 6 7 8
  let well2 = v(xdut.xcore.xseg{$segment}.pw2)
  let well3 = v(xdut.xcore.xseg{$segment}.pw3)
  let f1 = well2-v(xdut.xcore.xseg{$segment}.a2)
  let f2 = well2-v(xdut.xcore.xseg{$segment}.b2)
  let f3 = well3-v(xdut.xcore.xseg{$segment}.a3)
  let f4 = well3-v(xdut.xcore.xseg{$segment}.b3)
  foreach f f1 f2 f3 f4
    if vecmax($f) gt forward
      let forward = vecmax($f)
    end
    if okb_release gt missing
      meas tran restart_peak max $f from=$&okb_release to=$&tend
      if restart_peak gt forward_restart
        let forward_restart = restart_peak
      end
    end
  end
end

if complete
  if done_before gt missing
    echo "done_before_sag_v = $&done_before"
  end
  if okb_assert gt missing
    let okb_assert_us = okb_assert*1e6
    echo "okb_assert_us = $&okb_assert_us"
    echo "okb_assert_vdd18_v = $&okb_assert_vdd18"
  end
  if okb_release gt missing
    let okb_release_us = okb_release*1e6
    echo "okb_release_us = $&okb_release_us"
  end
  if run_max gt missing
    echo "run_max_v = $&run_max"
  end
  if pre_again gt missing
    let pre_again_us = pre_again*1e6
    echo "pre_again_us = $&pre_again_us"
  end
  if por_assert gt missing
    let por_assert_us = por_assert*1e6
    echo "por_asserted = 1"
    echo "por_assert_us = $&por_assert_us"
    echo "por_assert_vdd18_v = $&por_assert_vdd18"
  else
    echo "por_asserted = 0"
  end
  if por_release gt missing
    let por_release_us = por_release*1e6
    echo "por_release_us = $&por_release_us"
  end
  if vout_low gt missing
    echo "vout_min_v = $&vout_low"
  end
  if vout_peak gt missing
    echo "vout_peak_recovery_v = $&vout_peak"
  end
  if iin_recovery gt missing
    let iin_recovery_ma = iin_recovery*1000
    echo "iin_peak_recovery_ma = $&iin_recovery_ma"
  end
  if cfb_min gt missing
    let cfb_min_mv = cfb_min*1000
    echo "cfb_min_mv = $&cfb_min_mv"
  end
  if cfb_min_at gt missing
    let cfb_min_at_us = cfb_min_at*1e6
    let cfb_min_after_okb_us = (cfb_min_at - okb_release)*1e6
    echo "cfb_min_at_us = $&cfb_min_at_us"
    echo "cfb_min_after_okb_us = $&cfb_min_after_okb_us"
  end
  let well_forward_mv = forward*1000
  echo "well_forward_mv = $&well_forward_mv"
  if okb_release gt missing
    let well_forward_restart_mv = forward_restart*1000
    echo "well_forward_restart_mv = $&well_forward_restart_mv"
  end
else
  echo "error: the transient stopped at $&tend s"
end
.endc
.end

AROSC with vdd18 absent: vin ramped to 3.0 v with pd low, then pd high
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


* vin from 0 to 3.0 v in 10 us from 1 us at every corner, vdd18 absent throughout, pd low until 15 us and high
* after. pd reaches the core only through the vdd18 logic, so the sequencer's input bridge, which switches at
* half the corner's vdd18, is the only part that sees it.

* supplies
vsrc vsrc 0 pwl(0 0 1u 0 11u 3.0)
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
rsrc18 vdd18 0 0.5
cbyp18 vdd18 0 100n

* clock stopped, power-down and reference
rclk clk 0 50
vpd pds 0 pwl(0 0 15u 0 15.002u 1.8)
rpd pds pd 50
vvref vrefs 0 0.75
rvref vrefs vref 1k

xdut vin vdd18 0 clk pd vref vout cft cfb pgood arosc

* flying and output capacitors with their esr, 30 ohm load
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 30
cpgood pgood 0 20f

.option klu rshunt=1e12 abstol=1e-10
.tran 10n 20u 0 50n
.save v(vin) v(cft) v(cfb) v(vout) v(xdut.okb) v(xdut.xcore.pon) v(xdut.xcore.preh) v(xdut.xcore.prehb)

.control
set num_threads=1
set xtrtol=7
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
run

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let tend = time[length(time)-1]
let vcf = abs(v(cft)-v(cfb))
let cf_peak = missing
let vout_peak = missing
let okb_low = missing
let pon_peak = missing
meas tran cf_peak max vcf from=0 to=$&tend
meas tran vout_peak max v(vout) from=0 to=$&tend
meas tran okb_low min v(xdut.okb) from=11u to=$&tend
meas tran pon_peak max v(xdut.xcore.pon) from=0 to=$&tend
let preh_end = v(xdut.xcore.preh)[length(time)-1]
let prehb_end = v(xdut.xcore.prehb)[length(time)-1]
if tend lt 19.9u
  echo "error: the transient stopped at $&tend s"
else
  if cf_peak gt missing
    let cf_max_mv = cf_peak*1000
    echo "cf_max_mv = $&cf_max_mv"
  end
  if vout_peak gt missing
    let vout_max_mv = vout_peak*1000
    echo "vout_max_mv = $&vout_max_mv"
  end
  if okb_low gt missing
    echo "okb_min_v = $&okb_low"
  end
  if pon_peak gt missing
    echo "pon_max_v = $&pon_peak"
  end
  echo "preh_end_v = $&preh_end"
  echo "prehb_end_v = $&prehb_end"
end
.endc
.end

AROSC whole macro at 100 mA with clk held low or high for 20 us and restarted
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

* clk held at level 0 (low) or 1 (high) from hold_at for 20 us, once the soft start is done, 100 mA load
.param level=0
.param hold_at={80u + level*1u}
.param back={hold_at + 20u}
.param stop={back + 40u}

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* clock: runs until hold_at, holds its level, returns at back
vclkrun clkruns 0 pulse(0 {vdd} 1u 2n 2n 998n 2u 40)
vclkhold clkholds 0 pwl(0 0 {hold_at - 2n} 0 {hold_at} {level*vdd} {back - 2n} {level*vdd} {back} 0)
vclkback clkbacks 0 pulse(0 {vdd} {back + level*1u} 2n 2n 998n 2u)
bclk clks 0 v=v(clkruns) + v(clkholds) + v(clkbacks)
rclk clks clk 50

* power-down released at 2 us, reference
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pds pd 50
vvref vrefs 0 0.75
rvref vrefs vref 1k

xdut vin vdd18 0 clk pd vref vout cft cfb pgood arosc

* flying and output capacitors with their esr, 15 ohm for 100 mA
* cf starts just above vin/2 and vout at vin/2, so the first start is short
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 15
cpgood pgood 0 20f
.ic v(cft)={vin/2 + 0.05} v(cfi)={vin/2 + 0.05} v(cfb)=0 v(vout)={vin/2} v(coi)={vin/2}

vpar_level par_level 0 {level}
vpar_hold par_hold 0 {hold_at}
vpar_back par_back 0 {back}
vpar_stop par_stop 0 {stop}

.option klu rshunt=1e12 abstol=1e-10
.tran 2n {stop} 0 20n

.control
set num_threads=1
* with xtrtol 7 the level 0 run stopped at the watchdog's trip on a time reversal in the icarus shim, so this
* deck keeps the trtol of 1 that d_cosim sets
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
run
set filetype=binary
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out stress_write.cir
source stress_write.cir

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let level = v(par_level)[0]
let hold_at = v(par_hold)[0]
let back = v(par_back)[0]
let stop = v(par_stop)[0]
let tend = time[length(time)-1]
echo "case: clk held at level $&level from $&hold_at s to $&back s"

let half = 0.5*v(vin)[0]
let threshold = 0.5*v(vdd18)[0]
let vcf = v(cft)-v(cfb)
let done_before = missing
let trip = missing
let release = missing
let en0_again = missing
let en1_again = missing
let vout_peak = missing
let cfb_low = missing
let iin_peak = missing
let vcf_back = missing
meas tran done_before find v(xdut.en7) at=$&hold_at
meas tran trip when v(xdut.okb)=$&half rise=1 from=$&hold_at
meas tran release when v(xdut.okb)=$&half fall=1 from=$&back
meas tran en0_again when v(xdut.en0)=$&threshold rise=1 from=$&back
meas tran en1_again when v(xdut.en1)=$&threshold rise=1 from=$&back
meas tran vout_peak max v(vout) from=$&hold_at to=$&tend
meas tran cfb_low min v(cfb) from=$&hold_at to=$&tend
meas tran iin_peak max i(vmeas_vin) from=$&back to=$&tend
meas tran vcf_back find vcf at=$&back

if tend lt 0.999*stop
  echo "error: the transient stopped at $&tend s"
else
  echo "done_before_hold_v = $&done_before"
  if trip gt missing
    let trip_us = (trip - hold_at)*1e6
    echo "trip_us = $&trip_us"
  end
  if release gt missing
    let release_us = (release - back)*1e6
    echo "okb_release_after_return_us = $&release_us"
  end
  if en0_again gt missing
    let en0_us = (en0_again - back)*1e6
    echo "en0_after_return_us = $&en0_us"
  end
  if en1_again gt missing
    let en1_us = (en1_again - back)*1e6
    echo "en1_after_return_us = $&en1_us"
  end
  echo "vcf_return_v = $&vcf_back"
  echo "vout_peak_v = $&vout_peak"
  let cfb_min_mv = cfb_low*1000
  echo "cfb_min_mv = $&cfb_min_mv"
  let iin_peak_ma = iin_peak*1000
  echo "iin_peak_restart_ma = $&iin_peak_ma"
end
.endc
.end

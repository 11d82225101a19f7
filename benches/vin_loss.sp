AROSC loss of VIN with VDD18 up, in power-down or running at 100 mA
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

* mode 0 stays in power-down with vin falling at 5 us, and mode 1 is released at 2 us into 15 ohm with vin
* falling 10 us after en[7] rises (63.0 us at tt)
.param mode=0
.param fall=10u
.param begin={mode ? 73u : 5u}
.param stop={begin + fall + (fall > 100u ? 50u : 30u)}

* supplies
vsrc vsrc 0 pwl(0 {vin} {begin} {vin} {begin + fall} 0)
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* clock, power-down and reference
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.002u {mode ? 0 : vdd})
rpd pds pd 50
vvref vrefs 0 0.75
rvref vrefs vref 1k

xdut vin vdd18 0 clk pd vref vout cft cfb pgood arosc

* flying and output capacitors with their esr, 15 ohm load when running
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 {mode ? 15 : 1e12}
cpgood pgood 0 20f

* cf and co at vin/2, cf 50 mv above it when running so that the precharge is short
.ic v(cft)={vin/2 + 0.05*mode} v(cfi)={vin/2 + 0.05*mode} v(cfb)=0 v(vout)={vin/2} v(coi)={vin/2}

.option klu rshunt=1e12 abstol=1e-10
.csparam begin={begin} stop={stop} running={mode}
.tran 2n {stop} 0 20n

.control
set num_threads=1
* the sequencer's d_cosim makes ngspice force trtol to 1 for the whole circuit, so xtrtol restores 7
set xtrtol=7
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp

* a millisecond of the whole macro is too long to keep every node
save v(vin) v(vdd18) v(vout) v(cft) v(cfb) i(vmeas_vin) v(xdut.por) v(xdut.en7) v(xdut.disch)
foreach segment 1 2 3 4 5 6 7 8
  save v(xdut.xcore.xseg{$segment}.pw2) v(xdut.xcore.xseg{$segment}.a2) v(xdut.xcore.xseg{$segment}.b2)
  save v(xdut.xcore.xseg{$segment}.pw3) v(xdut.xcore.xseg{$segment}.a3) v(xdut.xcore.xseg{$segment}.b3)
end
run

let missing = -1e30
let tend = time[length(time)-1]
let half = 0.5*v(vdd18)[0]
let from = begin
let to = tend

* supply order and the reset
let en7_at = missing
let por_at = missing
let por_vin = missing
if running
  meas tran en7_at when v(xdut.en7)=$&half rise=1
end
meas tran por_at when v(xdut.por)=$&half rise=1 from=$&from
if por_at gt missing
  meas tran por_vin find v(vin) at=$&por_at
end

* plates and vout against vin
let cft_over = v(cft)-v(vin)
let vout_over = v(vout)-v(vin)
let vcf = v(cft)-v(cfb)
let cfb_low = missing
let cft_high = missing
let vout_high = missing
let iin_low = -missing
meas tran cfb_low min v(cfb) from=$&from to=$&to
meas tran cft_high max cft_over from=$&from to=$&to
meas tran vout_high max vout_over from=$&from to=$&to
meas tran iin_low min i(vmeas_vin) from=$&from to=$&to
let vout_end = v(vout)[length(time)-1]
let vcf_end = vcf[length(time)-1]

* well forward bias
let forward = missing
foreach segment 1 2 3 4 5 6 7 8
  let well2 = v(xdut.xcore.xseg{$segment}.pw2)
  let well3 = v(xdut.xcore.xseg{$segment}.pw3)
  let bias1 = well2-v(xdut.xcore.xseg{$segment}.a2)
  let bias2 = well2-v(xdut.xcore.xseg{$segment}.b2)
  let bias3 = well3-v(xdut.xcore.xseg{$segment}.a3)
  let bias4 = well3-v(xdut.xcore.xseg{$segment}.b3)
  foreach bias bias1 bias2 bias3 bias4
    let peak = missing
    meas tran peak max $bias from=$&from to=$&to
    if peak gt forward
      let forward = peak
    end
  end
end

if tend lt stop - 1n
  echo "error: the transient stopped at $&tend s"
else
  if en7_at gt missing
    let en7_us = en7_at*1e6
    echo "en7_us = $&en7_us"
  end
  if por_vin gt missing
    let por_us = por_at*1e6
    echo "por_us = $&por_us"
    echo "por_vin_v = $&por_vin"
  end
  if cfb_low gt missing
    let cfb_min_mv = cfb_low*1000
    echo "cfb_min_mv = $&cfb_min_mv"
  end
  if cft_high gt missing
    let cft_over_vin_mv = cft_high*1000
    echo "cft_over_vin_mv = $&cft_over_vin_mv"
  end
  if iin_low lt -missing
    let iin_reverse_ma = -iin_low*1000
    echo "iin_reverse_ma = $&iin_reverse_ma"
  end
  echo "vout_end_v = $&vout_end"
  echo "vcf_end_v = $&vcf_end"
  if vout_high gt missing
    let vout_over_vin_mv = vout_high*1000
    echo "vout_over_vin_mv = $&vout_over_vin_mv"
  end
  if forward gt missing
    let well_forward_mv = forward*1000
    echo "well_forward_mv = $&well_forward_mv"
  end
end
.endc
.end

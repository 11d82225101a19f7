AROSC cold start into 30 ohm, both capacitors empty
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

* clock, power-down and reference
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vpd pds 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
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

.param reference=0
.csparam reference_run={reference}
.param stop={reference ? 100u : 90u}
.csparam stop_time={stop}
.option klu
.tran 2n {stop} 0 {reference ? 10n : 20n}

.control
set num_threads=1
* the sequencer's d_cosim makes ngspice force trtol to 1 for the whole circuit, so xtrtol restores 7
* reference=1 is the tolerance study's run, with trtol 1, half the step and 100 us; reltol 1e-4 as well
* stops it at its first step
if reference_run
  set xtrtol=1
else
  set xtrtol=7
end
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
run
set filetype=binary
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out stress_write.cir
source stress_write.cir
write curves.raw v(vout) i(vmeas_vin) v(pgood) v(vdd18) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7)

* final value over the last 10 us, and settling
let final_from = stop_time - 10u
meas tran vin_end avg v(vin) from=$&final_from to=$&stop_time
meas tran vout_end avg v(vout) from=$&final_from to=$&stop_time
let ratio = vout_end/vin_end
let band = 0.02*vout_end
let error = abs(v(vout)-vout_end)
meas tran settle_at when error=band cross=last
let settle_us = (settle_at - 2u)*1e6

* input current, whole run and each enable window
meas tran iin_peak max i(vmeas_vin) from=2u to=$&stop_time
let iin_peak_ma = iin_peak*1000
let vcf = v(cft)-v(cfb)
let threshold = 0.5*v(vdd18)
let edges = vector(9)
let edges[8] = stop_time
let k = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran rise_at when v(xdut.en{$bit})=threshold rise=1
  let edges[k] = rise_at
  let k = k + 1
end
let k = 0
foreach bit 0 1 2 3 4 5 6 7
  let from = edges[k]
  let to = edges[k+1]
  meas tran window max i(vmeas_vin) from=$&from to=$&to
  meas tran vcf_edge find vcf at=$&from
  let window_ma = window*1000
  echo "iin_peak_en{$bit}_ma = $&window_ma"
  echo "vcf_en{$bit}_v = $&vcf_edge"
  let k = k + 1
end

* overshoot, bottom plate below ground and well bias
meas tran vout_peak max v(vout) from=2u to=$&stop_time
meas tran cfb_min min v(cfb) from=2u to=$&stop_time
let cfb_min_mv = cfb_min*1000
let forward = -1
foreach segment 1 2 3 4 5 6 7 8
  let well2 = v(xdut.xcore.xseg{$segment}.pw2)
  let well3 = v(xdut.xcore.xseg{$segment}.pw3)
  let f1 = vecmax(well2-v(xdut.xcore.xseg{$segment}.a2))
  let f2 = vecmax(well2-v(xdut.xcore.xseg{$segment}.b2))
  let f3 = vecmax(well3-v(xdut.xcore.xseg{$segment}.a3))
  let f4 = vecmax(well3-v(xdut.xcore.xseg{$segment}.b3))
  foreach f f1 f2 f3 f4
    if $f gt forward
      let forward = $f
    end
  end
end
let well_forward_mv = forward*1000

echo "ratio = $&ratio"
echo "settle_us = $&settle_us"
echo "iin_peak_ma = $&iin_peak_ma"
echo "vout_peak_v = $&vout_peak"
echo "cfb_min_mv = $&cfb_min_mv"
echo "well_forward_mv = $&well_forward_mv"
.endc
.end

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
.include ../spice/arosc_por_schmitt.spice
.include ../spice/arosc_vin_detect.spice
.include ../spice/arosc_por.spice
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

.option klu
.tran 2n 100u 0 20n

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
run
set filetype=binary
write stress.raw

* final value and settling
meas tran vin_end avg v(vin) from=90u to=100u
meas tran vout_end avg v(vout) from=90u to=100u
let ratio = vout_end/vin_end
let band = 0.02*vout_end
let error = abs(v(vout)-vout_end)
meas tran settle_at when error=band cross=last
let settle_us = (settle_at - 2u)*1e6

* input current, whole run and each enable window
meas tran iin_peak max i(vmeas_vin) from=2u to=100u
let iin_peak_ma = iin_peak*1000
let vcf = v(cft)-v(cfb)
let threshold = 0.5*v(vdd18)
meas tran en0_at when v(xdut.en0)=threshold rise=1
meas tran en1_at when v(xdut.en1)=threshold rise=1
meas tran en2_at when v(xdut.en2)=threshold rise=1
meas tran en3_at when v(xdut.en3)=threshold rise=1
meas tran en4_at when v(xdut.en4)=threshold rise=1
meas tran en5_at when v(xdut.en5)=threshold rise=1
meas tran en6_at when v(xdut.en6)=threshold rise=1
meas tran en7_at when v(xdut.en7)=threshold rise=1
meas tran window0 max i(vmeas_vin) from=$&en0_at to=$&en1_at
meas tran vcf0 find vcf at=$&en0_at
let iin_peak_en0_ma = window0*1000
echo "iin_peak_en0_ma = $&iin_peak_en0_ma"
echo "vcf_en0_v = $&vcf0"
meas tran window1 max i(vmeas_vin) from=$&en1_at to=$&en2_at
meas tran vcf1 find vcf at=$&en1_at
let iin_peak_en1_ma = window1*1000
echo "iin_peak_en1_ma = $&iin_peak_en1_ma"
echo "vcf_en1_v = $&vcf1"
meas tran window2 max i(vmeas_vin) from=$&en2_at to=$&en3_at
meas tran vcf2 find vcf at=$&en2_at
let iin_peak_en2_ma = window2*1000
echo "iin_peak_en2_ma = $&iin_peak_en2_ma"
echo "vcf_en2_v = $&vcf2"
meas tran window3 max i(vmeas_vin) from=$&en3_at to=$&en4_at
meas tran vcf3 find vcf at=$&en3_at
let iin_peak_en3_ma = window3*1000
echo "iin_peak_en3_ma = $&iin_peak_en3_ma"
echo "vcf_en3_v = $&vcf3"
meas tran window4 max i(vmeas_vin) from=$&en4_at to=$&en5_at
meas tran vcf4 find vcf at=$&en4_at
let iin_peak_en4_ma = window4*1000
echo "iin_peak_en4_ma = $&iin_peak_en4_ma"
echo "vcf_en4_v = $&vcf4"
meas tran window5 max i(vmeas_vin) from=$&en5_at to=$&en6_at
meas tran vcf5 find vcf at=$&en5_at
let iin_peak_en5_ma = window5*1000
echo "iin_peak_en5_ma = $&iin_peak_en5_ma"
echo "vcf_en5_v = $&vcf5"
meas tran window6 max i(vmeas_vin) from=$&en6_at to=$&en7_at
meas tran vcf6 find vcf at=$&en6_at
let iin_peak_en6_ma = window6*1000
echo "iin_peak_en6_ma = $&iin_peak_en6_ma"
echo "vcf_en6_v = $&vcf6"
meas tran window7 max i(vmeas_vin) from=$&en7_at to=100u
meas tran vcf7 find vcf at=$&en7_at
let iin_peak_en7_ma = window7*1000
echo "iin_peak_en7_ma = $&iin_peak_en7_ma"
echo "vcf_en7_v = $&vcf7"

* overshoot and well bias
meas tran vout_peak max v(vout) from=2u to=100u
let forward = -1
let f = vecmax(v(xdut.xcore.xseg1.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg1.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg1.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg1.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg2.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg2.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg2.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg2.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg3.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg3.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg3.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg3.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg4.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg4.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg4.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg4.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg5.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg5.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg5.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg5.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg6.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg6.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg6.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg6.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg7.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg7.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg7.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg7.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg8.xs2.pwell)-v(cft))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg8.xs2.pwell)-v(xdut.xcore.out2))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg8.xs3.pwell)-v(cfb))
if f > forward
  let forward = f
end
let f = vecmax(v(xdut.xcore.xseg8.xs3.pwell)-v(xdut.xcore.out3))
if f > forward
  let forward = f
end
let well_forward_mv = forward*1000

echo "ratio = $&ratio"
echo "settle_us = $&settle_us"
echo "iin_peak_ma = $&iin_peak_ma"
echo "vout_peak_v = $&vout_peak"
echo "well_forward_mv = $&well_forward_mv"
.endc
.end

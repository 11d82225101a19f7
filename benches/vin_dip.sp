AROSC VIN dip below the range and its return, core running, all segments on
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
.include ../spice/arosc_nonoverlap.spice
.include ../spice/arosc_discharge.spice
.include ../spice/arosc_clock_watchdog.spice
.include ../spice/arosc_cf_discharge.spice
.include ../spice/arosc_slice.spice
.include ../spice/arosc_slice_first.spice
.include ../spice/arosc_core.spice

* vin falls to dip in 5 us, holds, and returns in rise
* cf follows vin/2 at the dip with a time constant near 17 us, and the peak comes from the cf left at the return,
* so the hold is 80 us: at tt, 100 ma, 1.9 v and a 5 us return, holds of 20, 50, 80 and 120 us gave 1.771,
* 1.847, 1.858 and 1.859 v
.param iload=0.1
.param dip=1.9
.param hold=80u
.param rise=5u
.param begin=6.5u
.param back={begin + 5u + hold}
.param stop={back + rise + 10u}

* cf and vout start settled as in the steady bench, and the load steps on with run
.param vcf0={vin/2 + 0.77m - iload*(0.05 + 0.053*(3.0 - vin))}
.param vout0={vin - vcf0 - 0.3*iload}

* supplies
vsrc vsrc 0 pwl(0 {vin} {begin} {vin} {begin + 5u} {dip} {begin + 5u + hold} {dip} {begin + 5u + hold + rise} {vin})
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* clock and controls, 1.8 v through 50 ohm
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vctl ctls 0 {vdd}
rctl ctls ctl 50
vrun runs 0 pwl(0 0 0.5u 0 0.502u {vdd})
rrun runs run 50
vdis diss 0 0
rdis diss dis 50

xcore vin vdd18 0 clk run dis charged dis ctl ctl ctl ctl ctl ctl ctl ctl cft cfb vout clkbuf dischh okb arosc_core

* flying and output capacitors with their esr
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
iload vout 0 pwl(0 0 0.5u 0 0.502u {iload})

.csparam back={back} stop={stop}

.option klu
.ic v(vinb)={vin} v(vin)={vin} v(nbyp)=0 v(vdd18b)={vdd} v(vdd18)={vdd}
+ v(cft)={vin} v(cfi)={vin} v(cfb)={vin - vcf0} v(vout)={vout0} v(coi)={vout0}
.tran 2n {stop} 0 5n uic

.control
set num_threads=1
run
set filetype=binary
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out stress_write.cir
source stress_write.cir

let missing = -1e30
let tend = time[length(time)-1]
let vcf = v(cft)-v(cfb)
let vout_peak = missing
let vcf_step = missing
let cfb_low = missing
meas tran vout_peak max v(vout) from=$&back to=$&tend
meas tran vcf_step find vcf at=$&back
meas tran cfb_low min v(cfb) from=1u to=$&tend

if tend lt stop - 1n
  echo "error: the transient stopped at $&tend s"
else
  if vout_peak gt missing
    echo "vout_peak_v = $&vout_peak"
  end
  if vcf_step gt missing
    echo "vcf_step_v = $&vcf_step"
  end
  if cfb_low gt missing
    let cfb_min_mv = cfb_low*1000
    echo "cfb_min_mv = $&cfb_min_mv"
  end
end
.endc
.end

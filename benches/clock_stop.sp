AROSC core at 100 mA with clk held low or high for 20 us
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

* clk holds level 0 (low, phase 1) or level 1 (high, phase 2) from the start, with cf and co at their settled
* voltages, and returns 20 us after run rises. the sequencer drops run and the enables once the watchdog has
* raised okb, which the bench does 10 us after run, and holds them low through its release synchroniser, so the
* run ends 1.5 us after clk returns
.param level=0
.param vcf0={vin/2 - 0.77m - 0.1*(0.05 + 0.053*(3.0 - vin))}
.param vout0={vin - vcf0 - 0.03}
.param run_at=0.5u
.param back={run_at + 20u}
.param drop={run_at + 10u}
.param tstop={back + 1.5u}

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

* clock held, then its return
vclkhold clkholds 0 pwl(0 {level*vdd} {back - 2n} {level*vdd} {back} 0)
vclkback clkbacks 0 pulse(0 {vdd} {back + level*1u} 2n 2n 998n 2u)
bclk clks 0 v=v(clkholds) + v(clkbacks)
rclk clks clk 50

* sequencer outputs
vctl ctls 0 pwl(0 {vdd} {drop} {vdd} {drop + 2n} 0)
rctl ctls ctl 50
vrun runs 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd} {drop} {vdd} {drop + 2n} 0)
rrun runs run 50
vdis diss 0 0
rdis diss dis 50

xcore vin vdd18 0 clk run dis charged dis ctl ctl ctl ctl ctl ctl ctl ctl cft cfb vout clkbuf dischh okb arosc_core

* flying and output capacitors with their esr, 15 ohm for 100 mA
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 15

vpar_level par_level 0 {level}
vpar_run par_run 0 {run_at}
vpar_back par_back 0 {back}
vpar_drop par_drop 0 {drop}
vpar_stop par_stop 0 {tstop}

.option klu
.ic v(vinb)={vin} v(vin)={vin} v(nbyp)=0 v(vdd18b)={vdd} v(vdd18)={vdd}
+ v(cft)={vin} v(cfi)={vin} v(cfb)={vin - vcf0} v(vout)={vout0} v(coi)={vout0}
.param tmax=25n
.tran 2n {tstop} 0 {tmax} uic
.save v(vin) v(cft) v(cfb) v(vout) v(okb) v(par_level) v(par_run) v(par_back) v(par_drop) v(par_stop)

.control
set num_threads=1
run

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let level = v(par_level)[0]
let run_at = v(par_run)[0]
let back = v(par_back)[0]
let drop = v(par_drop)[0]
let stop = v(par_stop)[0]
let tend = time[length(time)-1]
echo "case: clk held at level $&level until $&back s, run from $&run_at s"

let half = 0.5*v(vin)[0]
let vcf = v(cft)-v(cfb)
let trip = missing
let vout_peak = missing
let cfb_low = missing
let vcf_back = missing
* clk has had no edge since the start
meas tran trip when v(okb)=$&half rise=1 from=1u
meas tran vout_peak max v(vout) from=$&run_at to=$&tend
meas tran cfb_low min v(cfb) from=$&run_at to=$&tend
meas tran vcf_back find vcf at=$&back
meas tran vin_back find v(vin) at=$&back

if tend lt 0.999*stop
  echo "error: the transient stopped at $&tend s"
else
  if trip gt missing
    let trip_us = trip*1e6
    echo "trip_us = $&trip_us"
  end
  if vout_peak gt missing
    echo "vout_peak_v = $&vout_peak"
  end
  if cfb_low gt missing
    let cfb_min_mv = cfb_low*1000
    echo "cfb_min_mv = $&cfb_min_mv"
  end
  if vcf_back gt missing
    let vcf_return_ratio = vcf_back/(vin_back/2)
    echo "vcf_return_ratio = $&vcf_return_ratio"
  end
end
.endc
.end

AROSC first phases after a precharge: cf precharged, co and vout empty, segment 1 alone, run after either clk edge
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

* edge 0 starts run 10 ns after a rising clk edge (phase 2 first), edge 1 after a falling one,
* and skip 1 holds it low over the first clk high (phase 1 twice before the first phase 2), as
* the sequencer does; ratio is cf's precharge over vin/2
.param edge=1
.param skip=1
.param ratio=0.95
.param vcf={ratio*vin/2}
.param run_at={1.01u + edge*1u}

* supplies
vsrc vsrc 0 {vin}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n

* clock, run and the enables
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vrun runs 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vdd} {run_at + 0.992u} {vdd} {run_at + 0.994u} {vdd*(1 - skip)}
+ {run_at + 1.992u} {vdd*(1 - skip)} {run_at + 1.994u} {vdd})
rrun runs run 50
ven ens 0 {vdd}
ren ens en0 50
vdis diss 0 0
rdis diss dis 50

xcore vin vdd18b 0 clk run dis charged dis en0 dis dis dis dis dis dis dis cft cfb vout clkbuf dischh okb arosc_core

* flying and output capacitors with their esr, 30 ohm load
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 30

vpar_run par_run 0 {run_at}
vpar_edge par_edge 0 {edge}
vpar_skip par_skip 0 {skip}

.ic v(cft)={vcf} v(cfi)={vcf} v(cfb)=0 v(vout)=0 v(coi)=0
.tran 1n 7u 0 5n
.save v(cft) v(cfb) v(vout) v(par_run) v(par_edge) v(par_skip) i(vmeas_vin) @r.xcore.rw3[i]

.control
set num_threads=1
run

let start = v(par_run)[0]
let edge = v(par_edge)[0]
let skip = v(par_skip)[0]
echo "case: run after the $&edge edge (0 rising, 1 falling) at $&start s"

* bottom plate below ground over the run, and the first phase 2 alone
let first = start - 10n + (edge + 2*skip)*1u
let last = first + 1u
meas tran cfb_low min v(cfb) from=$&start to=7u
meas tran cfb_first min v(cfb) from=$&first to=$&last
meas tran s3_low min @r.xcore.rw3[i] from=$&first to=$&last
meas tran vout_before find v(vout) at=$&first
meas tran iin_peak max i(vmeas_vin) from=$&start to=7u
let cfb_min_mv = cfb_low*1000
let cfb_first_mv = cfb_first*1000
let s3_into_cfb_ma = -s3_low*1000
let iin_peak_ma = iin_peak*1000
echo "cfb_min_mv = $&cfb_min_mv"
echo "cfb_first_mv = $&cfb_first_mv"
echo "s3_into_cfb_ma = $&s3_into_cfb_ma"
echo "vout_before_v = $&vout_before"
echo "iin_peak_ma = $&iin_peak_ma"
.endc
.end

AROSC steady state, all segments on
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

.param iload=0.1
.param duty=0.5
.param cout=100n
.param reference=0
.csparam reference_run={reference}

* cf starts at its settled voltage, because an error in it decays over five periods (co takes a twentieth of
* each phase's charge): the longer phase's share, and the offsets of settled tt runs at no load (0.77 mv)
* and per ampere (-50 mv/a at vin 3.0 v, -77 mv/a at 2.5 v); the load steps on with run
.param period=2u
.param vcf0={vin/2 + iload*(1 - 2*duty)*period/(4*cout) + 0.77m - iload*(0.05 + 0.053*(3.0 - vin))}
.param vout0={vin - vcf0 - 0.3*iload}

* three periods to settle and three measured, each from the middle of phase 1; the tolerance reference runs
* 40 or 80 us, measures the last ten and tightens reltol to 1e-4 (with trtol 1 as well the run stops on a
* timestep too small at the edge of run)
.param cycles={reference ? 10 : 3}
.param tstop={reference ? (iload < 0.05 ? 80.5u : 40.5u) : 12.5u}
.param tmeasure={tstop - cycles*period}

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

* clock and controls, 1.8 v through 50 ohm
vclk clks 0 pulse(0 {vdd} 1u 2n 2n {duty*2u-2n} 2u)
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
co coi 0 {cout}
iload vout 0 pwl(0 0 0.5u 0 0.502u {iload})

* parameters as vectors for the control block
vpar_iload par_iload 0 {iload}
vpar_vin par_vin 0 {vin}
.csparam tmeasure={tmeasure} tstop={tstop} period={period} cycles={cycles}

.option klu
.ic v(vinb)={vin} v(vin)={vin} v(nbyp)=0 v(vdd18b)={vdd} v(vdd18)={vdd}
+ v(cft)={vin} v(cfi)={vin} v(cfb)={vin - vcf0} v(vout)={vout0} v(coi)={vout0}
.tran 2n {tstop} 0 {reference ? 2.5n : 5n} uic

.control
set num_threads=1
if reference_run
  option reltol=1e-4
end
run
set filetype=binary
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out stress_write.cir
source stress_write.cir
let il = v(par_iload)[0]
let tend = time[length(time)-1]
let tbegin = tmeasure
meas tran vin_avg avg v(vin) from=$&tbegin to=$&tend
meas tran vout_avg avg v(vout) from=$&tbegin to=$&tend
meas tran cfb_low min v(cfb) from=1u to=$&tend
let pin_t = v(vin)*i(vmeas_vin)
let p18_t = v(vdd18)*i(vmeas_vdd18)
meas tran pin avg pin_t from=$&tbegin to=$&tend
meas tran p18 avg p18_t from=$&tbegin to=$&tend
meas tran iin avg i(vmeas_vin) from=$&tbegin to=$&tend
meas tran i18 avg i(vmeas_vdd18) from=$&tbegin to=$&tend

* ripple of each measured cycle, the worst kept
let cycle_ripple = vector(cycles)
let k = 0
while k < cycles
  let from = tbegin + k*period
  let to = from + period
  meas tran cycle_max max v(vout) from=$&from to=$&to
  meas tran cycle_min min v(vout) from=$&from to=$&to
  let cycle_ripple[k] = (cycle_max - cycle_min)*1000
  let k = k + 1
end
echo "ripple of each measured cycle in mV: $&cycle_ripple"

if tend lt tstop - 1n
  echo "error: the transient stopped at $&tend s"
else
  let ripple = vecmax(cycle_ripple)
  let iin_ma = (iin + i18)*1000
  let iin_vdd18_ma = i18*1000
  let cfb_min_mv = cfb_low*1000
  echo "ripple_mv = $&ripple"
  echo "iin_ma = $&iin_ma"
  echo "iin_vdd18_ma = $&iin_vdd18_ma"
  echo "cfb_min_mv = $&cfb_min_mv"
  if il > 0
    let rout = (vin_avg/2 - vout_avg)/il
    let eff = 100*vout_avg*il/(pin + p18)
    echo "rout_ohm = $&rout"
    echo "eff_pct = $&eff"
  end
  print vin_avg vout_avg
end
.endc
.end

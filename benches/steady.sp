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
.include ../spice/arosc_slice.spice
.include ../spice/arosc_slice_first.spice
.include ../spice/arosc_core.spice

.param iload=0.1
.param duty=0.5
.param cout=100n

* CF settles over about five periods, because CO takes twenty times CF's share of each phase's charge.
* Light loads run twice as long so that their input current is read settled.
.param tstop={iload < 0.05 ? 80u : 40u}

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
iload vout 0 {iload}

* parameters as vectors for the control block
vpar_iload par_iload 0 {iload}
vpar_vin par_vin 0 {vin}

.option klu
.ic v(vinb)={vin} v(vin)={vin} v(nbyp)={vin} v(vdd18b)={vdd} v(vdd18)={vdd}
+ v(cft)={vin-0.2*iload} v(cfi)={vin-0.2*iload} v(cfb)={vin/2-0.3*iload} v(vout)={vin/2-0.3*iload} v(coi)={vin/2-0.3*iload}
.tran 2n {tstop} 0 5n uic

.control
set num_threads=1
run
set filetype=binary
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out stress_write.cir
source stress_write.cir
let il = v(par_iload)[0]
let tend = time[length(time)-1]
let tbegin = tend - 20u
meas tran vin_avg avg v(vin) from=$&tbegin to=$&tend
meas tran vout_avg avg v(vout) from=$&tbegin to=$&tend
meas tran vout_max max v(vout) from=$&tbegin to=$&tend
meas tran vout_min min v(vout) from=$&tbegin to=$&tend
meas tran cfb_low min v(cfb) from=10u to=$&tend
let pin_t = v(vin)*i(vmeas_vin)
let p18_t = v(vdd18)*i(vmeas_vdd18)
meas tran pin avg pin_t from=$&tbegin to=$&tend
meas tran p18 avg p18_t from=$&tbegin to=$&tend
meas tran iin avg i(vmeas_vin) from=$&tbegin to=$&tend
meas tran i18 avg i(vmeas_vdd18) from=$&tbegin to=$&tend
let ripple = (vout_max - vout_min)*1000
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
.endc
.end

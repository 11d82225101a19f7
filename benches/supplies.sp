AROSC supply sequencing, PD low, both capacitors empty, 30 ohm load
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

* order 0 ramps vin first, order 1 vdd18 first, the other supply 1 us later
.param order=0
.param ramp=10u
.param vin_at={1u + order*(ramp + 1u)}
.param vdd_at={1u + (1 - order)*(ramp + 1u)}
.param stop={2u + 2*ramp + 100u}

* supplies
vsrc vsrc 0 pwl(0 0 {vin_at} 0 {vin_at + ramp} {vin})
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 pwl(0 0 {vdd_at} 0 {vdd_at + ramp} {vdd})
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* clock, power-down and reference
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vpd pds 0 0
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

* parameters as vectors for the control block
vpar_order par_order 0 {order}
vpar_ramp par_ramp 0 {ramp}
vpar_stop par_stop 0 {stop}

.param reference=0
.csparam reference_run={reference}
.option klu
* a 2 ms ramp gets 100 ns steps between clock edges
.tran 2n {stop} 0 {max(20n, ramp/20000)/(1 + reference)}

.control
set num_threads=1
* the sequencer's d_cosim makes ngspice force trtol to 1 for the whole circuit, so xtrtol restores 7
* reference=1 is the tolerance study's run, with trtol 1 and half the step; reltol 1e-4 as well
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

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let stop = v(par_stop)[0]
let tend = time[length(time)-1]
let complete = tend gt 0.999*stop
let settled_at = tend - 10u

let case_order = v(par_order)[0]
let case_ramp_us = v(par_ramp)[0]*1e6
echo "case: order $&case_order, ramp $&case_ramp_us us, stop $&stop s"

let iin_peak = missing
let vout_peak = missing
let vout_end = missing
meas tran iin_peak max i(vmeas_vin) from=0 to=$&tend
meas tran vout_peak max v(vout) from=0 to=$&tend
meas tran vout_end avg v(vout) from=$&settled_at to=$&tend

* reset release and vin at that time
let half = 0.5*v(vdd18)[length(time)-1]
let release = missing
let vin_release = missing
meas tran release when v(xdut.por)=$&half fall=1
if release gt missing
  meas tran vin_release find v(vin) at=$&release
end

if complete
  if iin_peak gt missing
    let iin_peak_ma = iin_peak*1000
    echo "iin_peak_ma = $&iin_peak_ma"
  end
  if vout_peak gt missing
    echo "vout_peak_v = $&vout_peak"
  end
  if vout_end gt missing
    echo "vout_end_v = $&vout_end"
  end
  if vin_release gt missing
    let por_release_us = release*1e6
    echo "por_release_us = $&por_release_us"
    echo "vin_at_release_v = $&vin_release"
  end
else
  echo "error: the transient stopped at $&tend s"
end
.endc
.end

AROSC phase generation and dead time at the switch gates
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
.param reference=0
.csparam reference_run={reference}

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
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vctl ctls 0 {vdd}
rctl ctls ctl 50
* run drops for 3.5 us after two clock cycles, as in a power-down, and comes back after a falling clk edge
* as the sequencer brings it, so phase 1 leads
vrun runs 0 pwl(0 0 0.5u 0 0.502u {vdd} 4.5u {vdd} 4.502u 0 8.01u 0 8.012u {vdd})
rrun runs run 50
vdis diss 0 0
rdis diss dis 50

xcore vin vdd18 0 clk run dis charged dis ctl ctl ctl ctl ctl ctl ctl ctl cft cfb vout clkbuf dischh okb arosc_core

* flying and output capacitors with their esr
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
* a resistive load, so vout decays toward ground and not below it while the phases stop
rload vout 0 {vin/(2*iload)}

* parameters as vectors for the control block
vpar_iload par_iload 0 {iload}
vpar_vin par_vin 0 {vin}

.option klu
.ic v(vinb)={vin} v(vin)={vin} v(nbyp)=0 v(vdd18b)={vdd} v(vdd18)={vdd}
+ v(cft)={vin-0.2*iload} v(cfi)={vin-0.2*iload} v(cfb)={vin/2-0.3*iload} v(vout)={vin/2-0.3*iload} v(coi)={vin/2-0.3*iload}
* two edges of each direction before run drops and after it returns
* reference=1 is the tolerance study's run: 16 us, a 1 ns step, reltol 1e-4 and trtol 1
.tran 1n {reference ? 16u : 12.5u} 0 {reference ? 1n : 20n} uic

.control
set num_threads=1
* supplies, plates and every segment's four gates
save v(vin) v(cft) v(cfb) v(vout)
foreach seg 1 2 3 4 5 6 7 8
  foreach gate 1 2 3 4
    save v(xcore.xseg{$seg}.g{$gate})
  end
end
* from the uic state, reltol 1e-4 or trtol 1 collapsed the first step (timestep too small at 10 ps), so the
* reference run takes its first 20 ns at the default tolerances
if reference_run
  stop when time > 20n
end
run
if reference_run
  option reltol=1e-4 trtol=1
  delete all
  resume
end
set filetype=binary
write phases.raw
.endc
.end

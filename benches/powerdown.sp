AROSC power-down entry and warm wake-up, capacitors precharged, no load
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
* The operating point leaves the power-on reset released, so a short pd pulse
* at the start resets the sequencer before its first run.
vpd pds 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 10u 0 10.002u {vdd} 60u {vdd} 60.002u 0)
rpd pds pd 50
vvref vrefs 0 0.75
rvref vrefs vref 1k

xdut vin vdd18 0 clk pd vref vout cft cfb pgood arosc

* flying and output capacitors with their esr, no load
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
cpgood pgood 0 20f

* cf and co at vin/2 as after phase 2
* The operating point holds these nodes and settles the rest. With uic every
* switch gate starts at 0, so s1 conducts at the first step and the step collapses.
.ic v(cft)={vin/2} v(cfi)={vin/2} v(cfb)=0 v(vout)={vin/2} v(coi)={vin/2}
* every switch is off in power-down and many nodes float on leakage alone, which stopped the ss, -20 c run on
* a timestep too small at a clk edge, so each node carries 1e12 ohm to ground and currents converge to 0.1 na
.option klu rshunt=1e12 abstol=1e-10
.param reference=0
.csparam reference_run={reference}
.tran 2n 100u 0 {reference ? 10n : 20n}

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
write curves.raw v(vout) i(vmeas_vin) v(pd) v(pgood)

* A failed meas keeps the value that its vector already holds, so every
* result is preset to a sentinel and printed only if it was overwritten.
let missing = -1e30
let tend = time[length(time)-1]
let complete = tend gt 99.9u

* discharge and supply current in power-down
let vout_at = missing
let iin_pd = missing
let i18_pd = missing
meas tran vout_at find v(vout) at=60u
meas tran iin_pd avg i(vmeas_vin) from=40u to=60u
meas tran i18_pd avg i(vmeas_vdd18) from=40u to=60u

* switch gates in power-down, turn-on sense of each device
let gate_peak = missing
let gate_valid = 1
foreach k 1 2 3 4 5 6 7 8
  let drive1 = v(vin)-v(xdut.xcore.xseg{$k}.g1)
  let peak1 = missing
  let peak2 = missing
  let peak3 = missing
  let peak4 = missing
  meas tran peak1 max drive1 from=11u to=60u
  meas tran peak2 max v(xdut.xcore.xseg{$k}.g2) from=11u to=60u
  meas tran peak3 max v(xdut.xcore.xseg{$k}.g3) from=11u to=60u
  meas tran peak4 max v(xdut.xcore.xseg{$k}.g4) from=11u to=60u
  foreach peak peak1 peak2 peak3 peak4
    if $peak eq missing
      let gate_valid = 0
    end
    if $peak gt gate_peak
      let gate_peak = $peak
    end
  end
end

* warm wake-up
let vcf = v(cft)-v(cfb)
let vcf_at = missing
let vout_low = missing
meas tran vcf_at find vcf at=60u
meas tran vout_low min v(vout) from=60u to=100u

* bottom plate below ground
let cfb_low = missing
meas tran cfb_low min v(cfb) from=2u to=100u

if complete
  if vout_at gt missing
    let vout_mv = vout_at*1000
    echo "vout_mv = $&vout_mv"
  end
  if gate_valid
    let gate_on_mv = gate_peak*1000
    echo "gate_on_mv = $&gate_on_mv"
  end
  if iin_pd gt missing
    if i18_pd gt missing
      let iin_ua = (iin_pd + i18_pd)*1e6
      echo "iin_ua = $&iin_ua"
    end
  end
  if vcf_at gt missing
    echo "vcf_wake_v = $&vcf_at"
  end
  if vout_low gt missing
    echo "vout_wake_min_v = $&vout_low"
  end
  if cfb_low gt missing
    let cfb_min_mv = cfb_low*1000
    echo "cfb_min_mv = $&cfb_min_mv"
  end
else
  echo "error: the transient stopped at $&tend s"
end
.endc
.end

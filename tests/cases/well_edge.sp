AROSC core at ss, -20 C from the end of the precharge to the first phase 2, forward bias of the middle-switch p-wells
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.include $ROOT/build/layout/arosc_seg_mid.spice
.include $ROOT/spice/arosc_sw_high.spice
.include $ROOT/spice/arosc_sw_mid_first.spice
.include $ROOT/spice/arosc_mid_junctions.spice
.include $ROOT/spice/arosc_sw_low.spice
.include $ROOT/spice/arosc_drv_high.spice
.include $ROOT/spice/arosc_drv_low_front.spice
.include $ROOT/spice/arosc_drv_low.spice
.include $ROOT/spice/arosc_drv_high_pre.spice
.include $ROOT/spice/arosc_drv_low_pre.spice
.include $ROOT/spice/arosc_precharge_comp.spice
.include $ROOT/spice/arosc_level_shifter.spice
.include $ROOT/spice/arosc_phase_gate.spice
.include $ROOT/spice/arosc_vdd18_detect.spice
.include $ROOT/spice/arosc_inv18.spice
.include $ROOT/spice/arosc_nor3.spice
.include $ROOT/spice/arosc_discharge.spice
.include $ROOT/spice/arosc_clock_watchdog.spice
.include $ROOT/spice/arosc_cf_discharge.spice
.include $ROOT/spice/arosc_nonoverlap.spice
.include $ROOT/spice/arosc_slice.spice
.include $ROOT/spice/arosc_slice_first.spice
.include $ROOT/spice/arosc_core.spice
.option seed=1 method=gear klu
.temp -20
.param vdd=1.71
.param vin=2.5

* supplies as in the whole-macro benches
vsrc vsrc 0 {vin}
rsrc vsrc vinb 20m
cbyp vinb nbyp 10u
rbyp nbyp 0 5m
vmeas_vin vinb vin 0
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* sequencer outputs as the cold start leaves them when the precharge ends
* run rises after a falling clk edge, skips the next clk high and comes back, so phase 2 first starts at 4 us
vclk clks 0 pulse({vdd} 0 1u 2n 2n 998n 2u)
rclk clks clk 50
vrun runs 0 pwl(0 0 1.002u 0 1.004u {vdd} 2.002u {vdd} 2.004u 0 3.002u 0 3.004u {vdd})
rrun runs run 50
ven0 en0s 0 {vdd}
ren0 en0s en0 50
vpre pre 0 0
vdisch disch 0 0

xcore vin vdd18 0 clk run pre charged disch en0 0 0 0 0 0 0 0 cft cfb vout clkbuf dischh okb arosc_core
cload charged 0 5f

* flying and output capacitors with their esr, 30 ohm load
* cf starts at the charge that the precharge leaves in it, vout empty
rcf cft cfi 50m
cf cfi cfb 2u
rco vout coi 50m
co coi 0 100n
rload vout 0 30
.ic v(cfi)=1.353 v(cfb)=0.177 v(coi)=0

.tran 2n 4.2u 0 20n

.control
set num_threads=1
run

* largest forward voltage of a p-well over either n+ terminal, at rest and from the phases' start
let rest = -1
let edge = -1
foreach segment 1 2 3 4 5 6 7 8
  foreach switch 2 3
    let well = v(xcore.xseg{$segment}.pw{$switch})
    foreach side a b
      let forward = well - v(xcore.xseg{$segment}.{$side}{$switch})
      meas tran early max forward from=0 to=1u
      meas tran late max forward from=1u to=4.2u
      if early gt rest
        let rest = early
      end
      if late gt edge
        let edge = late
      end
    end
  end
end
let rest_forward_mv = rest*1000
let edge_forward_mv = edge*1000
let worst = rest
if edge gt rest
  let worst = edge
end
let well_forward_mv = worst*1000
echo "rest_forward_mv = $&rest_forward_mv"
echo "edge_forward_mv = $&edge_forward_mv"
echo "well_forward_mv = $&well_forward_mv"
.endc
.end

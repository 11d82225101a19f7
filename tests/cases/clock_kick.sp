AROSC non-overlap clock with its level shifters, phase gates and phase lines, peaks of the 1.8 V nodes at ff, -20 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include $ROOT/spice/arosc_inv18.spice
.include $ROOT/spice/arosc_nor3.spice
.include $ROOT/spice/arosc_nonoverlap.spice
.include $ROOT/spice/arosc_level_shifter.spice
.include $ROOT/spice/arosc_phase_gate.spice
.include $ROOT/spice/arosc_drv_high.spice
.include $ROOT/spice/arosc_drv_low_front.spice
.include $ROOT/spice/arosc_drv_low.spice
.option seed=1 method=gear
.temp -20
.param vdd=1.89
.param vin=3.0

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

* clock and run through 50 ohm, vdd18 detector released
* run falls twice right after a clock edge, as the sequencer drives it, once after each edge direction
vclk clks 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
rclk clks clk 50
vrun runs 0 pwl(0 0 0.5u 0 0.502u {vdd} 9.0017u {vdd} 9.0019u 0 10.5u 0 10.502u {vdd}
+ 12.0017u {vdd} 12.0019u 0 13.5u 0 13.502u {vdd})
rrun runs run 50
xcrun run 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vokb okb 0 0
venable enable 0 {vin}

* clock group of the core
xclock vdd18 0 clk run ck1 ck2 clkbuf arosc_nonoverlap
xls_p1 vin vdd18 0 ck1 p1h p1hb arosc_level_shifter
xls_p2 vin vdd18 0 ck2 p2h p2hb arosc_level_shifter
xgate1 vin 0 p1hb okb p1l p1bl arosc_phase_gate
xgate2 vin 0 p2hb okb p2l p2bl arosc_phase_gate
rp1 p1l p1 sky130_fd_pr__res_generic_m2 w=1 l=400
rp1b p1bl p1b sky130_fd_pr__res_generic_m2 w=1 l=400
rp2b p2bl p2b sky130_fd_pr__res_generic_m2 w=1 l=400
cp1 p1 0 0.2p
cp1b p1b 0 0.2p
cp2b p2b 0 0.2p

* the drivers of the eight segments, each lumped into one of eight times the width
xd1 vin 0 p1 enable g1 arosc_drv_high wn=256 wp=640
xd3 vin 0 p1b 0 y3 arosc_drv_low_front wn=224 wp=560
xd2 vin 0 p2b 0 y2 arosc_drv_low_front wn=224 wp=560
xd4 vin 0 p2b 0 g4 arosc_drv_low wn=112 wp=280

.tran 2n 16u 0 5n uic

.control
set num_threads=1
run
set filetype=binary
write clock_kick.raw
let peak_v = 0
let low_v = 0
foreach node xclock.q1 xclock.q2 xclock.xnor1.n1 xclock.xnor1.n2 xclock.xnor2.n1 xclock.xnor2.n2 xclock.clkb clkbuf xclock.runb xclock.d1 xclock.d2 xclock.s1 xclock.s2 xclock.t1 xclock.t2 ck1 ck2 xls_p1.inb xls_p2.inb vdd18
  meas tran high max v($node) from=0.5u
  meas tran low min v($node) from=0.5u
  echo "$node from $&low to $&high V"
  if high > peak_v
    let peak_v = high
  end
  if low < low_v
    let low_v = low
  end
end

* largest excursion outside the rails, which the 1.95 v rating sees against the other rail
let above = peak_v - v(vsrc18)[0]
let kick_mv = 1000*max(above, -low_v)
echo "peak_v = $&peak_v"
echo "low_v = $&low_v"
echo "kick_mv = $&kick_mv"
.endc
.end

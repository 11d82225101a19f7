AROSC sequencer output buffers into the enable and run loads, buffer node peaks at ff, -20 C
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
.include $ROOT/spice/arosc_seq_buf.spice
.include $ROOT/spice/arosc_inv18.spice
.include $ROOT/spice/arosc_nor3.spice
.include $ROOT/spice/arosc_nonoverlap.spice
.include $ROOT/spice/arosc_level_shifter.spice
.option seed=1 method=gear
.temp -20
.param vdd=1.89
.param vin=3.0

* supplies as in the whole-macro benches
vsrc vin 0 {vin}
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18b 0.5
cbyp18 vdd18b 0 100n
vmeas_vdd18 vdd18b vdd18 0

* outputs of the d_cosim bridge, 100 ps edges to the rail
ven_a en_a 0 pulse(0 {vdd} 100n 100p 100p 400n 1u)
vrun_a run_a 0 pulse(0 {vdd} 150n 100p 100p 400n 1u)
vclk clks 0 pulse(0 {vdd} 300n 2n 2n 998n 2u)
rclk clks clk 50

* enable path, one level shifter
xbuf_en en_a 0 vdd18 en arosc_seq_buf
xls_en vin vdd18 0 en e0 e0b arosc_level_shifter

* run path, its route and the non-overlap clock with both phase shifters
xbuf_run run_a 0 vdd18 run arosc_seq_buf
xcrun run 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclock vdd18 0 clk run ck1 ck2 clkbuf arosc_nonoverlap
xls_p1 vin vdd18 0 ck1 p1h p1hb arosc_level_shifter
xls_p2 vin vdd18 0 ck2 p2h p2hb arosc_level_shifter

.tran 10p 1.2u 0 10p

.control
set num_threads=1
run

* a run cut short by a time-step failure still reaches this block, so it prints no figure
let stop = time[length(time)-1]
if stop < 1.19e-6
  echo "rating_buffer: the run stopped at $&stop s"
  quit 1
end

let margin_pct = 0
foreach path en run
  meas tran peak_v max v(xbuf_{$path}.mid) from=50n
  meas tran low_v min v(xbuf_{$path}.mid) from=50n
  meas tran out_peak_v max v($path) from=50n
  meas tran out_low_v min v($path) from=50n
  meas tran rail_v max v(vdd18) from=50n
  let pct = 100*peak_v/1.95
  foreach swing rail_v-low_v out_peak_v rail_v-out_low_v
    if 100*($swing)/1.95 > pct
      let pct = 100*($swing)/1.95
    end
  end
  echo "$path inner from $&low_v to $&peak_v V, output from $&out_low_v to $&out_peak_v V, $&pct %"
  if pct > margin_pct
    let margin_pct = pct
  end
end
echo "margin_pct = $&margin_pct"
.endc
.end

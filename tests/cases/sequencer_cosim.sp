AROSC sequencer RTL in d_cosim with the power-on reset, release by PD, a VDD18 detector stop and restart
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/arosc_por_schmitt.spice
.include $ROOT/spice/arosc_vin_detect.spice
.include $ROOT/spice/arosc_por.spice
.include $ROOT/spice/arosc_seq_buf.spice
.include $ROOT/spice/arosc_sequencer.spice
.param vdd=1.8

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd18 0.5
cbypass vdd18 0 100n
vinput vin 0 3.0

* clock and power-down
* The clock starts at 0.5 us so that no sequencer edge meets the PD edge at 2 us.
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 998n 2u)
rclock clock_source clock_pin 50
xclock clock_pin 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__inv_2
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_source pd 50

* okb from the vin-domain detector, asserted from 80.5 to 84.5 us
vokb okb_source 0 pwl(0 0 80.5u 0 80.51u 3.0 84.5u 3.0 84.51u 0)
rokb okb_source okb 1k

* device under test
xpor vin vdd18 0 por arosc_por
* cf counts as charged at once, so the precharge lasts the comparator synchroniser alone
xsequencer vdd18 0 clk pd por vdd18 okb pre run disch done en0 en1 en2 en3 en4 en5 en6 en7 arosc_sequencer
xload_pre pre 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* loads
xreset_load por 0 0 vdd18 vdd18 por_load sky130_fd_sc_hd__inv_2
xload_run run 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_disch disch 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_done done 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en0 en0 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en1 en1 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en2 en2 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en3 en3 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en4 en4 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en5 en5 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en6 en6 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xload_en7 en7 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

.control
set num_threads=1
save clk pd por okb pre run disch done en0 en1 en2 en3 en4 en5 en6 en7 vdd18
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
tran 10n 100u

let threshold = 0.5*v(vdd18)
meas tran pd_fall when v(pd)=threshold fall=1
meas tran run_rise when v(run)=threshold rise=1
meas tran en0_rise when v(en0)=threshold rise=1
meas tran en1_rise when v(en1)=threshold rise=1
meas tran en2_rise when v(en2)=threshold rise=1
meas tran en3_rise when v(en3)=threshold rise=1
meas tran en4_rise when v(en4)=threshold rise=1
meas tran en5_rise when v(en5)=threshold rise=1
meas tran en6_rise when v(en6)=threshold rise=1
meas tran en7_rise when v(en7)=threshold rise=1
meas tran done_rise when v(done)=threshold rise=1
meas tran disch_fall when v(disch)=threshold fall=1
meas tran disch_reset find v(disch) at=1.9u
meas tran disch_released min v(disch) from=10u to=100u
meas tran en_reset max v(en0) from=0.1u to=1.9u
meas tran por_reset max v(por) from=0.1u to=100u

* stop by okb and restart
meas tran okb_rise when v(okb)=0.3 rise=1
meas tran okb_fall when v(okb)=1.5 fall=1
meas tran run_stop when v(run)=threshold fall=1 from=80u
meas tran done_stop when v(done)=threshold fall=1
meas tran run_skip when v(run)=threshold fall=1
meas tran run_again when v(run)=threshold rise=2
meas tran pre_restart when v(pre)=threshold rise=1 from=84u
meas tran run_restart when v(run)=threshold rise=1 from=84.6u
meas tran disch_stop max v(disch) from=80u to=100u

let pd_us = pd_fall*1e6
let run_us = run_rise*1e6
let en0_us = en0_rise*1e6
let en1_us = en1_rise*1e6
let en2_us = en2_rise*1e6
let en3_us = en3_rise*1e6
let en4_us = en4_rise*1e6
let en5_us = en5_rise*1e6
let en6_us = en6_rise*1e6
let en7_us = en7_rise*1e6
let done_us = done_rise*1e6
let disch_fall_us = disch_fall*1e6
let disch_reset_v = disch_reset
let disch_released_v = disch_released
let en_reset_v = en_reset
let por_max_v = por_reset
let okb_us = okb_rise*1e6
let okb_fall_us = okb_fall*1e6
let run_stop_us = run_stop*1e6
let done_stop_us = done_stop*1e6
let run_skip_us = run_skip*1e6
let run_again_us = run_again*1e6
let pre_restart_us = pre_restart*1e6
let run_restart_us = run_restart*1e6
let disch_stop_v = disch_stop
echo "pd_us = $&pd_us"
echo "run_us = $&run_us"
echo "en0_us = $&en0_us"
echo "en1_us = $&en1_us"
echo "en2_us = $&en2_us"
echo "en3_us = $&en3_us"
echo "en4_us = $&en4_us"
echo "en5_us = $&en5_us"
echo "en6_us = $&en6_us"
echo "en7_us = $&en7_us"
echo "done_us = $&done_us"
echo "disch_fall_us = $&disch_fall_us"
echo "disch_reset_v = $&disch_reset_v"
echo "disch_released_v = $&disch_released_v"
echo "en_reset_v = $&en_reset_v"
echo "por_max_v = $&por_max_v"
echo "okb_us = $&okb_us"
echo "okb_fall_us = $&okb_fall_us"
echo "run_stop_us = $&run_stop_us"
echo "done_stop_us = $&done_stop_us"
echo "run_skip_us = $&run_skip_us"
echo "run_again_us = $&run_again_us"
echo "pre_restart_us = $&pre_restart_us"
echo "run_restart_us = $&run_restart_us"
echo "disch_stop_v = $&disch_stop_v"
.endc
.end

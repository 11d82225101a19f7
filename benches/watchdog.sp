AROSC clock watchdog: clk runs, then holds one level, then runs again
.include ../spice/arosc_clock_watchdog.spice

* four periods at the 3:1 duty end with a falling edge at 9 us. level 0 then holds clk low, level 1 raises it
* at its next rising edge and holds it high; either way the hold lasts 20 us
.param level=0
.param duty=0.677
.param high={duty*2u}
.param stop_edge={9u + level*(2u - high)}
.param back={stop_edge + 20u}

* supplies
vsrc18 vsrc18 0 {vdd}
rsrc18 vsrc18 vdd18 0.5
cbyp18 vdd18 0 100n

* clock: 2 us period at the 3:1 duty, stopped for 20 us
vrun runs 0 pulse(0 {vdd} {9u - high - 6u} 2n 2n {high - 2n} 2u 4)
vhold holds 0 pwl(0 0 {stop_edge - 2n} 0 {stop_edge} {level*vdd} {back - 2n} {level*vdd} {back} 0)
vback backs 0 pulse(0 {vdd} {back + (1 - level)*(2u - high)} 2n 2n {high - 2n} 2u 3)
bclk clks 0 v=v(runs) + v(holds) + v(backs)
rclk clks clk 50
vdisch dischs 0 0
rdisch dischs disch 50

* watchdog, loaded by the detector's series gate
xdog vdd18 0 clk disch clkok arosc_clock_watchdog
xload vin clkok 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
vvin vin 0 3.0

vpar_level par_level 0 {level}
vpar_edge par_edge 0 {stop_edge}
vpar_back par_back 0 {back}
.tran 5n 36u
.save v(clk) v(clkok) v(vdd18) v(xdog.timera) v(xdog.timerb) i(vsrc18) v(par_level) v(par_edge) v(par_back)

.control
set num_threads=1
run
let half = 0.5*v(vdd18)[0]
let level = v(par_level)[0]
let stop_edge = v(par_edge)[0]
let back = v(par_back)[0]

* trip from the last edge
meas tran trip when v(clkok)=half fall=1
let trip_us = (trip - stop_edge)*1e6

* lowest clkok while the clock runs at its longest phase
meas tran running_min min v(clkok) from=3u to=$&stop_edge
meas tran recover when v(clkok)=half rise=1 from=$&trip
let recover_us = (recover - back)*1e6

* current while running
meas tran irun avg i(vsrc18) from=3u to=7u
let run_ua = -irun*1e6

echo "case: level $&level"
echo "trip_us = $&trip_us"
echo "running_min_v = $&running_min"
echo "recover_us = $&recover_us"
echo "run_ua = $&run_ua"
.endc
.end

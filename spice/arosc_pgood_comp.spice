.subckt arosc_pgood_comp vin vdd18 gnd tap vref dischh done pgood

* bias reference, cut by dischh
xbiasswitch biastop dischh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5  $ series switch, a few mv at 2 ua
xbiasres biastop nbias gnd sky130_fd_pr__res_high_po w=0.35 l=1000  $ about 1 mohm, 2 ua at vin 3.0 v
xnref nbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9  $ long, so the mirror tracks
xnmirror pbias nbias gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9  $ 1:1
xnbiasoff nbias dischh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ holds the mirror off in reset
xpref pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 ad=1 as=1 pd=5 ps=5  $ 1 ua per unit
xtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=5 ad=1 as=1 pd=5 ps=5  $ 5 ua tail

* input pair, weak inversion, wells on the tail
xinref left vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161  $ 80 um2 against mismatch
xintap right tap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=40 as=40 pd=161 ps=161  $ 80 um2 against mismatch

* cross-coupled load
* the cross devices are 1.24 times the diodes, so each trip is at a current ratio of 1.24, about 10 mv at the tap
xdiodeleft left left gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=7.5 ad=1.5 as=1.5 pd=7 ps=7  $ long, so its offset counts a quarter at the input
xdioderight right right gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3 l=7.5 ad=1.5 as=1.5 pd=7 ps=7  $ long, so its offset counts a quarter at the input
xcrossleft left right gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3.72 l=7.5 ad=1.86 as=1.86 pd=8.5 ps=8.5  $ sets the hysteresis
xcrossright right left gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=3.72 l=7.5 ad=1.86 as=1.86 pd=8.5 ps=8.5  $ sets the hysteresis

* vin-domain output, high when good
xoutsource good pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3  $ about 0.5 ua
xoutsink good right gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=5 ad=1 as=1 pd=5 ps=5  $ carries at least 2 ua against 0.5 ua in the low state
xgoodoff good dischh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3  $ not good in reset

* 1.8 v level, thick oxide because its gate sees vin
xlevelp fail good vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
xleveln fail good gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* 128 ff keeps the miller kick of the 3 v swing at good off the 1.8 v gates that fail drives
xcfail fail gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* pgood = done and not fail
xdoneinvp donen done vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdoneinvn donen done gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcdonen donen gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ holds donen inside the rating against the sharp done edge
xcdone done gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ route load on done, for the same reason
* donen on top: with done low the stack node then sits at pgood, and the fast fail edge cannot kick it above vdd18
xnorp1 norstack donen vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ series pair, twice the inverter
xnorp2 pgood fail norstack vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnorn1 pgood fail gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 pgood donen gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends arosc_pgood_comp

* clock watchdog on vdd18: clkok falls once clk has held either level for about 3 us
.subckt arosc_clock_watchdog vdd18 gnd clk disch clkok

* inverted clock
* 50 ff on clkn holds the miller kick of the sharp buffered clock edge inside the 1.8 v rating
xni clkn clk gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi clkn clk vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn clkn gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* timers
* timer a charges while clk is low and timer b while it is high, each emptied by the other level, so either
* one crosses the nor's threshold only when clk holds a level past the longest 3:1 phase of 1.35 us.
* disch cuts the charging current and holds both empty, so power-down draws nothing here.
xgate supply disch vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa feeda clk supply vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xra feeda timera gnd sky130_fd_pr__res_high_po w=0.35 l=2400 $ about 2.4 mohm
xca timera gnd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pf, 3 us to the nor threshold
xna timera clk gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xda timera disch gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb feedb clkn supply vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrb feedb timerb gnd sky130_fd_pr__res_high_po w=0.35 l=2400
xcb timerb gnd sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xnb timerb clkn gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb timerb disch gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clkok, nor of the timers
* 100 ff on clkok holds the kick from the detector's enable edge, which reaches it through the series gate
xno1 clkok timera gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xno2 clkok timerb gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpo1 stack timera vdd18 vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpo2 clkok timerb stack vdd18 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcok clkok gnd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends

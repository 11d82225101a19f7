* arosc_por: power-on reset on vdd18, held while vin is below its valid level

.subckt arosc_por vin vdd18 gnd por

* level detector
* The sense stack conducts above one pfet and one nfet threshold, and xmnd
* copies its current into det against a long lvt pull-up that conducts a
* threshold earlier, so det falls once vdd18 passes the release level.
* Long devices are pairs of l=10 because the ss models reject the narrow
* l=20 bins.
xmps1 sense_p sense vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack near 0.1 ua at 1.8 v
xmps2 sense sense sense_p vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair of xmps1
xmns1 sense sense sense_n gnd sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stack near 0.1 ua at 1.8 v
xmns2 sense_n sense gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pair of xmns1
xmnd det sense gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sets 1.43 v at tt, short to keep sense fast
xmpu1 det gnd pull1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt holds det high below 0.5 v
xmpu2 pull1 gnd pull2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ six in series for 0.3 ua
xmpu3 pull2 gnd pull3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu4 pull3 gnd pull4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu5 pull4 gnd pull5 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpu6 pull5 gnd vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis
xmnh det sense hyst gnd sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 75 mv at tt
xmnhs hyst ready gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch, minimum

* schmitt trigger, det to ready
xst1 det ready vdd18 gnd arosc_por_schmitt

* vin valid
xvin vin vdd18 gnd vinlow arosc_vin_detect

* release delay
xmpi notready ready vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xmni notready ready gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrd ready delay gnd sky130_fd_pr__res_high_po w=0.35 l=300 $ about 280 kohm
xcd delay gnd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ about 10 pf, 3 us with xrd
xmnc delay notready gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ empties xcd in about 10 ns
xmnv delay vinlow gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds delay near 15 mv against xrd

* schmitt trigger, delay to por
xst2 delay por vdd18 gnd arosc_por_schmitt

.ends

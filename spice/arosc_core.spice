* power stage with its clock, level shifters and drivers
.subckt arosc_core vin vdd18 gnd clk run pre charged disch en0 en1 en2 en3 en4 en5 en6 en7 cft cfb vout clkbuf dischh okb

* clock and phases
* 50 ff of route on run keeps the sequencer buffer's miller bump inside the 1.8 v rating
xcrun run gnd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclock vdd18 gnd clk run ck1 ck2 clkbuf arosc_nonoverlap
xls_p1 vin vdd18 gnd ck1 p1h p1hb arosc_level_shifter
xls_p2 vin vdd18 gnd ck2 p2h p2hb arosc_level_shifter
xwatchdog vdd18 gnd clkbuf disch clkok arosc_clock_watchdog
xdetect vin vdd18 gnd dischhb clkok okb arosc_vdd18_detect
xgate1 vin gnd p1hb okb p1l p1bl arosc_phase_gate
xgate2 vin gnd p2hb okb p2l p2bl arosc_phase_gate

* phase lines across the eight segments
rp1 p1l p1 sky130_fd_pr__res_generic_m2 w=1 l=400
rp1b p1bl p1b sky130_fd_pr__res_generic_m2 w=1 l=400
rp2b p2bl p2b sky130_fd_pr__res_generic_m2 w=1 l=400
rp2 p2l p2 sky130_fd_pr__res_generic_m2 w=1 l=400
cp1 p1 gnd 0.2p
cp1b p1b gnd 0.2p
cp2b p2b gnd 0.2p
cp2 p2 gnd 0.2p

* enables and discharge
xls_disch vin vdd18 gnd disch dischh dischhb arosc_level_shifter
xls_en0 vin vdd18 gnd en0 e0 e0b arosc_level_shifter
xls_en1 vin vdd18 gnd en1 e1 e1b arosc_level_shifter
xls_en2 vin vdd18 gnd en2 e2 e2b arosc_level_shifter
xls_en3 vin vdd18 gnd en3 e3 e3b arosc_level_shifter
xls_en4 vin vdd18 gnd en4 e4 e4b arosc_level_shifter
xls_en5 vin vdd18 gnd en5 e5 e5b arosc_level_shifter
xls_en6 vin vdd18 gnd en6 e6 e6b arosc_level_shifter
xls_en7 vin vdd18 gnd en7 e7 e7b arosc_level_shifter
xdisch vout gnd dischh quench arosc_discharge
xempty vin vdd18 gnd okb disch cft cfb hold quench quencht arosc_cf_discharge

* precharge of cf to 0.95 vin/2 through segment 1 of s1 and s4, and the comparator's own s1 path, before the phases start
xls_pre vin vdd18 gnd pre preh prehb arosc_level_shifter
xprecharge vin vdd18 gnd cft cfb preh prehb okb charged pon ponb arosc_precharge_comp

* segment 1 is a sixteenth of each switch, with s1 at l=1.2 so the first cold-start path stays above 4.6 ohm at ff, -20 c
xseg1 vin gnd p1 p1b p2 p2b e0 e0b pon ponb cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice_first
xseg2 vin gnd p1 p1b p2 p2b e1 e1b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg3 vin gnd p1 p1b p2 p2b e2 e2b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg4 vin gnd p1 p1b p2 p2b e3 e3b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg5 vin gnd p1 p1b p2 p2b e4 e4b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg6 vin gnd p1 p1b p2 p2b e5 e5b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg7 vin gnd p1 p1b p2 p2b e6 e6b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice
xseg8 vin gnd p1 p1b p2 p2b e7 e7b cft1 cft cfb cfb out2 out3 gnd4 hold quencht arosc_slice

* switch branch wiring, 20 mohm each in metal4
rw1 cft1 cft sky130_fd_pr__res_generic_m4 w=200 l=87
rw2 out2 vout sky130_fd_pr__res_generic_m4 w=200 l=87
rw3 out3 vout sky130_fd_pr__res_generic_m4 w=200 l=87
rw4 gnd4 gnd sky130_fd_pr__res_generic_m4 w=200 l=87
.ends

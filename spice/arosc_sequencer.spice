* arosc_sequencer: the sequencer RTL in Icarus through d_cosim, with its output buffers

.subckt arosc_sequencer vdd18 gnd clk pd por charged okb pre run disch done en0 en1 en2 en3 en4 en5 en6 en7

* okb from the vin domain, a thick-oxide inverter on vdd18 because its gate sees vin
xokn ok okb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xokp ok okb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6

* input bridges
ainput [%vd(ok gnd) %vd(por gnd) %vd(pd gnd) %vd(charged gnd) %vd(clk gnd)] [ok_d por_d pd_d charged_d clk_d] sequencer_input
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* rtl
* The bit order is that of the cosim top's vectors, most significant first.
* The image is opened from the run folder, where the deck links it, because
* ngspice folds the case of paths in model strings.
arosc [ok_d por_d pd_d charged_d clk_d] [pre_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d done_d disch_d run_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["sequencer.vvp"] delay=300p

* output bridges
aoutput [pre_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d done_d disch_d run_d]
+ [pre_a en7_a en6_a en5_a en4_a en3_a en2_a en1_a en0_a done_a disch_a run_a] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* output routes, the 10 fF that the flow's constraints give each output
cpre_a pre_a gnd 10f
crun_a run_a gnd 10f
cdisch_a disch_a gnd 10f
cdone_a done_a gnd 10f
cen0_a en0_a gnd 10f
cen1_a en1_a gnd 10f
cen2_a en2_a gnd 10f
cen3_a en3_a gnd 10f
cen4_a en4_a gnd 10f
cen5_a en5_a gnd 10f
cen6_a en6_a gnd 10f
cen7_a en7_a gnd 10f

* output buffers
xbuf_pre pre_a gnd vdd18 pre arosc_seq_buf
xbuf_run run_a gnd vdd18 run arosc_seq_buf
xbuf_disch disch_a gnd vdd18 disch arosc_seq_buf
xbuf_done done_a gnd vdd18 done arosc_seq_buf
xbuf_en0 en0_a gnd vdd18 en0 arosc_seq_buf
xbuf_en1 en1_a gnd vdd18 en1 arosc_seq_buf
xbuf_en2 en2_a gnd vdd18 en2 arosc_seq_buf
xbuf_en3 en3_a gnd vdd18 en3 arosc_seq_buf
xbuf_en4 en4_a gnd vdd18 en4 arosc_seq_buf
xbuf_en5 en5_a gnd vdd18 en5 arosc_seq_buf
xbuf_en6 en6_a gnd vdd18 en6 arosc_seq_buf
xbuf_en7 en7_a gnd vdd18 en7 arosc_seq_buf

.ends

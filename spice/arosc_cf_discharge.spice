* cf emptied across its plates and cfb held at ground while okb or disch is high
.subckt arosc_cf_discharge vin vdd18 gnd okb disch cft cfb hold quench quencht
* okb path on vin: vdd18 absent or low, a stopped clock, or reset
xao1 okbn okb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xap1 okbn okb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=1 as=1 pd=5.8 ps=5.8
xao2 hold okbn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.6 as=1.6 pd=8.8 ps=8.8
xap2 hold okbn vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8

* disch path on vdd18, thick oxide because the gates it drives couple to cft and cfb
* it holds the discharge while vin falls away, where okb and the shifted disch fall with vin
xbo1 dischn disch gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xbp1 dischn disch vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=1.2 as=1.2 pd=6.8 ps=6.8
xbo2 quench dischn gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xbp2 quench dischn vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=16 as=16 pd=35.2 ps=35.2

* discharge across cf
* 3 ohm in all from vdd18's gate drive, so cf falls from vin/2 under 0.4 v within the 10 us of a fast vin loss
xrq cft plate sky130_fd_pr__res_generic_po w=100 l=2 $ about 1 ohm, 5 ma/um at the 0.5 a peak
xqa plate hold cfb gnd sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=160 as=160 pd=352 ps=352 $ about 7 ohm, 16 us
xqb plate quench cfb gnd sky130_fd_pr__nfet_g5v0d10v5 w=2000 l=0.5 nf=200 ad=800 as=800 pd=1760 ps=1760 $ about 2 ohm at 1.8 v

* cfb clamps
* cf floating on its own would follow vout down as the discharge empties co
xca cfb hold gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xcb cfb quench gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8

* slow gate of the p-well ties
* the ties lower each well from up to vout over about a microsecond on entry to reset, where a fast pull took
* cfb to -261 mv through the wells' junctions. 1 mohm into 1.25 pf of mim and the ties' gates.
xrt quench quencht gnd sky130_fd_pr__res_xhigh_po w=0.35 l=118 $ about 1 mohm, as the well bleeders
xct quencht gnd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ about 1.25 pf
.ends

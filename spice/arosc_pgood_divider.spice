.subckt arosc_pgood_divider vout tap gnd

* lower leg, 19 units
xlow1 low1 gnd gnd sky130_fd_pr__res_high_po w=1 l=32.4  $ 10.9 kohm unit, equal units keep the head resistance in the ratio
xlow2 low2 low1 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow3 low3 low2 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow4 low4 low3 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow5 low5 low4 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow6 low6 low5 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow7 low7 low6 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow8 low8 low7 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow9 low9 low8 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow10 low10 low9 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow11 low11 low10 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow12 low12 low11 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow13 low13 low12 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow14 low14 low13 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow15 low15 low14 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow16 low16 low15 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow17 low17 low16 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow18 low18 low17 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xlow19 tap low18 gnd sky130_fd_pr__res_high_po w=1 l=32.4

* upper leg, 8.5 units
xhigh1 high1 tap gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh2 high2 high1 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh3 high3 high2 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh4 high4 high3 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh5 high5 high4 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh6 high6 high5 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh7 high7 high6 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhigh8 high8 high7 gnd sky130_fd_pr__res_high_po w=1 l=32.4
xhalfa vout high8 gnd sky130_fd_pr__res_high_po w=1 l=32.4  $ two units in parallel make the half unit
xhalfb vout high8 gnd sky130_fd_pr__res_high_po w=1 l=32.4

* ripple filter
xfilter tap gnd sky130_fd_pr__cap_mim_m3_1 w=48 l=48  $ about 4.6 pf on 64 kohm, 0.3 us

.ends arosc_pgood_divider

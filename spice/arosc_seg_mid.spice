* s2 and s3 segment 2 to 8, drawn: nmos in a p-well over deep n-well at vin, with its last driver stage
.subckt arosc_seg_mid a b g y pwell vin gnd
* 736 fingers of 10 um, as drawn; 10 um is the lower edge of the model bin that the drawn fingers take
* junctions as drawn, 1.51 um2 and 10.4 um a finger side
xsw a g b pwell sky130_fd_pr__nfet_g5v0d10v5 w=920 l=0.5 nf=92 m=8 ad=138.75 as=138.75 pd=952.75 ps=952.75

* well selector
* the well follows the lower terminal, so no n+ junction in the well forward-biases in a cold start
* 60 um each so the well keeps up with the drain junction charge at a phase edge
xwa pwell b a pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.5 as=10.5 pd=72.1 ps=72.1
xwb pwell a b pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.5 as=10.5 pd=72.1 ps=72.1

* last driver stage on vin
xdn g y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=6 as=6 pd=41.2 ps=41.2
xdp g y vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=12 as=12 pd=82.4 ps=82.4
.ends

* s2 and s3 segment 2 to 8, drawn: nmos in a p-well over deep n-well at vin, with its last driver stage
.subckt arosc_seg_mid a b g y pwell vin gnd
* 736 fingers of 10 um, as drawn; 10 um is the lower edge of the model bin that the drawn fingers take
xsw a g b pwell sky130_fd_pr__nfet_g5v0d10v5 w=920 l=0.5 nf=92 m=8 ad=368 as=368 pd=810 ps=810

* well selector
* the well follows the lower terminal, so no n+ junction in the well forward-biases in a cold start
* 60 um each so the well keeps up with the drain junction charge at a phase edge
xwa pwell b a pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53
xwb pwell a b pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53

* last driver stage on vin
xdn g y gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5 nf=3 ad=12 as=12 pd=24.8 ps=24.8
xdp g y vin vin sky130_fd_pr__pfet_g5v0d10v5 w=70 l=0.5 nf=7 ad=28 as=28 pd=56.8 ps=56.8
.ends

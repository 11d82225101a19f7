* s2 and s3 segment 1: nmos in a p-well over deep n-well at vin, a sixteenth of the switch
.subckt arosc_sw_mid_first a b g pwell
* 342 fingers of 10 um with the drawn segments' junctions
xsw a g b pwell sky130_fd_pr__nfet_g5v0d10v5 w=570 l=0.5 nf=57 m=6 ad=85.96 as=85.96 pd=590.3 ps=590.3

* well selector, as in the drawn segments
xwa pwell b a pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.5 as=10.5 pd=72.1 ps=72.1
xwb pwell a b pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=10.5 as=10.5 pd=72.1 ps=72.1
.ends

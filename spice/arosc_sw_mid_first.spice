* s2 and s3 segment 1: nmos in a p-well over deep n-well at vin, a sixteenth of the switch
.subckt arosc_sw_mid_first a b g pwell
* 342 fingers of 10 um, as in the drawn segments
xsw a g b pwell sky130_fd_pr__nfet_g5v0d10v5 w=570 l=0.5 nf=57 m=6 ad=228 as=228 pd=502 ps=502

* well selector, as in the drawn segments
xwa pwell b a pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53
xwb pwell a b pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53
.ends

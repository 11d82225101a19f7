* s2 and s3 segment: nmos in its own p-well over deep n-well at vin
.subckt arosc_sw_mid a b g vin gnd wt=6696 lch=0.5
xsw a g b pwell sky130_fd_pr__nfet_g5v0d10v5 w={wt/ceil(wt/1000)} l={lch} nf={floor(wt/10/ceil(wt/1000)+0.5)} m={ceil(wt/1000)} ad={0.4*wt/ceil(wt/1000)} as={0.4*wt/ceil(wt/1000)} pd={0.88*wt/ceil(wt/1000)} ps={0.88*wt/ceil(wt/1000)}

* well selector
* the well follows the lower terminal, so no n+ junction in the well forward-biases in a cold start
* 60 um each so the well keeps up with the drain junction charge at a phase edge
xwa pwell b a pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53
xwb pwell a b pwell sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=6 ad=24 as=24 pd=53 ps=53

* deep n-well to substrate
xdnw gnd vin sky130_fd_pr__diode_pw2nd_05v5 area={2.2*wt+900} pj={0.4*wt+600}

* vertical npn of each n+ diffusion: collector deep n-well, base p-well, emitter n+
* unit emitters of 1 um2 scaled to the diffusion area of each side
* their base-collector junctions are the p-well to deep n-well diode, which is not drawn again
xqa vin pwell a gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={0.4*wt}
xqb vin pwell b gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={0.4*wt}
.ends

* junctions of a middle switch's well that the layout does not extract
.subckt arosc_mid_junctions vin gnd a b pwell area=10425 pj=448 emitter=1110
* deep n-well to substrate
xdnw gnd vin sky130_fd_pr__diode_pw2nd_05v5 area={area} pj={pj}

* vertical npn of each n+ diffusion: collector deep n-well, base p-well, emitter n+
* unit emitters of 1 um2 scaled to the diffusion area of each side
* their base-collector junctions are the p-well to deep n-well diode, which is not drawn again
xqa vin pwell a gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={emitter}
xqb vin pwell b gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={emitter}
.ends

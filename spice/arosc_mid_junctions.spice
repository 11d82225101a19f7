* junctions of a middle switch's well that the layout does not extract
.subckt arosc_mid_junctions vin gnd a b pwell wt=7360
* deep n-well to substrate
xdnw gnd vin sky130_fd_pr__diode_pw2nd_05v5 area={2.2*wt+900} pj={0.4*wt+600}

* vertical npn of each n+ diffusion: collector deep n-well, base p-well, emitter n+
* unit emitters of 1 um2 scaled to the diffusion area of each side
* their base-collector junctions are the p-well to deep n-well diode, which is not drawn again
xqa vin pwell a gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={0.4*wt}
xqb vin pwell b gnd sky130_fd_pr__npn_05v5_W1p00L1p00 m={0.4*wt}
.ends

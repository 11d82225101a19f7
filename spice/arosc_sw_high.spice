* s1 segment: pmos from vin to the top plate
.subckt arosc_sw_high vin cft g wt=8036 lch=0.5
** 10 um fingers in parallel devices of at most 1 mm, the widest the model bins take
xs1 cft g vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wt/ceil(wt/1000)} l={lch} nf={floor(wt/10/ceil(wt/1000)+0.5)} m={ceil(wt/1000)} ad={0.4*wt/ceil(wt/1000)} as={0.4*wt/ceil(wt/1000)} pd={0.88*wt/ceil(wt/1000)} ps={0.88*wt/ceil(wt/1000)}
.ends

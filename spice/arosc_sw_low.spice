* s4 segment: nmos from the bottom plate to ground
.subckt arosc_sw_low cfb gnd g wt=3348 lch=0.5
xs4 cfb g gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wt/ceil(wt/1000)} l={lch} nf={floor(wt/10/ceil(wt/1000)+0.5)} m={ceil(wt/1000)} ad={0.4*wt/ceil(wt/1000)} as={0.4*wt/ceil(wt/1000)} pd={0.88*wt/ceil(wt/1000)} ps={0.88*wt/ceil(wt/1000)}
.ends

* vdd18 to vin level shifter with both output polarities
.subckt arosc_level_shifter vin vdd18 gnd in out outb wn=4 wp=10
* input inverter on vdd18, 4 um so the miller kick of the thick input pair stays well inside the rating
xni inb in gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpi inb in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* latch
* the thick input pair sees only vdd18 of drive at 1.71 v, slow and cold, so it is made 10 times stronger than the long cross-coupled loads
xn1 a in gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xn2 b inb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=4 as=4 pd=10.8 ps=10.8
xp1 a b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8
xp2 b a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.4 as=0.4 pd=2.8 ps=2.8

* output buffers, one per polarity so the two edges match
xno out a gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.4*wn} as={0.4*wn} pd={0.8*wn+0.8} ps={0.8*wn+0.8}
xpo out a vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.4*wp} as={0.4*wp} pd={0.8*wp+0.8} ps={0.8*wp+0.8}
xnb outb b gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.4*wn} as={0.4*wn} pd={0.8*wn+0.8} ps={0.8*wn+0.8}
xpb outb b vin vin sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={0.4*wp} as={0.4*wp} pd={0.8*wp+0.8} ps={0.8*wp+0.8}
.ends

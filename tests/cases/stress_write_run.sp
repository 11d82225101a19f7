* stress raw file written from the rated nodes
.param vdd=1.8
.include cells.spice
.subckt write_nand a b y vdd gnd
xn1 y a n1 gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 n1 b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
x1 a vdd y vdd 0 write_nand
rload y 0 100k
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 1n 0.1n 0.1n 2n 4n)
.tran 0.1n 10n
.control
set num_threads=1
run
shell python3 $ROOT/benches/stress.py --write-command stress.raw --folder . --out write.cir
source write.cir
.endc
.end

* precharge comparator: charged rises once the voltage across cf passes 0.95 vin/2, and holds until pre falls
.subckt arosc_precharge_comp vin vdd18 gnd cft cfb preh prehb okb charged pon ponb

* sensed levels
* cft carries the drop of s1 and cfb that of s4 while they conduct, so the comparator
* takes cft/1.9 against vin/4 + cfb/2, which cross where cft - cfb is 0.95 vin/2 (cfb
* weighs 0.95, a few mv). The pair is pmos because both inputs sit near vin/4.
* 540 um is a unit of about 1 mohm.
* The trip sits 5% under vin/2 because segment 1 alone fills co only part way in the
* first phase 1, and cf above vout then pulls cfb below ground in the first phase 2.
xsense_top cft sense gnd sky130_fd_pr__res_high_po w=0.35 l=486 $ 0.9 unit, so sense is cft/1.9
xsense_bottom sense sense_off gnd sky130_fd_pr__res_high_po w=0.35 l=540 $ one unit, 0.75 ua at 1.5 v
xsense_switch sense_off preh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6 $ a few kohm against a mohm
xrefswitch reftop prehb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xref_top reftop refmid gnd sky130_fd_pr__res_high_po w=0.35 l=540 $ two units to vin, one to cfb, two to ground
xref_upper refmid ref gnd sky130_fd_pr__res_high_po w=0.35 l=540
xref_plate ref cfb gnd sky130_fd_pr__res_high_po w=0.35 l=540
xref_lower ref reflow gnd sky130_fd_pr__res_high_po w=0.35 l=540
xref_bottom reflow ref_off gnd sky130_fd_pr__res_high_po w=0.35 l=540
xref_switch ref_off preh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6

* bias, about 1 ua into the diode and 2 ua of tail
xbiasdiode pbias pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.6 as=1.6 pd=8.8 ps=8.8
xbiasres pbias biasbottom gnd sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1.9 mohm
xbiasswitch biasbottom preh gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xbiasoff pbias preh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xtail tail pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=3.2 as=3.2 pd=17.6 ps=17.6 $ twice the diode

* pmos pair with a mirror load: out is high once sense is above ref
xinput left sense tail vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=4 as=4 pd=10.8 ps=10.8 $ 10 um^2 for about 4 mv of offset
xreference out ref tail vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=4 as=4 pd=10.8 ps=10.8
xloadleft left left gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8 $ long for matching
xloadright out left gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.6 as=1.6 pd=8.8 ps=8.8
xoutoff out prehb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8

* out stays below the tail, about 2 v, so the inverter is ratioed to switch near 1 v
xinvn outb out gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.8 as=0.8 pd=4.8 ps=4.8 $ strong against the long pfet
xinvp outb out vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.4 as=0.4 pd=2.8 ps=2.8

* trip latch, nand pair: set by outb low, cleared while preh is low
* The s1 and s4 drops vanish when the switches open, so out falls back after the trip;
* the latch holds the first trip until the precharge ends.
xsetn1 trip outb setn gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8 $ latch devices minimum
xsetn2 setn tripb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xsetp1 trip outb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xsetp2 trip tripb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xclrn1 tripb preh clrn gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xclrn2 clrn trip gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xclrp1 tripb preh vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xclrp2 tripb trip vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8

* precharge switches on from pre until the trip
* okb holds them off whatever the pre shifter holds, because without vdd18 that shifter settles by mismatch
xponn1 pon prehb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponn2 pon trip gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponn3 pon okb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponp1 ponstack prehb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=17.6 ps=17.6
xponp2 ponstack2 trip ponstack vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=17.6 ps=17.6
xponp3 pon okb ponstack2 vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=3.2 as=3.2 pd=17.6 ps=17.6
xponbn ponb pon gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
xponbp ponb pon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=2 as=2 pd=10.8 ps=10.8

* second precharge path from vin to cft, beside segment 1's s1 and the same size, on from pre
* until the trip; s1 sets most of the precharge time, and the precharge peak at ff, -20 c
* stays near 450 mA, under the cold start's own
xboostn boost pon gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=8 as=8 pd=17.6 ps=17.6 $ about 10 ns into the 13 pf gate
xboostp boost pon vin vin sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=20 as=20 pd=44 ps=44
xboost cft boost vin vin sky130_fd_pr__pfet_g5v0d10v5 w=900 l=1.2 nf=90 m=4 ad=360 as=360 pd=792 ps=792 $ 3.6 mm like the s1 of segment 1, in 1 mm model bins

* to vdd18 through a thick-oxide inverter, because its gate sees vin
xlevn charged tripb gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.4 as=0.4 pd=2.8 ps=2.8
xlevp charged tripb vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.8 as=0.8 pd=5.6 ps=5.6
.ends

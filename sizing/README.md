# Power switch sizing

The four power switches are sized from ngspice sweeps of the PDK's thick-oxide devices, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. `sweep.py` writes the device tables into `tables/`, and `size.py` reads them, minimises the switching loss of each switch under the no-load current budget, and checks the result against the closed-form output resistance from Converter topologies for power distribution in the SLHC trackers (section SCCs with M=0.5: analysis).

## Device tables

Every table is characterised on one reference device of ten 10 um fingers (w=100, nf=10) with source and body tied. PMOS voltages are given as magnitudes. ngspice picks the model bin from the total w, so a device written with nf uses the bin for w of 20 um and more whatever its finger width. One 10 um finger copied with m uses the 7 to 15 um bin instead and conducts about 2% more. The tables and the switch netlists use the nf form.

| table | contents | conditions |
|---|---|---|
| ron_w.csv | r_on times W in ohm mm against VGS (0.8 to 3.3 V) | VDS 25 mV, L from 0.5 to 8 um |
| gm_id.csv | drain current per um and gm/ID against VGS (0 to 3.3 V) | VDS 1.5 V, L 0.5 and 1 um |
| cgs.csv | gate charge over the full swing, divided by the swing, in fF/um | gate ramped 0 to VIN in 100 ns with drain and source held at the switch's on-state level (S1 at VIN, S2 and S3 at VIN/2, S4 at 0), VIN 2.5 and 3.0 V |

The corners are tt at 27 C, and ss and ff at -20 and 85 C, from the combined model library. r_on is interpolated as conductance in VGS and linearly in L between the swept lengths.

## Sizing

Each switch's share of the loss is r_on W / (2W) I_O^2 plus k c_gs W V_GG^2 / T_C, with I_O 100 mA, T_C 2 us and V_GG = VIN. For four equal switches with k = 1 the sum plus ESR_F I_O^2 is the specification's loss expression. k = 1.4 counts the tapered driver's own charge.

The sizing point is ss, VIN 2.5 V. S1 and S4 are sized at VGS = 2.5 V, and the middle switches at VGS = 1.25 V, at the temperature that gives the higher r_on. That is 85 C for every switch (10.38 against 8.77 ohm mm for the middle switches, a ratio of 1.18).

The no-load input current is the gate charge of switches and drivers at tt, 27 C, 3.0 V times the clock frequency, plus 0.3 mA for the level shifters, clock generator and comparator. The unconstrained optimum (99, 93, 93 and 50 mm) draws 1.30 mA, over the specification's 1.2 mA limit. The widths are held to 0.9 mA, leaving 0.3 mA of the limit for what the estimate leaves out (driver crowbar current and the junction charge of CFT, CFB and the well selectors). Holding them at exactly 1.2 mA instead lowers the loss at the sizing point from 5.14 to 4.62 mW. `--idle-budget-ma` sets the budget.

| switch | device | W total (mm) | segment 1 (mm, L) | segments 2 to 8 (mm each) | fingers of 10 um | r_on W (ohm mm) | c_gs (fF/um), sizing point / tt 3.0 V |
|---|---|---|---|---|---|---|---|
| S1 | pfet_g5v0d10v5 | 57.62 | 3.601, L 1.2 um | 7.717 | 360 + 7 x 772 | 10.78 (11.20 with segment 1) | 1.337 / 1.401 |
| S2 | nfet_g5v0d10v5 | 54.76 | 3.423 | 7.334 | 342 + 7 x 733 | 10.38 | 1.371 / 1.439 |
| S3 | nfet_g5v0d10v5 | 54.76 | 3.423 | 7.334 | 342 + 7 x 733 | 10.38 | 1.371 / 1.439 |
| S4 | nfet_g5v0d10v5 | 29.82 | 1.864 | 3.993 | 186 + 7 x 399 | 3.418 | 1.539 / 1.589 |

Every L is 0.5 um except segment 1 of S1. At tt, 27 C, L 0.5 um gives the lowest product r_on W times c_gs of the swept lengths (by 1.4 to 1.5 times against 0.6 um), so no longer channel is used for loss. The predicted no-load current is 0.900 mA (0.600 mA of gate charge).

## Output resistance

R_T is the mean of the two phase resistances. Each phase holds two switches, ESR_F (50 mohm) and 20 mohm of wiring per switch. S1 and S4 see VGS = VIN, and the middle switches VIN - VOUT with VOUT at its loaded value. The closed form then uses lambda = CO/CF = 0.05, alpha = ESR_O/R_T and tau = (1 + alpha) R_T CO CF/(CO + CF).

| corner | temperature | VIN | phase 1 (ohm) | phase 2 (ohm) | R_T (ohm) | R_OUT (ohm) |
|---|---|---|---|---|---|---|
| tt | 27 C | 3.0 V | 0.315 | 0.261 | 0.288 | 0.299 |
| ss | -20 C | 2.5 V | 0.384 | 0.314 | 0.349 | 0.360 |
| ss | -20 C | 3.0 V | 0.301 | 0.248 | 0.274 | 0.285 |
| ss | 85 C | 2.5 V | 0.458 | 0.378 | 0.418 | 0.429 |
| ss | 85 C | 3.0 V | 0.370 | 0.307 | 0.339 | 0.350 |
| ff | 85 C | 3.0 V | 0.333 | 0.279 | 0.306 | 0.317 |

The closed form leaves out the dead-time term and the segment strap resistance, which together may add some 15% of R_T and 20 mohm, so transistor figures are expected to read higher. Every figure above is under the 0.8 ohm limit with that allowance.

## Cold start

The segment-1 path (segment 1 of S1 and of S3, with S3 fully driven because VOUT is 0, plus ESR_F and 40 mohm of wiring) must stay at or above 4.6 ohm at ff, -20 C, VIN 3.0 V. With every L at 0.5 um it is 2.32 ohm. Segment 1 of S1 is therefore drawn at L 1.2 um (rounded up to 0.05 um), which gives 4.105 + 0.554 + 0.09 = 4.75 ohm and a first peak of 632 mA. The longer segment is counted in S1's r_on and gate charge above.

## Running

The sweeps take about 20 s on two cores, and the tests run no simulator.

```
python3 -m sizing.sweep --work build/sizing
python3 -m sizing.size
python3 -m pytest -q tests/test_sizing.py
```

The tables in `tables/` were generated by the first command with ngspice 45, and the figures above were printed by the second. The converter built to these widths is simulated by the benches in benches/, whose results are in the project README.

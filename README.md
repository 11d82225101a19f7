# AROSC

AROSC is a 2:1 switched-capacitor step-down hard macro on SKY130 for the readout ASICs of a silicon tracker.
It takes the 3 V rail from the first-stage buck and delivers half of it to the front-end domain at up to
100 mA, with a power-down pin, a soft-started wake-up and a power-good flag. Four segmented thick-oxide switches
connect an external flying capacitor CF (2 uF) and output capacitor CO (100 nF) in two non-overlapping phases:
in phase 1 S1 and S3 place CF in series with the output, in phase 2 S2 and S4 place it in parallel.

```
 CLK --> non-overlap clock (VDD18) --> level shifters --> gated, tapered drivers (VIN) --> S1..S4, 8 segments each
 PD, POR, OKB --> sequencer RTL (VDD18) --> PRE, RUN, EN[7:0], DISCH, DONE --> level shifters, clock, discharge, PGOOD
 VDD18 --> replica level shifter (VIN) --> OKB, the reset state while VDD18 is too low or in power-down
 CLK --> clock watchdog (VDD18) --> replica, so a stopped clock raises OKB too
 OKB, DISCH --> CF discharge across its plates, CFB clamp, p-well ties, VOUT discharge
 CFT - CFB --> precharge comparator (VIN), latched --> CHARGED
 VIN, VDD18 --> VIN-valid and VDD18 level detectors --> POR
 VOUT --> res_high_po divider --> comparator (VIN) <-- VREF,  AND DONE --> PGOOD

        VIN --S1-- CFT ===CF=== CFB --S4-- GND
                    |            |
                    S2          S3
                    |            |
                    +--- VOUT ---+--- CO --- GND
```

The middle switches S2 and S3 are NMOS in deep n-well whose p-wells follow their lower terminal. In phase 2
a substrate NMOS on the phase 2 line also holds the p-well of S3 at ground, and a 1 Mohm bleeder holds each
p-well while both of its selectors are off. Segment 1 of each switch is a sixteenth of its width and segments
2 to 8 share the rest equally. After power-down is released
the sequencer precharges CF to 0.95 VIN/2 through segment 1 of S1 and S4, ended by a latched comparator across
CF, then starts the phases with phase 1 on a falling CLK edge and enables every further segment four clocks
after the one before, which bounds the inrush of a cold start. A VDD18 sag that the VIN-domain detector sees,
or a CLK level held for 2.2 to 4.1 us, raises OKB and puts the macro in its reset state: both phases and the
precharge off, CF emptied across its plates, CFB clamped and the p-wells tied to ground, and the sequencer
reset. DISCH from VDD18 holds the same discharges while VIN falls away. Every restart therefore goes through
the precharge and the soft start from an emptied CF.

Segments 2 to 8 of S2 and S3 are one drawn cell, arosc_seg_mid (736 fingers of 10 um in a p-well over deep
n-well, the two well selectors and the last driver stage, 176.65 x 72.25 um, 12,763 um2). The macro is
simulated with its extracted netlist and with the strap resistance that the layout script computes from the
drawn geometry (31.8 and 31.5 mohm a side).

![drawn middle-switch segment](doc/arosc_seg_mid.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | converter input |
| VDD18 | supply | 1.8 V within 5% | clock, sequencer, level-shifter inputs |
| GND | supply | 0 V | |
| CLK | input | 1.8 V | 500 kHz, duty cycle 49% to 51%; a level held for over 2.2 us resets the macro |
| PD | input | 1.8 V, high = power-down | asynchronous; VIN must be valid before PD falls |
| VREF | input | 0.75 V | power-good reference, gate load only |
| VOUT | output | VIN/2 | up to 100 mA |
| CFT, CFB | pads | | plates of CF |
| PGOOD | output | 1.8 V | rises at 1.100 V, falls at 1.070 V, low in power-down and until the soft start ends |

## Results

Every figure below is from transistor-level simulation in ngspice, in the `.ci/run` of 2026-12-22 on a clean
clone of main (commit f82302a, 8 cores, empty HOME), which took 16.0 minutes and 109.2 CPU-minutes. The steady
figures are the worst of three settled cycles (doc/design_notes.rst, Sign-off cost), which reads the ripple lower
and the efficiency lower than the earlier 20 to 40 us window did. Segments 2 to 8 of S2 and S3 are simulated from
their extracted layout (Magic, capacitance only, parallel fingers merged, with the strap resistance of the layout
script as kit metal resistors). Every other block is its schematic, with estimated wire loads, so signoff prints
"met on the schematic" for every row of signoff/arosc.toml. The corners are tt (1.8 V, 3.0 V, 27 C), ss_cold
(1.71 V, 2.5 V, -20 C), ss_hot (1.71 V, 2.5 V, 85 C), ff_cold (1.89 V, 3.0 V, -20 C) and ff_hot (1.89 V, 3.0 V,
85 C). "Worst" is the worst corner and "Where" names it. The rows from "highest Vout in a cold start" down are
the project's own, from the reviews of the plan and of the first circuit and of the supply and clock states
(doc/design_review.rst). `signoff run signoff/arosc.toml` ended SIGNOFF PASS with every row met, and `signoff run
signoff/arosc_segment.toml` ended SIGNOFF PASS with zero DRC errors in Magic and KLayout, an LVS match and the
output resistance met on the extracted segment at every corner. Every planted fault was caught. signoff/pending
lists three cases of the project's own, outside the configuration's rows: the p-well bias of a ramp with VIN
first, or both supplies together, VIN lost while running, and VIN dips past the datasheet's recommended
conditions.

<!-- generated by doc/tables.py from CI run of f82302a: begin -->

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout/Vin after start-up into 30 ohm, typical (transistors) | at least 0.48, at most 0.5 | 0.49475 |  | tt | 0.49475 | 0.49475 | met on the schematic |
| Vout/Vin after start-up into 30 ohm (transistors) | at least 0.48, at most 0.5 | 0.49567 |  | ff_cold | 0.49169 | 0.49567 | met on the schematic |
| cold start into 30 ohm to within 2% of final Vout (transistors) | at most 80 | 55.018 | us | ss_hot | 40.012 | 55.018 | met on the schematic |
| peak input current during cold start (transistors) | at most 700 | 437.47 | mA | ff_cold | 202.38 | 437.47 | met on the schematic |
| worst device voltage over its rating, cold start with both capacitors empty (transistors) | at most 100 | 98.37 | % | ff_hot | 89.16 | 98.37 | met on the schematic |
| Vout 50 us after power-down, no load (transistors) | at most 50 | 3.2186e-05 | mV | ff_hot | -1.4271e-05 | 3.2186e-05 | met on the schematic |
| largest turn-on gate voltage of any power switch in power-down (transistors) | at most 100 | 0.02542 | mV | ff_hot | 0.021811 | 0.02542 | met on the schematic |
| power-down input current, 85 C, fast (transistors) | at most 5 | 3.2029 | uA | ff_hot | 3.2029 | 3.2029 | met on the schematic |
| worst device voltage over its rating, power-down entry and warm wake-up (transistors) | at most 100 | 98.35 | % | ff_cold | 89.12 | 98.35 | met on the schematic |
| output resistance at 100 mA, Vin 3.0 V (transistors; extracted segment once drawn) | at most 0.8 | 0.39039 | ohm | ss_hot iload=0.1 vin=3.0 | 0.26131 | 0.39039 | met on the schematic |
| efficiency at 100 mA, Vin 3.0 V (transistors) | at least 90 | 96.264 | % | ss_hot iload=0.1 vin=3.0 | 96.264 | 97.034 | met on the schematic |
| efficiency at 10 mA, Vin 3.0 V (transistors) | at least 75 | 88.703 | % | ff_hot iload=0.01 vin=3.0 | 88.703 | 89.209 | met on the schematic |
| Vout ripple peak-to-peak at 100 mA (transistors) | at most 90 | 64.83 | mV | ss_cold iload=0.1 vin=3.0 | 55.721 | 64.83 | met on the schematic |
| worst device voltage over its rating at 100 mA (transistors) | at most 100 | 98.58 | % | ff_hot iload=0.1 vin=3.0 | 89 | 98.58 | met on the schematic |
| no-load input current, Vin 3.0 V, 27 C (transistors) | at most 1.2 | 0.61102 | mA | tt iload=0 vin=3.0 | 0.61102 | 0.61102 | met on the schematic |
| efficiency at 100 mA, Vin 3.0 V, typical (transistors, stretch) | at least 94 | 96.762 | % | tt iload=0.1 vin=3.0 | 96.762 | 96.762 | met on the schematic (stretch) |
| least gap between one phase's switches turning off and the other's turning on (transistors) | at least 1 | 2.031 | ns | ff_hot | 2.031 | 7.569 | met on the schematic |
| power-good rising threshold on Vout (transistors) | at least 1.067, at most 1.133 | 1.0974 | V | ff_cold | 1.0974 | 1.1026 | met on the schematic |
| power-good rising threshold on Vout, 20 mismatch samples (transistors) | at least 1.067, at most 1.133 | 1.094 | V | tt sample 15 | 1.094 | 1.1046 | met on the schematic |
| power-good hysteresis on Vout (transistors) | at least 20, at most 40 | 23.799 | mV | ff_cold | 23.799 | 34.197 | met on the schematic |
| output resistance, model against transistors at the same corner | at most 10 | 2.776 | % | ff_cold | 2.426 | 2.776 | met on the schematic |
| Vout deviation on a 0 to 100 mA load step (model, stretch) | at most 100 | 38.592 | mV | ss_hot | 25.905 | 38.592 | met on the schematic (stretch) |
| self-checking sequencer bench failures (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate (routed sequencer) | at least 0 | 597.65 | ns | tt | 597.65 | 597.65 | met |
| worst hold slack, slow and fast corners, 5% derate (routed sequencer) | at least 0 | 0.211 | ns | tt | 0.211 | 0.211 | met |
| router violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| highest Vout in a cold start into 30 ohm, against the 1.95 V rating of 1.8 V devices on Vout (transistors) | at most 1.95 | 1.4972 | V | ff_cold | 1.2369 | 1.4972 | met on the schematic |
| Vout ripple at 100 mA with CLK at its 49% and 51% duty-cycle limits (transistors) | at most 90 | 83.354 | mV | ss_cold duty=0.49 iload=0.1 vin=3.0 | 64.132 | 83.354 | met on the schematic |
| greatest gap between one phase's switches turning off and the other's turning on (transistors) | at most 15 | 7.983 | ns | ss_cold | 3.051 | 7.983 | met on the schematic |
| VDD18 at which the VIN-domain detector releases the phases, below the lowest VDD18 (transistors) | at most 1.71 | 1.3582 | V | ss_cold vin=3.0 | 1.0902 | 1.3582 | met on the schematic |
| detector release and assert levels above the VDD18 at which a level shifter's input flips its latch (transistors) | at least 0 | 257.98 | mV | ss_cold vin=2.5 | 257.98 | 447.36 | met on the schematic |
| detector margin over the level shifter, 20 mismatch samples (transistors) | at least 0 | 368.23 | mV | tt vin=3.0 sample 2 | 368.23 | 399.37 | met on the schematic |
| lowest OKB of a detector held in reset, which keeps both phases low (transistors) | at least 2 | 2.5 | V | ss_hot vin=2.5 | 2.5 | 3 | met on the schematic |
| VIN at which the VIN-valid detector releases the power-on reset, below the lowest VIN (transistors) | at most 2.5 | 2.1634 | V | ss_cold | 1.7414 | 2.1634 | met on the schematic |
| VIN at which the VIN-valid detector releases the power-on reset, 20 mismatch samples (transistors) | at most 2.5 | 1.9901 | V | tt sample 13 | 1.9414 | 1.9901 | met on the schematic |
| VDD18 at which the power-on reset's level detector releases on a slow ramp, below the lowest VDD18 (transistors) | at most 1.71 | 1.621 | V | ff_cold | 1.2455 | 1.621 | met on the schematic |
| power-on reset release level, 20 mismatch samples (transistors) | at most 1.71 | 1.4595 | V | tt sample 18 | 1.436 | 1.4595 | met on the schematic |
| VDD18 at which the power-on reset asserts on a slow fall, while the sequencer's logic still works (transistors) | at least 0.9 | 1.0799 | V | ss_hot | 1.0799 | 1.5501 | met on the schematic |
| power-on reset assert level, 20 mismatch samples (transistors) | at least 0.9 | 1.3273 | V | tt sample 7 | 1.3273 | 1.3629 | met on the schematic |
| least dead time at the switch gates, 20 mismatch samples (transistors) | at least 1 | 4.023 | ns | tt sample 5 | 4.023 | 4.546 | met on the schematic |
| greatest dead time at the switch gates, 20 mismatch samples (transistors) | at most 15 | 5.178 | ns | tt sample 19 | 4.679 | 5.178 | met on the schematic |
| VIN-low output with VIN at 0 V and VDD18 up, which holds the power-on reset (transistors) | at least 1.5 | 1.71 | V | ss_cold | 1.71 | 1.89 | met on the schematic |
| lowest CFB in a cold start into 30 ohm, which keeps S4's drain junction and the off S3 from conducting (transistors) | at least -300 | -196.84 | mV | ss_hot | -196.84 | -128.87 | met on the schematic |
| lowest CFB in power-down entry and warm wake-up (transistors) | at least -300 | -67.292 | mV | ss_hot | -67.292 | -41.324 | met on the schematic |
| lowest CFB at 100 mA (transistors) | at least -300 | -90.053 | mV | ff_cold iload=0.1 vin=2.5 | -90.053 | -71.159 | met on the schematic |
| largest forward voltage of a middle-switch p-well over its n+ terminals in a cold start into 30 ohm (transistors) | at most 300 | 192.1 | mV | ss_hot | 139.98 | 192.1 | met on the schematic |
| cold start into 30 ohm to within 2%, with a precharge's length of margin under the specification's 80 us (transistors) | at most 72 | 55.018 | us | ss_hot | 40.012 | 55.018 | met on the schematic |
| worst device voltage over its rating in a cold start, with 1% of margin (transistors) | at most 99 | 98.37 | % | ff_hot | 89.16 | 98.37 | met on the schematic |
| worst device voltage over its rating in power-down and wake-up, with 1% of margin (transistors) | at most 99 | 98.35 | % | ff_cold | 89.12 | 98.35 | met on the schematic |
| worst device voltage over its rating at 100 mA, with 1% of margin (transistors) | at most 99 | 98.58 | % | ff_hot iload=0.1 vin=3.0 | 89 | 98.58 | met on the schematic |
| voltage across CF at which the precharge comparator trips, over VIN/2 (transistors) | at least 0.9, at most 0.98 | 0.93154 |  | ff_cold | 0.93154 | 0.93968 | met on the schematic |
| precharge comparator trip over VIN/2, 20 mismatch samples (transistors) | at least 0.9, at most 0.98 | 0.91829 |  | tt sample 11 | 0.91829 | 0.94803 | met on the schematic |
| rises of CHARGED in one precharge, the trip held until PRE falls (transistors) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| highest RUN once OKB has been asserted for 300 ns, VDD18 sag to 1.0 V (transistors, sequencer RTL) | at most 0.1 | 1.1209e-07 | V | ss_hot | 6.9624e-08 | 1.1209e-07 | met on the schematic |
| highest PRE, RUN, EN[7:0] or DONE once OKB has been asserted for 300 ns, VDD18 sag to 1.0 V (transistors, sequencer RTL) | at most 0.1 | 1.1209e-07 | V | ss_hot | 6.9624e-08 | 1.1209e-07 | met on the schematic |
| precharge between OKB's release and EN[0] rising again after a VDD18 sag (transistors, sequencer RTL) | at least 2 | 4.1333 | us | ff_cold | 4.1333 | 5.9612 | met on the schematic |
| EN[1] after EN[0] on the restart after a VDD18 sag, one four-clock step (transistors, sequencer RTL) | at least 7, at most 9 | 7.9994 | us | ss_hot | 7.9994 | 8 | met on the schematic |
| efficiency at 10 mA, Vin 3.0 V, model against transistors at the same corner | at most 1 | 0.05 | points | ss_cold | 0.001 | 0.05 | met on the schematic |
| lowest CFB in the first phases after a precharge, segment 1 alone into an empty CO (transistors) | at least -300 | -186.63 | mV | ss_hot | -186.63 | -105.59 | met on the schematic |
| largest voltage across CF with VDD18 absent, VIN ramped to 3.0 V, PD low then high (transistors) | at most 100 | 0.073389 | mV | ss_hot | 0.029799 | 0.073389 | met on the schematic |
| highest Vout with VDD18 absent, VIN ramped to 3.0 V, PD low then high (transistors) | at most 100 | 3.1735 | mV | ss_hot | 1.2823 | 3.1735 | met on the schematic |
| precharge switch gate with VDD18 absent, whatever state the PRE level shifter settles in, 20 mismatch samples (transistors) | at most 0.1 | 3.5099e-05 | V | tt sample 1 | 3.4594e-05 | 3.5099e-05 | met on the schematic |
| time from the last CLK edge to the watchdog's stop, longer than the longest 3:1 phase (transistors) | at least 1.354, at most 6 | 2.1702 | us | ff_cold level=1 | 2.1702 | 4.1469 | met on the schematic |
| highest Vout with CLK held low or high for 20 us at 100 mA, against the 1.95 V rating of 1.8 V devices on Vout (transistors) | at most 1.95 | 1.4505 | V | ff_cold level=0 | 1.188 | 1.4505 | met on the schematic |
| lowest CFB with CLK held low or high for 20 us at 100 mA (transistors) | at least -300 | -123.92 | mV | ff_hot level=1 | -123.92 | -7.8016 | met on the schematic |
| voltage across CF over VIN/2 when CLK returns after 20 us, under the precharge comparator's lowest trip, so the restart is a cold start (transistors) | at most 0.9 | 0.69809 |  | ss_hot level=0 | 0.30003 | 0.69809 | met on the schematic |

<!-- generated by doc/tables.py: end -->

The datasheet, doc/datasheet.md, gives the electrical characteristics from the same run with their typical
figures at tt, and the typical performance curves.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. The row that it names must
pass on the design and fail on the copy.

| fault | slip | row that catches it |
|---|---|---|
| fault_logic_sequencer | the soft-start step compare loses its "- 1", so EN[2] to EN[7] come 5 clocks apart | logic_bench |
| fault_circuit_dead_time | the non-overlap clock's delay inverters take the NOR outputs ahead of the RC delay | nonoverlap |
| fault_circuit_model | the discharge switch takes the inverted DISCH, so it loads VOUT while the converter runs (the model bench at tt on a copy of commit acd0d90 with the patch read a standby current of 13.87 mA against 0.607 mA, and R_OUT 23.0% off the transistors', schematic with the extracted segment) | noload_current |
| fault_layout_segment | the metal1 tab from each main row of the drawn segment to its gate via stops 0.2 um short of the gate bus, which DRC allows, so the fingers' gates float | lvs of arosc_segment |

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, OpenVAF, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME), Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, Python 3.11 with numpy, pytest and
gdstk, and `signoff`, the sign-off command installed on the project's machines. matplotlib is needed only to
redraw the datasheet's curves, and KLayout's Python module ($PYTHON_EXE) only to redraw the segment's picture.
`signoff run` judges every row of the specification; only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Running

A typical-corner cold start, printing its figures (8.7 minutes with the build, on a fresh clone with an empty
HOME at commit 6098723, beside other runs on the same 8 cores):

```
make startup-tt
```

All tests and every sign-off configuration, as CI runs them (16.0 minutes and 109.2 CPU-minutes on 8 cores in
the run of f82302a above, printed on its last lines):

```
make test
```

`make layout` draws the segment (build/layout/arosc_seg_mid.gds) and writes its merged extracted netlist,
`make sizing` regenerates the switch sizing tables and prints the widths (see sizing/README.md),
`make supplies` runs the supply-ramp bench at tt and ff_cold with either supply first and with VDD18 held off
for 200 us after VIN (PD low and PD held high), `make sag` runs a VDD18 sag on the whole macro at ff_hot,
ff_cold and tt and prints the lowest CFB on the restart, `make vin-loss` and `make vin-dip` run VIN lost with
VDD18 up (whole macro) and VIN dips below its range (core), `make clock-stop` stops CLK for 20 us on the whole
macro at tt, and `make crossings` runs the phases, detector, vin_detect and por benches at the sf and fs
process crossings, cold and hot. Each prints its figures, and doc/design_notes.rst records them.
`make tolerance` runs each long bench at tt with the CI settings and with a tight reference (deck parameter
`reference=1`) and prints the two side by side, with each figure's difference as a share of its row's margin,
outside CI. Its last result is in doc/design_notes.rst.

The datasheet's figures come from the output folder of a sign-off run (build/signoff/arosc after `make test`).
`make curves CURVES_NAME="CI run of COMMIT"` redraws its curves from that folder, and
`python3 doc/tables.py --run build/signoff/arosc --name "CI run of COMMIT"` rewrites the results tables of this
file and of the datasheet. `make model-efficiency` runs the model bench at the five corners and a steady run at
1 mA, tt, and draws the model's efficiency from 1 to 100 mA with the transistor points beside it.
`make ripple-co` runs the steady bench at 100 mA, tt, with CO at 47, 100 and 220 nF.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block; arosc.spice is the macro |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches and their Python measurements |
| sizing/ | device tables and the switch sizing |
| layout/ | the gdstk script of the drawn segment, its picture, and the finger merge of its extraction |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds their inputs |
| doc/ | datasheet, its curves and the scripts that draw them and its tables, design review and design notes |

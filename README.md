# AROSC

AROSC is a 2:1 switched-capacitor step-down hard macro on SKY130 for the readout ASICs of a silicon tracker.
It takes the 3 V rail from the first-stage buck and delivers half of it to the front-end domain at up to
100 mA, with a power-down pin, a soft-started wake-up and a power-good flag. Four segmented thick-oxide switches
connect an external flying capacitor CF (2 uF) and output capacitor CO (100 nF) in two non-overlapping phases:
in phase 1 S1 and S3 place CF in series with the output, in phase 2 S2 and S4 place it in parallel.

```
 CLK --> non-overlap clock (VDD18) --> level shifters --> gated, tapered drivers (VIN) --> S1..S4, 8 segments each
 PD, POR, OKB --> sequencer RTL (VDD18) --> PRE, RUN, EN[7:0], DISCH, DONE --> level shifters, clock, discharge, PGOOD
 VDD18 --> replica level shifter (VIN) --> OKB, both phases off and the sequencer reset while VDD18 is too low
 CFT - CFB --> precharge comparator (VIN), latched --> CHARGED
 VIN, VDD18 --> VIN-valid and VDD18 level detectors --> POR
 VOUT --> res_high_po divider --> comparator (VIN) <-- VREF,  AND DONE --> PGOOD

        VIN --S1-- CFT ===CF=== CFB --S4-- GND
                    |            |
                    S2          S3
                    |            |
                    +--- VOUT ---+--- CO --- GND
```

The middle switches S2 and S3 are NMOS in deep n-well whose p-wells follow their lower terminal. Segment 1 of
each switch is a sixteenth of its width and segments 2 to 8 share the rest equally. After power-down is released
the sequencer precharges CF to 0.95 VIN/2 through segment 1 of S1 and S4, ended by a latched comparator across
CF, then starts the phases with phase 1 on a falling CLK edge and enables every further segment four clocks
after the one before, which bounds the inrush of a cold start. A VDD18 sag that the VIN-domain detector sees
stops the phases and resets the sequencer, so every restart goes through the precharge and the soft start.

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
| CLK | input | 1.8 V | 500 kHz, duty cycle 49% to 51% |
| PD | input | 1.8 V, high = power-down | asynchronous; VIN must be valid before PD falls |
| VREF | input | 0.75 V | power-good reference, gate load only |
| VOUT | output | VIN/2 | up to 100 mA |
| CFT, CFB | pads | | plates of CF |
| PGOOD | output | 1.8 V | rises at 1.100 V, falls at 1.070 V, low in power-down and until the soft start ends |

## Results

Every figure below is from transistor-level simulation in ngspice, in the `.ci/run` of 2026-12-21 on a clean
clone of main (commit 863c5db, 8 cores, empty HOME), which took 26.5 minutes. Segments 2 to 8 of S2 and S3 are
simulated from their extracted layout (Magic, capacitance only, parallel fingers merged, with the strap
resistance of the layout script as kit metal resistors); every other block is its schematic, with estimated
wire loads. signoff prints "met on the schematic" for every row of signoff/arosc.toml because of those other
blocks. The corners are tt (1.8 V, 3.0 V, 27 C), ss_cold (1.71 V, 2.5 V, -20 C), ss_hot (1.71 V, 2.5 V, 85 C),
ff_cold (1.89 V, 3.0 V, -20 C) and ff_hot (1.89 V, 3.0 V, 85 C). "Worst" is the worst corner and "Where"
names it. The rows from "highest Vout in a cold start" down are the project's own, from the reviews of the
plan and of the first circuit (doc/design_review.rst). The three rows missed are listed in signoff/pending, so
`signoff run signoff/arosc.toml` ended SIGNOFF OPEN; `signoff run signoff/arosc_segment.toml` ended SIGNOFF
PASS with zero DRC errors in Magic and KLayout, an LVS match and the output resistance met on the extracted
segment at every corner (0.262 to 0.391 ohm, worst at ss_hot), and every planted fault was caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout/Vin after start-up into 30 ohm, typical (transistors) | at least 0.48, at most 0.5 | 0.49475 |  | tt | 0.49475 | 0.49475 | met on the schematic |
| Vout/Vin after start-up into 30 ohm (transistors) | at least 0.48, at most 0.5 | 0.49567 |  | ff_cold | 0.49169 | 0.49567 | met on the schematic |
| cold start into 30 ohm to within 2% of final Vout (transistors) | at most 80 | 54.026 | us | ss_hot | 40.012 | 54.026 | met on the schematic |
| peak input current during cold start (transistors) | at most 700 | 436.12 | mA | ff_cold | 193.19 | 436.12 | met on the schematic |
| worst device voltage over its rating, cold start with both capacitors empty (transistors) | at most 100 | 99.9 | % | ff_cold | 91.21 | 99.9 | met on the schematic |
| Vout 50 us after power-down, no load (transistors) | at most 50 | 0.059489 | mV | ff_hot | 0.0021271 | 0.059489 | met on the schematic |
| largest turn-on gate voltage of any power switch in power-down (transistors) | at most 100 | 0.0029973 | mV | ff_cold | 0.0012796 | 0.0029973 | met on the schematic |
| power-down input current, 85 C, fast (transistors) | at most 5 | 3.0905 | uA | ff_hot | 3.0905 | 3.0905 | met on the schematic |
| worst device voltage over its rating, power-down entry and warm wake-up (transistors) | at most 100 | 99.86 | % | ff_cold | 91.49 | 99.86 | met on the schematic |
| output resistance at 100 mA, Vin 3.0 V (transistors; extracted segment once drawn) | at most 0.8 | 0.39109 | ohm | ss_hot iload=0.1 vin=3.0 | 0.26206 | 0.39109 | met on the schematic |
| efficiency at 100 mA, Vin 3.0 V (transistors) | at least 90 | 96.655 | % | ss_hot iload=0.1 vin=3.0 | 96.655 | 97.517 | met on the schematic |
| efficiency at 10 mA, Vin 3.0 V (transistors) | at least 75 | 88.341 | % | ff_hot iload=0.01 vin=3.0 | 88.341 | 88.934 | met on the schematic |
| Vout ripple peak-to-peak at 100 mA (transistors) | at most 90 | 72.685 | mV | ss_cold iload=0.1 vin=3.0 | 65.128 | 72.685 | met on the schematic |
| worst device voltage over its rating at 100 mA (transistors) | at most 100 | 98.38 | % | ff_hot iload=0.1 vin=3.0 | 89 | 98.38 | met on the schematic |
| no-load input current, Vin 3.0 V, 27 C (transistors) | at most 1.2 | 0.65481 | mA | tt iload=0 vin=3.0 | 0.65481 | 0.65481 | met on the schematic |
| efficiency at 100 mA, Vin 3.0 V, typical (transistors, stretch) | at least 94 | 97.151 | % | tt iload=0.1 vin=3.0 | 97.151 | 97.151 | met on the schematic (stretch) |
| least gap between one phase's switches turning off and the other's turning on (transistors) | at least 1 | 2.037 | ns | ff_hot | 2.037 | 7.521 | met on the schematic |
| power-good rising threshold on Vout (transistors) | at least 1.067, at most 1.133 | 1.0974 | V | ff_cold | 1.0974 | 1.1026 | met on the schematic |
| power-good rising threshold on Vout, 20 mismatch samples (transistors) | at least 1.067, at most 1.133 | 1.094 | V | tt sample 15 | 1.094 | 1.1046 | met on the schematic |
| power-good hysteresis on Vout (transistors) | at least 20, at most 40 | 23.799 | mV | ff_cold | 23.799 | 34.197 | met on the schematic |
| output resistance, model against transistors at the same corner | at most 10 | 3.146 | % | ff_cold | 2.69 | 3.146 | met on the schematic |
| Vout deviation on a 0 to 100 mA load step (model, stretch) | at most 100 | 38.557 | mV | ss_hot | 25.882 | 38.557 | met on the schematic (stretch) |
| self-checking sequencer bench failures (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs unknown after reset in Icarus (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate (routed sequencer) | at least 0 | 597.65 | ns | tt | 597.65 | 597.65 | met |
| worst hold slack, slow and fast corners, 5% derate (routed sequencer) | at least 0 | 0.211 | ns | tt | 0.211 | 0.211 | met |
| router violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| highest Vout in a cold start into 30 ohm, against the 1.95 V rating of 1.8 V devices on Vout (transistors) | at most 1.95 | 1.4971 | V | ff_cold | 1.237 | 1.4971 | met on the schematic |
| Vout ripple at 100 mA with CLK at its 49% and 51% duty-cycle limits (transistors) | at most 90 | 88.797 | mV | ss_cold duty=0.49 iload=0.1 vin=3.0 | 63.124 | 88.797 | met on the schematic |
| greatest gap between one phase's switches turning off and the other's turning on (transistors) | at most 15 | 8.03 | ns | ss_cold | 3.061 | 8.03 | met on the schematic |
| VDD18 at which the VIN-domain detector releases the phases, below the lowest VDD18 (transistors) | at most 1.71 | 1.3343 | V | ss_cold vin=3.0 | 1.0629 | 1.3343 | met on the schematic |
| detector release and assert levels above the VDD18 at which a level shifter's input flips its latch (transistors) | at least 0 | 238.72 | mV | ss_cold vin=2.5 | 238.72 | 414.76 | met on the schematic |
| detector margin over the level shifter, 20 mismatch samples (transistors) | at least 0 | 339.93 | mV | tt vin=3.0 sample 2 | 339.93 | 372.7 | met on the schematic |
| lowest OKB of a detector held in reset, which keeps both phases low (transistors) | at least 2 | 2.5 | V | ss_hot vin=2.5 | 2.5 | 3 | met on the schematic |
| VIN at which the VIN-valid detector releases the power-on reset, below the lowest VIN (transistors) | at most 2.5 | 2.1634 | V | ss_cold | 1.7414 | 2.1634 | met on the schematic |
| VIN at which the VIN-valid detector releases the power-on reset, 20 mismatch samples (transistors) | at most 2.5 | 1.9901 | V | tt sample 13 | 1.9414 | 1.9901 | met on the schematic |
| VDD18 at which the power-on reset's level detector releases on a slow ramp, below the lowest VDD18 (transistors) | at most 1.71 | 1.6233 | V | ff_cold | 1.2451 | 1.6233 | met on the schematic |
| power-on reset release level, 20 mismatch samples (transistors) | at most 1.71 | 1.4591 | V | tt sample 18 | 1.4357 | 1.4591 | met on the schematic |
| VDD18 at which the power-on reset asserts on a slow fall, while the sequencer's logic still works (transistors) | at least 0.9 | 0.97812 | V | ss_hot | 0.97812 | 1.5304 | met on the schematic |
| power-on reset assert level, 20 mismatch samples (transistors) | at least 0.9 | 1.1967 | V | tt sample 3 | 1.1967 | 1.3546 | met on the schematic |
| least dead time at the switch gates, 20 mismatch samples (transistors) | at least 1 | 4.038 | ns | tt sample 5 | 4.038 | 4.541 | met on the schematic |
| greatest dead time at the switch gates, 20 mismatch samples (transistors) | at most 15 | 5.164 | ns | tt sample 19 | 4.704 | 5.164 | met on the schematic |
| VIN-low output with VIN at 0 V and VDD18 up, which holds the power-on reset (transistors) | at least 1.5 | 1.71 | V | ss_cold | 1.71 | 1.89 | met on the schematic |
| lowest CFB in a cold start, which keeps S4's drain junction and the off S3 from conducting (transistors) | at least -300 | -196.27 | mV | ss_hot | -196.27 | -132.1 | met on the schematic |
| lowest CFB in power-down entry and warm wake-up (transistors) | at least -300 | -122.49 | mV | ss_hot | -122.49 | -85.631 | met on the schematic |
| lowest CFB at 100 mA (transistors) | at least -300 | -89.983 | mV | ff_cold iload=0.1 vin=2.5 | -89.983 | -71.595 | met on the schematic |
| largest forward voltage of a middle-switch p-well over its n+ terminals in a cold start (transistors) | at most 300 | 587.87 | mV | ss_cold | 378.27 | 587.87 | missed on the schematic |
| cold start into 30 ohm to within 2%, with a precharge's length of margin under the specification's 80 us (transistors) | at most 72 | 54.026 | us | ss_hot | 40.012 | 54.026 | met on the schematic |
| worst device voltage over its rating in a cold start, with 1% of margin (transistors) | at most 99 | 99.9 | % | ff_cold | 91.21 | 99.9 | missed on the schematic |
| worst device voltage over its rating in power-down and wake-up, with 1% of margin (transistors) | at most 99 | 99.86 | % | ff_cold | 91.49 | 99.86 | missed on the schematic |
| worst device voltage over its rating at 100 mA, with 1% of margin (transistors) | at most 99 | 98.38 | % | ff_hot iload=0.1 vin=3.0 | 89 | 98.38 | met on the schematic |
| voltage across CF at which the precharge comparator trips, over VIN/2 (transistors) | at least 0.9, at most 0.98 | 0.93156 |  | ff_cold | 0.93156 | 0.93962 | met on the schematic |
| precharge comparator trip over VIN/2, 20 mismatch samples (transistors) | at least 0.9, at most 0.98 | 0.91824 |  | tt sample 11 | 0.91824 | 0.94794 | met on the schematic |
| rises of CHARGED in one precharge, the trip held until PRE falls (transistors) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| highest RUN once OKB has been asserted for 300 ns, VDD18 sag to 1.0 V (transistors, sequencer RTL) | at most 0.1 | 1.133e-07 | V | ff_hot | 5.1498e-08 | 1.133e-07 | met on the schematic |
| highest PRE, RUN, EN[7:0] or DONE once OKB has been asserted for 300 ns, VDD18 sag to 1.0 V (transistors, sequencer RTL) | at most 0.1 | 1.133e-07 | V | ff_hot | 5.1498e-08 | 1.133e-07 | met on the schematic |
| precharge between OKB's release and EN[0] rising again after a VDD18 sag (transistors, sequencer RTL) | at least 2 | 4.0301 | us | tt | 4.0301 | 5.8101 | met on the schematic |
| EN[1] after EN[0] on the restart after a VDD18 sag, one four-clock step (transistors, sequencer RTL) | at least 7, at most 9 | 7.9999 | us | tt | 7.9999 | 8 | met on the schematic |
| lowest CFB in the first phases after a precharge, segment 1 alone into an empty CO (transistors) | at least -300 | -205.41 | mV | ss_hot | -205.41 | -149.56 | met on the schematic |

Typical-corner figures of the same run:

| figure | tt | bench |
|---|---|---|
| R_OUT, VIN 3.0 V, 100 mA | 0.318 ohm | steady |
| efficiency at 100 mA and at 10 mA, VIN 3.0 V | 97.2% and 88.7% | steady |
| ripple at 100 mA, VIN 3.0 V, CLK duty 50%, 49%, 51% | 69.5, 85.7, 68.9 mV | steady |
| no-load input current, VIN plus VDD18 | 0.655 mA | steady |
| cold start: VOUT/VIN, settling to 2%, peak input current, peak VOUT | 0.4947, 44.0 us, 369 mA, 1.49 V | startup |
| lowest CFB: cold start, power-down and wake-up, 100 mA | -160, -102, -79 mV | startup, powerdown, steady |
| dead time at the switch gates, least and greatest | 4.3 and 5.0 ns | phases |
| precharge comparator trip, over VIN/2 | 0.934 | precharge |
| power-good rising threshold, hysteresis | 1.0995 V, 28.1 mV | pgood |
| power-on reset release and assert on a slow ramp | 1.446 V and 1.321 V | por |
| worst device voltage over its rating (start-up, power-down, steady) | 95.7%, 95.7%, 93.7% | startup, powerdown, steady |
| model R_OUT against transistors | 2.9% | model |

The averaged Verilog-A model's efficiency against load at tt, VIN 3.0 V, from the model with parameters taken from
block runs at that corner (`make model-efficiency`). The plot was made at commit f464fb5, before the changes of
the review of the first circuit, and has not been rebuilt since:

![model efficiency](doc/model_efficiency.png)

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project. The row that it names must
pass on the design and fail on the copy.

| fault | slip | row that catches it |
|---|---|---|
| fault_logic_sequencer | the soft-start step compare loses its "- 1", so EN[2] to EN[7] come 5 clocks apart | logic_bench |
| fault_circuit_dead_time | the non-overlap clock's delay inverters take the NOR outputs ahead of the RC delay | nonoverlap |
| fault_circuit_model | the discharge switch takes the inverted DISCH, so it loads VOUT while the converter runs (the model bench at tt read a standby current of 14.1 mA against 0.93 mA, schematic) | noload_current |
| fault_layout_segment | the metal1 tab from each main row of the drawn segment to its gate via stops 0.2 um short of the gate bus, which DRC allows, so the fingers' gates float | lvs of arosc_segment |

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, OpenVAF, OpenROAD with OpenROAD-flow-scripts
($FLOW_HOME), Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, Python 3.11 with numpy, pytest and
gdstk, and `signoff`, the sign-off command installed on the project's machines. matplotlib is needed only to
redraw the efficiency plot, and KLayout's Python module ($PYTHON_EXE) only to redraw the segment's picture. `signoff run` judges every row of the specification; only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Running

A typical-corner cold start, printing its figures:

```
make startup-tt
```

All tests and every sign-off configuration, as CI runs them (26.5 minutes on 8 cores in the run above):

```
make test
```

`make layout` draws the segment (build/layout/arosc_seg_mid.gds) and writes its merged extracted netlist,
`make sizing` regenerates the switch sizing tables and prints the widths (see sizing/README.md),
`make supplies` runs the supply-ramp bench once at the typical corner, `make sag` runs a VDD18 sag on the whole
macro at the typical corner, and `make crossings` runs the phases, detector, vin_detect and por benches at the
sf and fs process crossings, cold and hot.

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
| doc/ | design review and design notes |

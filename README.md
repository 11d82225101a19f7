# AROSC

AROSC is a 2:1 switched-capacitor step-down hard macro on SKY130 for the readout ASICs of a silicon tracker.
It takes the 3 V rail from the first-stage buck and delivers half of it to the front-end domain at up to
100 mA, with a power-down pin, a soft-started wake-up and a power-good flag. Four segmented thick-oxide switches
connect an external flying capacitor CF (2 uF) and output capacitor CO (100 nF) in two non-overlapping phases:
in phase 1 S1 and S3 place CF in series with the output, in phase 2 S2 and S4 place it in parallel.

```
 CLK --> non-overlap clock (VDD18) --> level shifters --> gated, tapered drivers (VIN) --> S1..S4, 8 segments each
 PD, POR --> sequencer RTL (VDD18) --> RUN, EN[7:0], DISCH, DONE --> level shifters, clock, discharge, PGOOD
 VOUT --> res_high_po divider --> comparator (VIN) <-- VREF,  AND DONE --> PGOOD

        VIN --S1-- CFT ===CF=== CFB --S4-- GND
                    |            |
                    S2          S3
                    |            |
                    +--- VOUT ---+--- CO --- GND
```

The middle switches S2 and S3 are NMOS in deep n-well whose p-wells follow their lower terminal. Segment 1 of
each switch is a sixteenth of its width and segments 2 to 8 share the rest equally. After power-down is released
the sequencer enables segment 1, segment 2 eight clocks later and every further segment four clocks after the one
before, which bounds the inrush of a cold start.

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

Every figure below is from transistor-level schematic simulation in ngspice (no layout is drawn yet), with the
leaf blocks as listed in signoff/arosc.toml and the benches in benches/. The table is signoff's own spec table
(build/signoff/arosc/spec/table.md) of the run named under it; "worst" is the worst corner.

RESULTS_TABLE

Typical-corner figures of the same run that the table does not show:

TYPICAL_TABLE

The averaged Verilog-A model's efficiency against load at tt, VIN 3.0 V, from the model with parameters taken from
block runs at that corner (`make model-efficiency`):

![model efficiency](doc/model_efficiency.png)

Items not yet built or not yet met are listed in signoff/pending, which CI prints.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Python 3.11 with numpy and pytest, and `signoff`, the sign-off
command installed on the project's machines. `signoff run` judges every row of the specification; only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Running

A typical-corner cold start, printing its figures:

```
make startup-tt
```

All tests and every sign-off configuration, as CI runs them:

```
make test
```

`make sizing` regenerates the switch sizing tables and prints the widths (see sizing/README.md), and
`make supplies` runs the supply-ramp bench once at the typical corner.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one hand-written subcircuit per block; arosc.spice is the macro |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice testbenches and their Python measurements |
| sizing/ | device tables and the switch sizing |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds their inputs |
| doc/ | design review and design notes |

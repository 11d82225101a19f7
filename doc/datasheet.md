# AROSC datasheet

AROSC is a 2:1 switched-capacitor step-down converter, delivered as a hard macro on SKY130 for the readout
ASICs of a silicon tracker. It converts a 2.5 to 3.0 V input rail to half of it at up to 100 mA for the
front-end domain, using an external flying capacitor CF and output capacitor CO. A power-down pin stops the
converter and discharges its output, and every start, cold or warm, goes through a precharge of CF and a soft
start of the power switches. A power-good flag reports the output level once the soft start has ended.

The figures in this datasheet come from transistor-level ngspice simulation. Segments 2 to 8 of the middle
switches are simulated from their extracted layout and every other block from its schematic with estimated
wire loads. Model figures come from the averaged Verilog-A model with parameters taken from block runs at the
same corner. Each table and plot names the run that produced it.

## Block diagram

```
                 +------------------------------------------------------------+
  CLK  --------->| input buffer --> non-overlap clock (VDD18) --> P1, P2      |
  PD   --------->| sequencer RTL (VDD18): PRE, RUN, EN[7:0], DISCH, DONE      |
  VDD18 -------->| power-on reset, VIN-valid and VDD18 detectors             |
                 | level shifters --> gated tapered drivers (VIN)             |
  VIN  ----------|--S1-- CFT ---------------------------------------- CFT ---|---- CF top plate
                 |        |                                                   |
                 |        S2                                                  |
                 |        |                                                   |
  VOUT <---------|--------+----------S3-- CFB --------------------- CFB ------|---- CF bottom plate
                 |                          |                                 |
                 |                          S4                                |
                 |                          |                                 |
  GND  ----------|--------------------------+                                 |
  VREF --------->| VOUT divider --> power-good comparator (VIN) AND DONE      |---> PGOOD
                 |  precharge comparator across CF --> CHARGED                |
                 |  clock watchdog (VDD18) --> VDD18 detector --> OKB         |
                 |  VOUT discharge, CF discharge, CFB clamp, p-well ties      |
                 +------------------------------------------------------------+
```

In phase 1 (CLK low) S1 and S3 place CF in series with the output, and in phase 2 (CLK high) S2 and S4 place
it in parallel with the output. S1 is a thick-oxide PMOS, S2 to S4 are thick-oxide NMOS, and S2 and S3 sit
in deep n-well with their p-wells following the lower of their two terminals. Each switch has eight segments.
Segment 1 is a sixteenth of the width and segments 2 to 8 share the rest equally.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VIN | supply | 2.5 to 3.0 V | converter input, power stage, drivers, comparators |
| VDD18 | supply | 1.71 to 1.89 V | clock generator, sequencer, level-shifter inputs |
| GND | supply | 0 V | power and signal ground |
| CLK | input, VDD18 | 0 / VDD18 | 500 kHz, duty cycle 49% to 51%, 2 ns edges; a level held for over 2.2 us resets the macro |
| PD | input, VDD18 | high = power-down | asynchronous, VIN must be valid before PD falls |
| VREF | input | 0.75 V | power-good reference, gate load only |
| VOUT | output | VIN/2 | up to 100 mA, connect CO here |
| CFT | analog | VOUT to VIN | top plate of CF |
| CFB | analog | GND to VOUT | bottom plate of CF |
| PGOOD | output, VDD18 | 0 / VDD18 | high when VOUT is above the power-good threshold and the soft start has ended |

## Absolute maximum ratings

Stresses beyond these values can damage the devices. They are the ratings that the sign-off stress check
holds every device terminal pair to, from the device ratings of the SKY130 PDK. The macro has been simulated
only within the recommended operating conditions.

| parameter | limit | bound by |
|---|---|---|
| VIN, CFT to GND | 5.5 V | gate oxide of the thick-oxide switches and drivers (5.5 V, any terminal to the gate) |
| VDD18, CLK, PD, PGOOD to GND | 1.95 V | 1.8 V devices of the clock generator, sequencer and output buffers |
| VOUT to GND | 1.95 V | the 1.8 V devices of the front-end domain that VOUT supplies |
| CFB to GND | -0.3 V minimum | junction of S4's drain and the off middle switch (the project's CFB rows) |
| drain to source, thick-oxide devices | 10.5 V | PDK device rating |

The stress rows of the electrical characteristics give the worst instantaneous terminal voltage of any device
over its rating in a cold start, in power-down entry and wake-up, and at 100 mA.

## Recommended operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 2.5 | 3.0 | 3.0 | V |
| VDD18 | 1.71 | 1.8 | 1.89 | V |
| load current | 0 | | 100 | mA |
| CLK frequency | | 500 | | kHz |
| CLK duty cycle | 49 | 50 | 51 | % |
| CLK and PD edges, through 50 ohm | | 2 | | ns |
| VREF | | 0.75 | | V |
| CF, with 50 mohm ESR | | 2 | | uF |
| CO, with 50 mohm ESR | | 100 | | nF |
| temperature | -20 | | 85 | C |
| VIN dip below 2.5 V while running | 1.9 | | | V |
| VIN rise on the return from a dip | | | 0.22 | V/us |

These are the conditions of the specification, with two of the design's own for a VIN dip, which the VIN-valid
detector rides through down to its falling level (1.65 to 2.09 V over the corners). While VIN is low, CF
follows VIN/2, so a fast return puts VIN less the discharged CF on VOUT. The vin_dip bench (core running,
VIN falling in 5 us and held 80 us at the dip, `make vin-dip` on the tree of d535ad3, schematic with
extracted segment) read the peak VOUT below. The deepest dip at each corner, in brackets, is 10 mV above its
VIN-valid falling level.

| dip | return | load | tt | ff_hot |
|---|---|---|---|---|
| 1.9 V | 5 us | none | 1.915 V | 1.913 V |
| 1.9 V | 1 us | none | 1.947 V | 1.960 V |
| 1.9 V | 5 us | 100 mA | 1.857 V | 1.855 V |
| 1.9 V | 1 us | 100 mA | 1.880 V | 1.895 V |
| 10 mV over the VIN-valid falling level | 5 us | none | 1.917 V (1.895 V) | 2.006 V (1.657 V) |
| 10 mV over the VIN-valid falling level | 1 us | none | 1.948 V (1.895 V) | 2.051 V (1.657 V) |
| 10 mV over the VIN-valid falling level | 5 us | 100 mA | 1.859 V (1.895 V) | 1.945 V (1.657 V) |
| 10 mV over the VIN-valid falling level | 1 us | 100 mA | 1.882 V (1.895 V) | 1.981 V (1.657 V) |

A dip to 1.9 V with a return of at least 5 us keeps VOUT under the 1.95 V rating of the 1.8 V devices on VOUT
at both corners. Deeper dips and faster returns are outside the recommended conditions.

The corners simulated are tt (tt, VDD18 1.8 V, VIN 3.0 V, 27 C), ss_cold (ss, 1.71 V, 2.5 V, -20 C), ss_hot (ss,
1.71 V, 2.5 V, 85 C), ff_cold (ff, 1.89 V, 3.0 V, -20 C) and ff_hot (ff, 1.89 V, 3.0 V, 85 C). The slow corners
take the high resistor and capacitor values of the PDK and the fast corners the low ones.

## Electrical characteristics

Minimum and maximum are over the five corners, and typical is the tt figure (two or more tt figures are given
as a range where the row runs at more than one condition). Rows run at one corner only say so. "Schematic with
extracted segment" means the whole core with segments 2 to 8 of S2 and S3 from their extracted layout.

<!-- generated by doc/tables.py from CI run of f82302a: begin -->

| parameter | conditions | min | typ | max | limit | unit | corners | source |
|---|---|---|---|---|---|---|---|---|
| **Output** | | | | | | | | |
| VOUT/VIN | after a cold start, 30 ohm load | 0.4917 | 0.4948 | 0.4957 | at least 0.48, at most 0.5 |  | all five | schematic with extracted segment |
| output resistance | 100 mA, VIN 3.0 V | 0.2613 | 0.3173 | 0.3904 | at most 0.8 | ohm | all five | schematic with extracted segment |
| efficiency | 100 mA, VIN 3.0 V | 96.26 | 96.76 | 97.03 | at least 90 | % | all five | schematic with extracted segment |
| efficiency | 10 mA, VIN 3.0 V | 88.7 | 88.99 | 89.21 | at least 75 | % | all five | schematic with extracted segment |
| output ripple, peak to peak | 100 mA, VIN 2.5 and 3.0 V, CLK duty 50% | 55.72 | 58.21 to 61.99 | 64.83 | at most 90 | mV | all five | schematic with extracted segment |
| output ripple, peak to peak | 100 mA, VIN 2.5 and 3.0 V, CLK duty 49% and 51% | 64.13 | 68.03 to 80.5 | 83.35 | at most 90 | mV | all five | schematic with extracted segment |
| no-load input current, VIN and VDD18 | VIN 3.0 V, 27 C | 0.611 | 0.611 | 0.611 | at most 1.2 | mA | tt | schematic with extracted segment |
| **Cold start** | | | | | | | | |
| settling to within 2% of final VOUT | from PD falling, both capacitors empty, 30 ohm | 40.01 | 44.01 | 55.02 | at most 80 | us | all five | schematic with extracted segment |
| peak input current | cold start, 30 ohm | 202.4 | 369.7 | 437.5 | at most 700 | mA | all five | schematic with extracted segment |
| peak VOUT | cold start, 30 ohm | 1.237 | 1.494 | 1.497 | at most 1.95 | V | all five | schematic with extracted segment |
| lowest CFB | cold start into 30 ohm | -196.8 | -158.9 | -128.9 | at least -300 | mV | all five | schematic with extracted segment |
| middle-switch p-well forward voltage | cold start into 30 ohm | 140 | 148.6 | 192.1 | at most 300 | mV | all five | schematic with extracted segment |
| **Power-down** | | | | | | | | |
| VOUT 50 us after PD rises | no load | -1.427e-05 | -9.4e-06 | 3.219e-05 | at most 50 | mV | all five | schematic with extracted segment |
| largest power-switch gate drive | PD high | 0.02181 | 0.02385 | 0.02542 | at most 100 | mV | all five | schematic with extracted segment |
| input current | PD high, 85 C, ff | 3.203 | - | 3.203 | at most 5 | uA | ff_hot | schematic with extracted segment |
| **Clock and phases** | | | | | | | | |
| least dead time at the switch gates |  | 2.031 | 4.32 | 7.569 | at least 1 | ns | all five | schematic with extracted segment |
| greatest dead time at the switch gates |  | 3.051 | 4.98 | 7.983 | at most 15 | ns | all five | schematic with extracted segment |
| **Power-good and supervisors** | | | | | | | | |
| PGOOD rising threshold on VOUT | VREF 0.75 V | 1.097 | 1.1 | 1.103 | at least 1.067, at most 1.133 | V | all five | schematic |
| PGOOD hysteresis |  | 23.8 | 28.12 | 34.2 | at least 20, at most 40 | mV | all five | schematic |
| precharge end, voltage across CF over VIN/2 |  | 0.9315 | 0.9342 | 0.9397 | at least 0.9, at most 0.98 |  | all five | schematic |
| power-on reset release, VDD18 rising | slow ramp | 1.246 | 1.446 | 1.621 | at most 1.71 | V | all five | schematic |
| power-on reset assert, VDD18 falling | slow ramp | 1.08 | 1.346 | 1.55 | at least 0.9 | V | all five | schematic |
| VIN-valid release, VIN rising |  | 1.741 | 1.967 | 2.163 | at most 2.5 | V | all five | schematic |
| VDD18 detector release, VDD18 rising | VIN 2.5 and 3.0 V | 1.09 | 1.173 to 1.283 | 1.358 | at most 1.71 | V | all five | schematic |
| **Supply and clock states** | | | | | | | | |
| voltage across CF | VDD18 absent, VIN ramped to 3.0 V in 10 us | 0.0298 | 0.04467 | 0.07339 | at most 100 | mV | all five | schematic with extracted segment |
| VOUT | VDD18 absent, VIN ramped to 3.0 V in 10 us | 1.282 | 2.132 | 3.174 | at most 100 | mV | all five | schematic with extracted segment |
| clock watchdog trip after the last CLK edge | CLK held low and high | 2.17 | 2.999 to 3.039 | 4.147 | at least 1.354, at most 6 | us | all five | schematic |
| peak VOUT | CLK held low and high for 20 us, 100 mA | 1.188 | 1.444 to 1.445 | 1.45 | at most 1.95 | V | all five | schematic with extracted segment |
| lowest CFB | CLK held low and high for 20 us, 100 mA | -123.9 | -115 to -11.72 | -7.802 | at least -300 | mV | all five | schematic with extracted segment |
| **Device stress** | | | | | | | | |
| worst device voltage over its rating | cold start | 89.16 | 93.77 | 98.37 | at most 100 | % | all five | schematic with extracted segment |
| worst device voltage over its rating | power-down entry and wake-up | 89.12 | 93.74 | 98.35 | at most 100 | % | all five | schematic with extracted segment |
| worst device voltage over its rating | 100 mA, VIN 3.0 V | 89 | 93.74 | 98.58 | at most 100 | % | all five | schematic with extracted segment |
| **Model** | | | | | | | | |
| R_OUT, model against transistors | 100 mA, VIN 3.0 V | 2.426 | 2.584 | 2.776 | at most 10 | % | all five | model against schematic with extracted segment |
| efficiency, model against transistors | 10 mA, VIN 3.0 V | 0.001 | 0.046 | 0.05 | at most 1 | points | all five | model against schematic with extracted segment |
| VOUT deviation on a 0 to 100 mA step | model | 25.91 | 31.41 | 38.59 | at most 100 (stretch) | mV | all five | model |

<!-- generated by doc/tables.py: end -->

## Typical performance curves

Each plot is drawn by doc/curves.py from the output folder of the run named in its footer.

![efficiency against load](curve_efficiency.png)

![output resistance against VIN and corner](curve_rout.png)

![cold start at tt](curve_startup.png)

![power-down and wake-up at tt](curve_wakeup.png)

![0 to 100 mA load step, model](curve_loadstep.png)

![power-good thresholds](curve_pgood.png)

## Operation

### Start-up and soft start

While PD is high, or while the power-on reset holds, the sequencer keeps RUN, PRE and EN[7:0] low and DISCH
high. When PD falls, PRE rises at once and segment 1 of S1 and S4 charges CF from VIN. A comparator across CF
ends the precharge once CF reaches about 0.93 VIN/2. EN[0] then rises on the next CLK rising edge, RUN follows
on a falling edge so that phase 1 comes first, and EN[1] to EN[7] follow at intervals of four clocks (8 us).
DONE follows EN[7] and lets PGOOD rise. If the comparator does not answer, the precharge ends after 24 clocks.

In the cold start at tt (CI run of ea5f4c5, startup bench) PD fell at 2 us, EN[0] rose at 13 us after an
11 us precharge, EN[1] to EN[7] followed every 8 us up to 69 us, and PGOOD rose with DONE at 69.0 us. VOUT was
within 2% of its final value 44 us after PD fell (settling row for the other corners). The input current
peaked at 369 mA 24 ns after PD fell, as segment 1 of S1 and S4 began to charge the empty CF.

### Power-down and wake-up

When PD rises, RUN and every enable fall asynchronously, so every power switch is off. DISCH turns on the
discharge switch on VOUT, empties CF across its plates, clamps CFB to GND and ties the middle-switch p-wells
to GND. Each of these is driven both from OKB in the VIN domain and directly from DISCH on VDD18, so they hold
while VIN falls away. CF falls from VIN/2 with a time constant of about 5 us. When PD falls again the
sequencer goes through the precharge and the soft start as in a cold start. VIN must be valid before PD
falls.

In the powerdown bench at tt (CI run of f82302a, no load, schematic with extracted segment) PD rose at 10 us
and VOUT fell below 50 mV at 17.3 us. CF held 90 uV when PD fell at 60 us, so the wake-up was a cold start:
the input current peaked at 370 mA 22 ns after PD fell, and VOUT was back at 1.498 V at 100 us. PGOOD stays
low in this bench, because its 10 us run ahead of the power-down is shorter than the soft start.

### Supervisors

The power-on reset holds the sequencer while VDD18 is below its release level or while VIN is not yet valid.
A detector in the VIN domain, a replica of a level shifter's input, raises OKB when VDD18 sags below the level
at which the level shifters can still switch. A clock watchdog on VDD18 raises OKB too when CLK holds either
level for 2.2 to 4.1 us (watchdog bench, five corners), which is longer than the longest phase of either
ratio. While OKB is high the macro is in its reset state whatever its level shifters hold: both phases and
the precharge are off, CF is emptied across its plates, CFB is clamped, the p-wells are tied to GND and the
sequencer is reset. Every restart therefore goes through the precharge and the soft start. With VDD18 absent
OKB is high as soon as VIN is above about 1 V. The levels are in the electrical characteristics.

### Power-good

A res_high_po divider on VOUT feeds a hysteretic comparator on VIN against VREF. PGOOD is high when VOUT is
above the rising threshold and DONE is high, and falls when VOUT drops below the falling threshold (rising
threshold less the hysteresis). PGOOD is low in power-down and until the soft start has ended.

## Application information

### Flying and output capacitors

CF and CO were simulated as 2 uF and 100 nF, each with 50 mohm ESR. R_OUT follows the closed form of the
series-parallel 2:1 converter with CF, CO, the switches' total resistance R_T, the ESR of CO and the dead
time, which the averaged model carries. CF's ESR adds directly to R_T, so 50 mohm on CF adds about 50 mohm to
R_OUT against the 0.26 to 0.39 ohm of the design.

The ripple at VOUT comes from the charge that CF and CO exchange in each phase, from CO's ESR and from the dead
time, in which CO alone carries the load (about I_O T_C / 2(CF + CO) + I_O ESR_O + I_O t_dead / CO). CO sets
most of it, as the steady bench at tt shows (100 mA, VIN 3.0 V, CLK duty 50%, `make ripple-co` at commit
5757b16, schematic with extracted segment, worst of five settled cycles):

| CO | ripple, peak to peak | R_OUT | efficiency |
|---|---|---|---|
| 47 nF | 78.4 mV | 0.313 ohm | 96.78% |
| 100 nF | 62.2 mV | 0.317 ohm | 96.73% |
| 220 nF | 49.7 mV | 0.326 ohm | 96.66% |

A larger CO lowers the ripple and raises R_OUT slightly, as the closed form of R_OUT predicts through the ratio
CO/CF. The CLK duty cycle moves the ripple too. When phase 1 conducts longer than phase 2, CF must take back
in phase 1 the charge that it gave in phase 2, so VOUT sits higher in phase 2 by about
I_O (t_1 - t_2)/(2 CO), 20 mV at 100 mA and 49% duty with 100 nF. At tt and VIN 3.0 V the ripple reads 80.7 mV
at 49% and 71.0 mV at 51% against 62.1 mV at 50% (settled reference runs of `make tolerance` on the decks of
5757b16, schematic with extracted segment), and the slow corners add a few millivolts (ripple rows of the
electrical characteristics). CO must therefore be at least 100 nF with at most 50 mohm of ESR, and CLK must
hold 49% to 51%, to keep the 90 mV ripple of the specification.

## Not covered

- No noise figure is given. ngspice has no periodic noise analysis, and its devices are silent in transient.
- Only segments 2 to 8 of S2 and S3 are drawn and extracted. The rest of the macro is schematic with estimated
  wire loads.
- Mismatch was run with 20 fixed-seed samples at tt on the blocks where matching matters (power-good
  comparator, precharge comparator, dead time, detectors and power-on reset), not on the whole macro.
- VIN above 3.0 V, VDD18 outside 1.71 to 1.89 V and a 2 ms VDD18 ramp on the whole macro were not simulated.
- The cold-start rows of CFB and of the p-well forward voltage hold into 30 ohm, the startup bench's only
  load. A cold start into 100 mA was seen to take CFB below -0.3 V and the middle-switch p-wells over 300 mV
  above their n+ terminals at ss_hot (whole macro, schematic with the extracted segment, in a run that no
  bench of the project makes), in the first phase 2 after the precharge, when CF meets a CO that the load
  holds lower and the charge-sharing current flows up out of GND through S4. The 1.8 V devices and the
  thick-oxide gates stayed within their ratings in that run. That case fails and is open.
- With VIN first, or both supplies together, the middle-switch p-wells rise over their n+ terminals while VIN
  is under about 1 V, where no control has gate drive whatever VDD18 does: up to 572 mV with VIN ramped first
  and VDD18 absent (`make supplies` on the tree of d535ad3, ff_cold, 10 us ramp; 478 mV at tt), which does
  not ramp both together. With VDD18 first they stay at or under 240 mV. The case is open.
- VIN lost in 10 us while the converter runs at 100 mA returns up to 758 mA to VIN through S1 before the
  VIN-valid reset trips, with CFT up to 634 mV over VIN (`make vin-loss` on the tree of d535ad3, tt and
  ff_hot). In power-down, or with a 1 ms fall, CFT stays within 139 mV of VIN. The case is open.
- The rows that the design does not meet are listed in signoff/pending with their best figures.

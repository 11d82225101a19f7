Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding below is a concrete
failing case. The last column gives the run or test that covers it and its result so far, from schematic-level
ngspice runs. Results name the bench and corner; where a case is not yet covered the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test and result so far
   * - R1
     - Cold start into 30 ohm at ff, -20 C, 3.0 V: four clocks after EN[0] the open voltage across the enable
       step is still 1.35 to 1.57 V, so EN[1] draws 0.9 to 1.3 A against the 700 mA limit.
     - serious
     - Segment-1 path of at least 4.6 ohm at ff, -20 C, 3.0 V (S1 segment 1 at L = 1.2 um, 4.75 ohm by the
       sizing tables). EN[0] is held eight clocks, later steps four.
     - startup bench at every corner, printing the peak in each enable window and VCF at each enable edge.
       With eight clocks of segment 1 the first design read 750 mA at tt and 733 mA at ff_hot after EN[1]
       (VCF 0.86 V at that edge). CF is now precharged to VIN/2 before the phases start (see R13), and the
       peak reads 288 to 458 mA over the four corners. The ff, -20 C crossing run is not made yet.
   * - R2
     - A fixed well tie of the middle switches forward-biases an n+ junction in a cold start, and the junction
       is the emitter of a vertical npn to VIN.
     - serious
     - Each middle-switch well follows its lower terminal through two cross-coupled 60 um selector devices.
       The schematic carries an area-scaled npn_05v5 on each n+ diffusion and the deep n-well diode.
     - startup bench prints well_forward_mv: 483 to 753 mV over the four corners, for a few nanoseconds at
       the first phase 2 after the precharge, when VOUT rises quickly and S3's drain junction lifts its well
       before the selector pulls it back. Still open: a stronger selector or a slower first edge. The npn
       collector current is not printed yet.
   * - R3
     - Nothing resets the sequencer or defines the level shifters while a supply ramps.
     - serious
     - Power-on reset on VDD18 with a level detector, joined with PD, and held while VIN is below its valid
       level. A VIN-domain VDD18 detector forces both phase lines off.
     - supplies bench (make target, not a locked row): with VDD18 first at tt the input current peaked at
       458 mA, as in a cold start (1.01 A before the VIN-valid reset). vin_detect bench at every corner (rows
       vin_valid_level and vin_valid_fail_safe): the reset is released at VIN 1.74 to 2.16 V. Details in the
       design notes.
   * - R4
     - Dead time with a floor and no ceiling, and a ripple budget without the dead-time droop.
     - serious
     - Delays set by res_high_po and a MIM capacitor (about 11 ns RC). Ripple budget with three terms.
     - phases bench at every corner prints dead_ns and dead_max_ns (1.9 ns at ff_hot to 8.9 ns at
       ss_cold). The project's own row nonoverlap_max holds the 15 ns ceiling.
   * - R5
     - Power-good tap centred the hysteresis on 1.10 V, and the 1.8 V input pair had too little area and
       headroom.
     - serious
     - Tap 0.6909 from 29 equal units, comparator on VIN with 80 um2 thick-oxide inputs, PGOOD gated by DONE.
     - pgood bench at every corner and 20 mismatch samples at tt.
   * - R6
     - The closed-form R_OUT took one phase's resistance.
     - serious
     - R_T is the mean of the two phases, each switch at its own drive.
     - sizing script prints both phases and R_OUT per corner. The model bench is not built yet.
   * - R7
     - A VDD18 of 1.95 V at ff left no margin for edge overshoot on 1.8 V devices.
     - serious
     - VDD18 within 5% (1.89 V at ff_hot). stress_pct stays instantaneous.
     - stress_pct of the startup, powerdown and steady benches, computed over every kit device.
   * - R8
     - Middle switches sized cold, where their on-resistance is lower.
     - minor
     - Sized at ss, 85 C (the sizing tables give 1.18 times the cold value).
     - steady bench at ss_hot.
   * - R9
     - rout_ohm divides by zero in the no-load run.
     - minor
     - rout_ohm is printed only where iload > 0.
     - steady bench at iload = 0, tt (prints no rout_ohm).
   * - R10
     - The sizing objective left out the drivers' charge and the no-load limit.
     - minor
     - Driver charge counted at 1.4 times, widths held to 0.9 mA predicted.
     - sizing prints 0.90 mA; the steady no-load run at tt reads 0.69 mA.
   * - R11
     - C-only extraction leaves out the segment's strap resistance and the deep n-well diode.
     - minor
     - The layout script computes the strap resistance from the drawn geometry and the sheet and contact
       resistances of Magic's sky130A technology file (31.8 mohm on the a side, 31.5 mohm on the b side, of
       which 17 mohm is contact), and the slice carries it as kit metal4 resistors. The deep n-well diode and
       the npn stay in the level above, sized from the drawn deep n-well and n+ areas.
     - steady bench at tt, VIN 3.0 V, 100 mA: R_OUT 0.3132 ohm on the schematic without straps, 0.3130 ohm
       with the extracted segment without straps, 0.3175 ohm with the extracted segment and the straps.
   * - R12
     - CI time underestimated.
     - minor
     - Long benches first, start-up and power-down runs of 100 us.
     - the CI run's own duration, printed at its end: the whole ``signoff run`` took 25 minutes on 8 cores
       (184 CPU-minutes), with the four 100 us start-up runs the longest at about 20 CPU-minutes each.

Second review
-------------

A second reading of the plan, again without simulation, gave five more cases. Each was taken to the shortest run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test and result so far
   * - R13
     - Cold start, VIN 3.0 V, both capacitors empty: the first phase 1 puts CF in series with the much smaller CO,
       so VOUT may overshoot the 1.95 V rating of the 1.8 V devices of the front-end domain for several clocks.
     - serious
     - CF is precharged to VIN/2 through segment 1 of S1 and S4 before the phases start, ended by a comparator
       on CFT that also opens the two switches itself. The project's own row coldstart_overshoot holds
       startup.vout_peak_v to 1.95 V at every corner.
     - startup bench: 1.84 V at tt and 1.90 V at ff_hot before the precharge, 1.24 to 1.52 V with it.
   * - R14
     - VDD18 rising from 0 with VIN up: the VDD18 detector releases the phases near one threshold, before the
       level shifters can overpower their latches, so S1 to S4 may conduct together for microseconds.
     - serious
     - The VIN-domain detector is a replica of one level shifter's input fight: the shifter's input device
       against its cross-coupled load held fully on, with the load five times stronger relative to the input
       than in the shifters. The shifted DISCH turns the replica off in reset, so power-down draws no current
       from it and OKB stays high. The power-on reset holds the sequencer until VDD18 is above about 1.4 V.
     - detector bench at every corner and VIN 2.5 and 3.0 V (rows detector_release, detector_margin,
       detector_margin_mismatch, detector_reset). A shifter's input flips its latch at 0.74 to 1.01 V, and the
       detector releases at 1.06 to 1.33 V. The case did not hold for the former detector, which released
       330 to 437 mV above the flip level on the same bench, but that level followed the NMOS alone.
   * - R15
     - A 2 ms VDD18 ramp: the sequencer leaves reset as soon as the logic works and enables every segment before
       the level shifters switch, so the first phase 1 meets empty capacitors through the full width.
     - serious
     - The power-on reset contains a VDD18 level detector with hysteresis (release 1.44 V at tt, 1.56 V at
       ss_cold, 1.24 V at ff_hot) and asserts again when VDD18 falls below it.
     - POR case decks with 10 us and 2 ms ramps. A fast fall re-asserts 100 to 150 mV late (open, in the design
       notes).
   * - R16
     - The dead time counted a middle switch as on only above VOUT plus a threshold, so S3 and S4 could conduct
       together while dead_ns still passed.
     - serious
     - deadtime.py counts S4 as on while its gate is more than 0.5 V above GND, S2 and S3 while the gate is
       more than 0.5 V above the lower of their two terminals (see R18), and S1 while its gate is more than
       0.5 V below VIN, on both edges.
     - phases bench; the measurement's tests include an overlap case and a terminal below ground.
   * - R17
     - Ripple depends on the CLK duty cycle, I_O (t1 - t2)/(2 CO), 0.5 mV per ns at 100 mA, and the port table
       gave no duty-cycle limit.
     - serious
     - CLK duty cycle specified as 49% to 51% (README port table). The project's own row ripple_duty runs the
       ripple at both limits.
     - steady bench at duty 0.49 and 0.51, VIN 2.5 V, 100 mA.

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
       See the results table in the README. The ff, -20 C crossing run is not made yet.
   * - R2
     - A fixed well tie of the middle switches forward-biases an n+ junction in a cold start, and the junction
       is the emitter of a vertical npn to VIN.
     - serious
     - Each middle-switch well follows its lower terminal through two cross-coupled 60 um selector devices.
       The schematic carries an area-scaled npn_05v5 on each n+ diffusion and the deep n-well diode.
     - startup bench prints well_forward_mv. The npn collector current is not printed yet.
   * - R3
     - Nothing resets the sequencer or defines the level shifters while a supply ramps.
     - serious
     - Power-on reset on VDD18 with a level detector, joined with PD. A VIN-domain VDD18 detector forces both
       phase lines off.
     - supplies bench (make target, not a locked row). Results in the design notes.
   * - R4
     - Dead time with a floor and no ceiling, and a ripple budget without the dead-time droop.
     - serious
     - Delays set by res_high_po and a MIM capacitor (about 11 ns RC). Ripple budget with three terms.
     - phases bench at every corner prints dead_ns and dead_max_ns (tt: 6.3 and 8.5 ns).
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
     - The layout script will compute the strap resistance; the diode and npn stay in the level above.
     - not built yet (the drawn segment is listed in signoff/pending).
   * - R12
     - CI time underestimated.
     - minor
     - Long benches first, start-up and power-down runs of 100 us.
     - the CI run's own duration, printed at its end.

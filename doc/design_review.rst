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

Review of the first circuit
---------------------------

The netlists and benches of the first whole circuit, which met every row at four corners, were read again to
find what the benches did not exercise, and the lock gained the corner ff_cold (ff, 1.89 V, -20 C, VIN 3.0 V,
low passives). Each case was taken to the shortest run that shows it. The figures before are from block runs
of that circuit; the figures after are from the CI run named in the README unless a block run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - R18
     - RUN rose just after a rising CLK edge, so phase 2 came first after the precharge and put CF (1.45 V)
       across the empty CO through segment 1 of S2 and S4. CFB fell to -661 mV (first_phase bench, tt).
     - serious
     - RUN rises on a falling CLK edge and drops over the next CLK high, so CO receives two phase 1 periods
       before the first phase 2. The precharge ends at 0.95 VIN/2. deadtime.py judges S2 and S3 against the
       lower of their two terminals. A clamp on DISCH holds CFB at ground in power-down, where the floating CF
       had followed VOUT down to -368 mV at ss_cold (powerdown bench).
     - rows first_phase_cfb, cfb_floor_startup, cfb_floor_powerdown and cfb_floor_steady (at least -300 mV)
       and well_forward (at most 300 mV). first_phase bench: -147 to -212 mV over the five corners. The
       well forward bias read 378 to 588 mV (start-up bench, five corners), from wells left floating at rest and
       the S3 p-well lagging each phase 1 to 2 edge. 1 Mohm well bleeders and a phase 2 tie of the S3 p-well to
       ground bring it to 141 to 191 mV (start-up bench, five corners, design notes "Well forward bias at the
       phase edges").
   * - R19
     - A VDD18 sag into the window between the VDD18 detector (OKB at 1.167 V at ff_hot) and the power-on reset
       (1.0 V) stopped the phases with RUN and EN[7:0] high, so the restart skipped the precharge and soft start
       (sag bench, ff_hot, sag to 1.13 V).
     - serious
     - OKB resets the sequencer through a thick-oxide inverter on VDD18. DISCH, which enables the detector,
       follows PD and the power-on reset alone.
     - sag bench at every corner: rows sag_run_stop and sag_outputs_stop (every sequencer output below 0.1 V
       once OKB has been asserted for 300 ns), sag_restart_precharge and sag_restart_soft_start. The
       whole-macro sag at tt (``make sag``) peaked at 463 mA on the restart, the soft start's own peak.
       Power-on reset levels in 20 mismatch samples (por bench): release 1.436 to 1.459 V, assert 1.197 to
       1.355 V.
   * - R20
     - The precharge comparator sensed CFT, which carries S1's drop, so it tripped at VCF 1.264 V at tt and
       then toggled, and the precharge ended on whichever clock sampled it high. Settling had under one clock
       of margin (78.0 us at ss_hot against 80 us).
     - serious
     - The comparator compares CFT/1.9 with VIN/4 + CFB/2, which trips at CFT - CFB = 0.95 VIN/2, and a latch
       holds its first trip. A second S1-sized path in the comparator cell halves the precharge. Steps stay
       four clocks apart.
     - precharge bench at every corner and 20 mismatch samples: rows precharge_trip and
       precharge_trip_mismatch (0.90 to 0.98 of VIN/2) and precharge_single_trip. Trip 0.932 to 0.940 of
       VIN/2 over the corners, 0.918 to 0.946 over the samples. Row coldstart_settle_margin holds settling to
       72 us.
   * - R21
     - ripple_duty ran at VIN 2.5 V only, and the two phases conducted unequally: phase 1 2.4 ns longer at
       ss_cold (phases bench). At ss_cold, VIN 3.0 V and 49% duty the ripple read 89.3 mV.
     - serious
     - ripple_duty runs at VIN 2.5 and 3.0 V. The RC delay ahead of phase 2 is a sixth shorter, which leaves
       1.0 ns between the phases at ss_cold and dead times of 7.6 to 8.0 ns.
     - steady bench at both VIN and duty limits at every corner. The bench reads 88.2 mV at ss_cold, VIN 3.0 V,
       49% duty in its 20 to 40 us window, and 82.8 mV after settling (open, in the design notes).
   * - R22
     - One parameterised middle-switch cell served two widths, hid its p-well and took 9.965 um fingers under
       the 10 um model-bin edge.
     - moderate
     - arosc_seg_mid (segments 2 to 8, with its last driver stage, the p-well as a pin) is drawn; segment 1's
       arosc_sw_mid_first stays schematic; the npn and deep n-well diode are in the slice. Fingers are 10 um.
     - arosc_segment configuration: zero DRC errors in Magic and KLayout, LVS match, output resistance with
       the extracted segment at every corner; the planted fault fault_layout_segment is caught by LVS.
   * - R23
     - At ff_cold the cold start and power-down read 100.46% and 100.43% of the rating: the non-overlap NOR's
       output q1 was kicked to 1.959 V. stress_pct at ff_hot had 2 mV of margin.
     - serious
     - The NOR's clock PMOS sits at the rail and RUNB at the output, and the stack nodes and RUNB carry
       100 fF. Every row runs at five corners.
     - clock block deck at ff_cold: the clock peaks 25 mV above VDD18 (62 mV before). Steady at ff_cold:
       98.4% (99.65% before). The cold start and power-down at the fast corners then read 99.3 to 99.9%, set by
       the inner node of the kit's output buffers. The sequencer's output buffers are now the macro's own, with
       a MiM capacitor on the inner node, and the cold start and power-down read 98.57% at ff_cold and 98.64%
       at ff_hot (start-up and powerdown benches), which meets the 99% rows.

Review of the signed-off 2:1 design and of its CI cost
------------------------------------------------------

The run logs of the CI run of c87af2c, in which every row was met at five corners, were read for what each
measurement reads, and the plan's CI budget for a second ratio was recomputed from the same run. The cases of
the 3:1 plan itself are not built yet and are not listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - R26
     - CI took 320 CPU-minutes and 45 minutes on 8 cores, so a 2-core machine would need over 160 minutes
       against CI's 120, before a second ratio adds rows.
     - serious
     - The whole-macro decks keep trtol 7 with xtrtol in spite of d_cosim, the cold start ends at 90 us, the
       steady bench starts at its settled voltages and runs 12.5 us, the phases bench runs 12.5 us with a
       20 ns step, and the model bench's runs start as the steady bench's, one run at 100 mA serving both the
       switch resistances and the transistors' output resistance. No row, corner, condition or sample count
       changed. CI prints each configuration's CPU time and its own.
     - The CI run of af0e394 on a clean clone printed 225.3 CPU-minutes in 32.1 minutes on 8 cores, against
       320 CPU-minutes and 45 minutes in the CI run of c87af2c on its own machine. The target of 190
       CPU-minutes and 30 minutes is not met (open). ``make tolerance`` compares every long bench at tt with a
       tight reference: no figure moves by a tenth of its margin (design notes, Tolerance study).
   * - R29
     - Each steady ripple figure was read at one phase edge of one cycle: the window's minimum and maximum fell
       on its first phase edge in every 50% and 49% run and on its last in every 51% run.
     - moderate
     - The bench prints each measured cycle's peak-to-peak and keeps the worst. The cause was a start away
       from the steady state, which decays with a time constant of about 9 us, and the bench now starts CF at
       its settled voltage (design notes, Steady bench started away from its steady state).
     - Steady bench, tt, VIN 3.0 V, 100 mA: the five cycles read 80.52 to 80.69 mV at 49% and 70.88 to
       70.92 mV at 51%, against 80.70 and 71.03 mV in the reference runs of 40.5 us. ss_cold, 49%: 83.27 to
       83.43 mV, 83.48 mV in a 60.5 us run, against 89.05 mV in the CI run of c87af2c.

Review of the supply and clock states
-------------------------------------

Every level shifter of the 2:1 netlists of 11f0d48 was traced to each gate that it reaches, with VDD18 absent,
low or sagging and VIN absent or low, and short runs of the whole macro or the core followed. A stopped clock
was added as a case of the same kind. The fixes give the macro one reset state, entered whenever VDD18 is too
low, the clock has stopped or the sequencer is in reset, and held while VIN falls away. In that state both
phases and the precharge are off, CF is emptied across its plates, CFB is clamped to ground and the
middle-switch p-wells are tied to ground.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test and result
   * - R32
     - VIN ramped to 3.0 V with VDD18, CLK and PD at 0 V (whole macro, tt, 11f0d48): CF held 1.82 V at 20 us and
       2.99 V at 60 us, because the PRE level shifter, unpowered, settled with PREH high and turned on
       segment 1 of S1 and S4 and the precharge PMOS. The next release then raised VOUT to 1.973 V.
     - serious
     - OKB, which is high whenever VDD18 is too low, holds the precharge switches off whatever the PRE
       shifter holds. OKB also empties CF across its plates through a 400 um switch and 1 ohm of poly and
       clamps CFB. The phases were already gated by OKB.
     - unpowered bench, every corner (CI run of f82302a): CF at most 0.074 mV and VOUT at most 3.2 mV (rows
       unpowered_cf and unpowered_vout). pre_shifter bench, 20 mismatch samples: the shifter settles with
       PREH high in 10 samples and low in 10, and the precharge gate stays at 35 uV in every one (row
       pre_shifter_unpowered).
   * - R33
     - sag_macro, VDD18 down to 1.10 V and back (whole macro, 11f0d48): the lowest CFB read -252 mV at
       ff_hot and -197 mV at ff_cold, 9 us after the restart began, lower than any cold start (-197 mV) or
       warm wake-up (-122 mV). During the detector's stop DISCH followed only PD and the power-on reset, so
       the CFB clamp was off while the load emptied CO and CF kept its charge.
     - moderate
     - The clamp and the OKB discharge of CF now hold through every stop that OKB forces, not only through
       PD and the power-on reset.
     - ``make sag``, whole macro, tree of d535ad3: the lowest CFB of the restart reads -178.8 mV at ff_hot
       and -129.3 mV at ff_cold with VDD18 down to 1.10 V, -179.5 mV at ff_hot with VDD18 down to 1.13 V
       (the detector stops the phases, the reset does not assert) and -160.3 mV at tt down to 1.0 V, each
       13 to 14 us after the release, in the restart's first phases as in a cold start. The well forward
       bias reads 140 to 167 mV. A shortened deck would have to keep the sag and the whole restart, so the
       figures stay in the design notes and are not a row.
   * - R34
     - Whole macro, PD high, VDD18 at its level, CF at VIN/2, VIN from 3.0 V to 0 in 10 us (11f0d48):
       CFT rose 862 mV over VIN at tt (844 mV at ff_hot), CFB fell to -625 mV (-602 mV), and 18 mA (85 mA)
       left the VIN pin through S1's drain junction. The shifted DISCH follows VIN, so the discharge and the
       clamp lost their drive as VIN fell, and nothing emptied CF.
     - serious
     - The discharge of CF, the CFB clamp, the VOUT discharge and the p-well ties also take DISCH from
       VDD18 directly through thick-oxide devices (3 ohm across CF), so the VIN-valid reset keeps them on
       while VIN falls.
     - ``make vin-loss``, whole macro, tree of d535ad3, VIN from 3.0 V to 0 with VDD18 up. In power-down, in
       10 us: CFT at most 139 mV over VIN at tt (130 mV at ff_hot), CFB at least -3.5 mV, 0.53 mA (0.47 mA)
       back out of the VIN pin and CF at 1 mV at the end; in 1 ms at tt every figure is under 0.1 mV or
       0.01 mA. Running at 100 mA, in 1 ms at tt: 127 mV, -91 mV and 0.71 mA. Running at 100 mA, in 10 us:
       the converter returns CF's and CO's charge through S1 before the VIN-valid reset trips, 629 mA at tt
       (758 mA at ff_hot) with CFT 634 mV (510 mV) over VIN and CFB at -172 mV (-218 mV). That case is
       listed in signoff/pending.
   * - R35
     - The VIN-valid detector falls at 1.65 to 2.09 V over the corners, so the core rides through a dip
       below the range while CF follows VIN/2. Core running, VIN held 50 us at 1.9 V and returned to 3.0 V
       in 5 us (11f0d48): VOUT peaked at 1.850 V (100 mA) and 1.898 V (10 mA) at tt, 1.856 and 1.895 V at
       ff_hot.
     - moderate
     - No circuit change. The datasheet states the VIN dip and return slew that the runs show the design
       tolerates, because a VIN-valid falling level just under 2.5 V at every corner is not within reach of
       the detector's spread (1.65 to 2.09 V).
     - ``make vin-dip``, core at tt and ff_hot, tree of d535ad3: with a dip to 1.9 V and a 5 us return VOUT
       peaked at 1.915 V (no load) and 1.857 V (100 mA) at tt, 1.913 and 1.855 V at ff_hot. A 1 us return
       without load read 1.947 V at tt and 1.960 V at ff_hot, and the deepest dip at ff_hot (1.657 V)
       2.006 V (5 us) and 2.051 V (1 us). The datasheet's recommended conditions are a dip to at least
       1.9 V and a return of at most 0.22 V/us. The cases past them are listed in signoff/pending.
   * - R36
     - The supplies bench started the second supply 1 us after the first and printed neither CF at the
       release, the lowest CFB nor the well forward bias.
     - minor
     - Lag and PD-hold parameters and those figures; the d_cosim bridges' fixed threshold is stated in the
       deck.
     - ``make supplies``, tt and ff_cold, tree of d535ad3: with either supply first over 10 and 100 us, and
       with VDD18 held at 0 V for 200 us after VIN (PD low and PD held high), VOUT peaks at 1.581 V at most,
       CF is under 21 uV at the release, the lowest CFB is -160 mV and stress reads 99.52% at most. The
       well forward bias is 140 to 240 mV with VDD18 first and 377 to 572 mV with VIN first. VIN first, or
       both supplies together, is listed in signoff/pending.
   * - R37
     - Core at tt, 100 mA, CLK held for 20 us: held low, CF charged to 2.45 V and the first phase 2 after the
       return lifted VOUT to 2.024 V with CFB at -471 mV; held high, VOUT reached 2.008 V.
     - serious
     - A clock watchdog on VDD18 (two RC timers, each emptied by one CLK level) turns off the detector's
       replica when CLK holds either level for 2.2 to 4.1 us, so OKB stops the phases, empties CF and
       resets the sequencer, and a returning clock restarts through the precharge and the soft start.
     - clock_stop bench, every corner, CLK held low and high for 20 us at 100 mA (CI run of f82302a): highest
       VOUT at most 1.451 V, lowest CFB at least -124 mV, and CF at most 0.70 VIN/2 when
       CLK returns (rows clock_stop_vout, clock_stop_cfb and clock_stop_restart). watchdog bench: trip
       after 2.17 to 4.15 us (row watchdog_trip). ``make clock-stop``, whole macro at tt, tree of d535ad3: the
       watchdog tripped 3.04 us (low) and 3.00 us (high) after the last edge, EN[0] rose again 6.0 and
       7.0 us after CLK returned, VOUT stayed at or under 1.487 V, and the lowest CFB, -262 mV, fell in the
       restart's first phase 2 at 100 mA.
   * - R38
     - The datasheet gave cold-start CFB and p-well figures, read into 30 ohm, for any load, and named VIN
       first but not both supplies together.
     - minor
     - Conditions read into 30 ohm; both cases stated open.
     - Documents only, no run.

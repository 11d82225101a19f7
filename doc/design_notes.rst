Design notes
============

Each entry records a failure met while building the first circuit: what failed, its cause and the fix.
Figures are schematic-level ngspice runs at the typical corner unless stated.

Power stage
-----------

Wide switches found no model
   A 7.7 mm switch written as one device stopped ngspice with "could not find a valid modelname".
   The kit bins the thick-oxide models on the total width, up to 1.01 mm.
   Each switch segment is now a set of equal parallel devices of at most 1 mm with 10 um fingers.

Subcircuit parameters named like the kit's
   Passing ``w={w/...}`` into the kit devices gave formula errors, because the kit's subcircuits evaluate
   their own ``w`` and ``l`` in the same scope. The switch cells take ``wt`` and ``lch`` instead.
   ngspice's expression parser has no ``round()``, so finger counts use ``floor(x+0.5)``.

Clock phase shorted to a gate line
   The first steady run settled at VOUT = -0.52 V with 100 mA load. The clock generator's phase output and
   the level-shifted phase line shared the node name ``p1`` inside the core, so the 1.8 V and 3 V phases were
   tied together and phase 1 never reached the switches. The clock outputs are now ``ck1`` and ``ck2``.

Deep n-well junction models
   The kit's parasitic ``diode_pw2dn`` and ``diode_ps2dn`` read 3.9 mA in reverse at 3 V and nothing in forward
   bias in ngspice, so the 5 V well diode ``diode_pw2nd_05v5`` stands in for the deep n-well to substrate junction.
   A separate p-well to deep n-well diode then made the time step collapse at the first phase edge. That junction
   is already the base-collector junction of the area-scaled npn on each well, so it is not drawn again.

Well selector too weak
   With 4 um selector devices the p-well of S2 lagged the drain at a phase edge, because the drain junction of a
   7.3 mm switch couples several pF into the well. The selector devices are 60 um each.

Testbenches
-----------

Steady-state operating point
   The steady run failed at its operating point with gate lines at mid-rail (1.85 V), because the cross-coupled
   clock gates and level shifters have no unique DC state while RUN is high. The bench now holds RUN low for the
   first 0.5 us, and starts with the supplies and the capacitors at their initial voltages (``uic``).
   The first version also charged the flying capacitor with the wrong plate at VIN/2, which drew 5 A at the
   operating point.

Start-up from ``uic``
   The whole-macro start-up with ``uic`` stopped 20 ps into the run, with every internal node at 0 V against
   settled supplies. PD is high at time zero, so the sequencer, the phases and every enable have a defined DC
   state, and the start-up bench begins from its operating point instead.

Start-up bench past its time-out
   The CI run of the previous version failed its specification check, and the part of its log that was kept
   does not name the row. The cold-start bench had taken 23 to 24 minutes at tt and ff_hot on 8 loaded cores
   against its 30-minute time-out, and two runs at tt here, one with the previous deck and one saving no
   device-internal nodes, were both stopped at 30 minutes. The whole-macro benches now have time-outs of 60
   minutes (startup, powerdown) and 40 minutes (steady). In the next CI run here the cold start took 25.8 minutes
   at tt and 26.4 minutes at ff_hot, and the whole ``.ci/run`` took 30 minutes. Saving no device-internal nodes
   (``.save nointernals``) did not shorten the run, and it also dropped the standard cells' inner nets
   (a_27_47#), which the stress measurement needs, so the benches save every node as before.

Raw files filled the CI disk
   A CI run of the drawn-segment version stopped after 13 minutes with no space left on the device. Each stress
   bench wrote every vector to its raw file: 1983 at the steady bench, 1620 of them the models' internal body
   nodes, 240 MB a steady run, 810 MB a cold start and 15 GB for the whole specification check. stress.py now
   prints an ngspice ``write`` command naming the rated devices' terminal nodes alone, read from the run's own
   netlist, and each stress bench sources it after its run: 363 vectors and 39 MB a steady run, 397 vectors at the
   cold start. The steady runs at tt read the same stress figures as before (93.70 to 93.92%).
   A first version redirected the command's output with ``>`` after ``shell``; ngspice takes that redirection for
   itself, so the file came out empty and the stress measurement found no raw file. stress.py now writes the
   file itself (``--out``).

Power-good comparator
---------------------

Ramp error
   With 4/10 loads and an 8/10 output sink the comparator took about 2.5 us to trip, which adds 1.25 mV at the
   bench's 0.5 mV/us ramp. Loads of 3/7.5 and a 2/5 sink bring it to 1.25 to 1.75 us.

Hysteresis spread
   2/5 loads doubled the hysteresis mismatch (sigma 2.1 mV) and 20 samples at ss_hot reached 41.6 mV.
   The 3/7.5 loads with a cross ratio of 1.24 keep the worst sample at 37.6 mV.

Poly resistor sheet
   res_high_po is about 325 ohm per square in the kit's models, not 2 kohm. The 1 Mohm bias resistor is
   1000 um long at 0.35 um and must be folded in layout.

Measures on expressions
   ``meas ... avg v(a)-v(b)`` is an ngspice error that voids the run. The difference is formed with ``let`` first.
   A ``meas`` named like a figure prints that figure a second time, so measures carry other names.

Sequencer and power-on reset
----------------------------

Path case in d_cosim
   ngspice folds the case of paths in model strings, so a ``$ROOT`` path to the Icarus image breaks in a clone
   whose path has capitals. The cell opens ``sequencer.vvp`` from the run folder, where the deck links it.

Missing image runs on
   With a missing or garbled image ngspice exits 0 and the outputs stay at 0, and with a missing file it sometimes
   hangs. The sequencer test fails on the loader's messages, on missing figures and on a time-out.

Model bins at ss
   pfet_01v8 of w = 0.42 and l = 15 to 20 is rejected by the ss models (negative Pclm). Pairs of l = 10 devices
   are used.

Detector held low
   A plain pfet pull-up in the power-on reset detector lost to leakage below 0.5 V, so POR fell while VDD18 was
   still that low. lvt pull-ups hold it.

Late re-assert (open)
   On a fast fall of VDD18 the power-on reset asserts 100 to 150 mV below its slow-fall level (1.26 V at tt,
   0.96 V at ff_hot), because the sense node carries the mirror's capacitance.

Power-good output stack over its rating
   The first whole start-up read stress_pct = 105% at tt: the stack node of the 1.8 V NOR that forms PGOOD was
   kicked to 2.05 V when the fast ``fail`` edge turned off the upper pfet while DONE held the lower one off.
   The gate order is swapped, so with DONE low the stack node rests at PGOOD (0 V) and is only kicked upward
   from there.

Repeated vector names
   ngspice writes every branch of a multi-output XSPICE bridge under the same name, so the raw-file reader
   refused the first whole-macro file. Repeated current names are kept under an index; a repeated node
   voltage still fails.

Cold-start peak at the first enable step
   The first whole start-up read iin_peak_ma = 750 at tt and 733 at ff_hot, against the 700 mA limit, in the
   window after EN[1] (VCF was still 0.86 V at that edge). CF gains only about twice CO's charge swing per
   clock from the series phase, so eight clocks of segment 1 leave most of VIN/2 to the following steps.
   The sequencer now precharges CF before the phases start: S1 and S4 of segment 1 close (PRE) until a
   comparator on CFT reports VIN/2, and the comparator itself opens them at the trip, so the sequencer's
   synchroniser latency cannot overcharge CF (the first version, without that, stopped at 1.74 V). With CF at
   VIN/2 the enable steps draw little, so the first step is back to four clocks. The same change keeps VOUT
   from overshooting in the first series phase (1.84 V at tt and 1.90 V at ff_hot before).

1.8 V devices over their rating
   stress_pct read 102% to 142% in the steady runs. The stack nodes of the clock generator's NOR gates were kicked
   above VDD18 by the clock edge (by 0.8 V while floating, and by 0.2 V through the series devices above them),
   and the phase outputs and the level shifters' input inverters were kicked by the Miller charge of the 10 um
   thick-oxide inputs, whose drains swing VIN. At ff_hot VDD18 is 1.89 V, which leaves 60 mV of rating.
   The fast input of each NOR is now the narrow device next to the output, with wide devices above it, the
   phase outputs have a fan-out of 2 and 4 um drivers, and the shifters' input inverters are 4 um.

Averaged model
--------------

Static switch resistance read low
   With one phase held on, S3 read 0.109 ohm at tt, against 0.127 to 0.139 ohm in operation, where it falls
   through phase 1. The model then missed the transistor output resistance by 7.8% at tt and 10.06% at ss_cold.
   The likely cause, not confirmed by probing the well, is body effect: while both terminals of S3 sit within a
   threshold of each other, the well selector leaves the well below the source. The model bench now takes each
   branch resistance pin to pin, wiring included, over each phase's gate-on intervals of loaded cycles, weighted
   by energy. The error is 3.0% to 3.4% at the four corners.

Load step read 0 mV
   Measures named ``vin`` and ``vout`` shadowed the node vectors of the written raw file, so the step read flat
   and passed. The measures are renamed, and a flat record now fails the bench.

Six printed digits
   ``echo $&x`` prints six significant digits, which hid the 0.1% check between the compiled model and the
   closed form. Figures are printed with ``numdgt=10``.

Sequencer bench
---------------

Falling-edge mutant passed
   The testbench first sampled at the falling clock edge in the same time step as the design, so a register moved
   to the wrong edge still read the old value. Checks now sample an eighth of a period after each edge.

Outputs X at time zero
   A reset input initialised in its declaration makes no edge, so the asynchronous reset never fires and the
   outputs stay X until the first clock edge. The reset testbench drives its inputs from an initial block, as a
   real driver would.

Level shifters and VDD18 detector
---------------------------------

Detector level set by the NMOS alone
   The first VIN-domain detector was the shifters' input device against 4 Mohm, degenerated by 1 Mohm. On the
   detector bench it released 330 to 437 mV above the VDD18 at which a shifter's input flips its latch, at the
   four corners, but its level did not depend on the PMOS load that sets the other half of the fight. The
   detector is now a replica of that fight with the load five times stronger. It releases at 1.06 to 1.33 V
   over the four corners and VIN 2.5 and 3.0 V (margin 238 to 415 mV), and at 1.13 and 1.44 V at sf and fs,
   -20 C, 3.0 V (margin 286 and 375 mV, detector bench, schematic, run outside CI). It draws 16 to 32 uA from
   VIN while the converter runs and nothing in power-down.

Power-down and supplies
-----------------------

Power-good output kicked below ground
   The first power-down runs read stress_pct = 105% at tt and ff_hot: when PD rises, DISCH pulls the comparator's
   VIN-domain output from 3 V to 0 in about 0.2 ns, and the gate-drain charge of the thick-oxide inverter that turns
   it into a 1.8 V level pulled its output to -0.27 V. A 128 fF MIM capacitor on that node, and 50 fF on DONE, its
   inverse and RUN (estimated route loads), hold those nodes inside the 1.8 V rating.

Start from an operating point with PD low
   A power-down bench that starts from its operating point with PD low leaves the power-on reset released, so the
   sequencer RTL never resets and every enable rises together. The bench holds PD high for the first 0.5 us.

VDD18 first with PD low
   With PD held low and VDD18 ramped before VIN, the sequencer left reset on the power-on reset alone, and the
   precharge comparator read "charged" while VIN was still near 0 V. The soft start then ran during the VIN ramp,
   and at tt the first enable step drew 1.01 A (10 us VIN ramp) and 0.85 A (100 us ramp), against the 700 mA
   input-current limit, and VOUT reached 1.93 V. The power-on reset watched VDD18 alone. It now also contains a
   VIN detector on VDD18, whose output empties the release-delay capacitor while VIN is low, so the reset is
   released 3 us after VIN becomes valid. In the detector a diode-connected thick PMOS from VIN into 5.6 Mohm
   drives a thick NMOS against a 0.3 uA pull-up to VDD18, so VIN at 0 V reads as low. The vin_detect bench
   (schematic, VIN ramped 0 to 3.0 V and back over 350 us, VDD18 at the corner's level) printed:

   =========  ============  ============  ===============  ====================
   corner     rising VIN    falling VIN   hysteresis (mV)  VIN current at 3.0 V
   =========  ============  ============  ===============  ====================
   tt         1.967 V       1.885 V       83               0.30 uA
   ss_cold    2.163 V       2.085 V       79               0.27 uA
   ss_hot     1.849 V       1.747 V       103              0.27 uA
   ff_hot     1.741 V       1.647 V       95               0.35 uA
   =========  ============  ============  ===============  ====================

   On the supplies bench at tt (VDD18 first, schematic) the reset was released at VIN = 2.97 V with the 10 us
   ramp and at 2.07 V with the 100 us ramp, where the precharge then ran on the rest of the ramp. Both runs read
   a peak input current of 458 mA at EN[7], VOUT at most 1.60 V (10 us) and 1.62 V (100 us), and stress_pct =
   95.9%, as in a cold start. The powerdown bench at ff_hot (schematic) read 3.28 uA. Note that while VDD18 is
   up and VIN is absent, VDD18 draws about 6 uA through the 280 kohm delay resistor into the discharge device.

Precharge comparator chatter
   With a 10 us VIN ramp the precharge comparator, which has no hysteresis, toggled 228 times between 33.4 and
   39.0 us while CF sat at VIN/2, switching segment 1 of S1 and S4 on and off until EN[0] rose. A weak PMOS that
   latched the comparator's first trip until PRE fell was tried. It ended the precharge at VCF 1.26 V instead of
   about 1.45 V at tt, because the comparator sees CFT, which sits above VCF by the charging current times the
   resistance of segment 1 of S4 and the ESR while the switches conduct. The cold start then settled in 68.0 us
   instead of 64.0 us at tt (startup bench, schematic), which would have eaten the 2 us of margin at ss_hot, so
   the latch was removed. The toggling finishes the charge in steps against that drop and stops when the
   sequencer leaves the precharge. CF stays at VIN/2 and no limit is broken, so the case is left open.

Review of the first circuit
---------------------------

The entries below come from the cases R18 to R23 of the design review. Runs are schematic-level ngspice runs
(block decks or the named bench) unless stated.

First phase 2 after the precharge
   With RUN rising just after a rising CLK edge, CF at 1.45 V was put straight across the empty CO through
   segment 1 of S2 and S4, and the first_phase bench at tt read CFB at -661 mV. RUN now rises on a falling CLK
   edge, so phase 1 leads, and drops over the next CLK high, so CO receives two phase 1 periods before the first
   phase 2.

Phase 1 first was not enough
   With RUN on the falling edge alone, CFB still reached -323 mV at ss_hot, because segment 1 alone fills CO
   to 0.59 V of its 1.25 V in one phase 1. The skipped first phase 2 and a precharge that ends at 0.95 VIN/2
   bring it to -212 mV (first_phase bench, ss_hot).

Well forward bias at the phase edges
   After the first-phase fix the cold start read 378 to 588 mV of forward bias from a middle-switch p-well to an
   n+ terminal, worst at ss_cold. Two causes added up. While both terminals of a middle switch sit at one voltage,
   as in reset and the precharge, both selectors are off and nothing holds the well. Its junction currents are
   then below ngspice's current tolerance, and the operating point left it 390 to 475 mV above its terminals at
   ss_cold. At the first phase 1 to 2 edge CFB fell by 1.2 V in 4 ns, and the p-well of S3 followed a fifth of
   the way until its selector, whose gate sits at VOUT, pulled it down. The well of a drawn segment carries
   42 pF, of which 28 pF is to the deep n-well (the base-collector junctions of the npn devices that model its
   n+ diffusions) and 4 pF to CFB. The well_edge case deck, the core at ss and -20 C from the end of the precharge
   to the first phase 2, read 578 mV.
   A 1 Mohm bleeder now holds each well at rest, to VOUT for S2 and to ground for S3. A 240 um substrate NMOS on
   the phase 2 line, the phase gate's p output, pulls the p-well of S3 to ground in every segment from just before
   S2 and S4 turn on until phase 2 ends, so in phase 2 the well sits between ground and CFB. The case deck reads
   127 to 195 mV over the five corners, and the cold start 141 to 191 mV (worst at ss_hot, where CFB reaches
   -196 mV).
   The same tie to CFB read 112 to 191 mV in the case deck but 365 mV (ff_cold) and 471 mV (ff_hot) in the cold
   start, because it first lifts the well to CFB, and with all eight segments enabled CFB falls in about 1 ns.
   The bleeders alone left 204 to 431 mV in the case deck. The deep n-well of S3 on CFT, which falls with CFB,
   read 82 to 137 mV in the case deck, but in the cold start the rise of CFT in the precharge lifted the well to
   570 mV, and the deep n-well's 77 pF to the substrate raised the peak input current at ss_cold from 230 to
   613 mA.
   The drawn segment does not contain the tie, which sits in the substrate and reaches the well through the
   well pin.

VDD18 sag with the sequencer running
   A sag to 1.13 V at ff_hot raised OKB at 1.168 V and stopped the phases, but the power-on reset never asserted,
   so RUN and EN[7:0] stayed high and all eight segments restarted without a precharge (sag bench). OKB now
   resets the sequencer through a thick-oxide inverter on VDD18, and DISCH, which enables the detector, follows
   PD and the power-on reset alone, since a detector disabled by its own stop would hold the reset for ever.

Precharge comparator sensing CFT
   The comparator sensed CFT, which carries the drop across S1, so at tt it first tripped at a VCF of 1.264 V
   and then toggled until PRE fell (precharge bench). It now compares CFT/1.9 with VIN/4 + CFB/2, which trips at
   CFT - CFB = 0.95 VIN/2, and a NAND latch holds the first trip, which also opens the precharge switches.

Precharge length set the cold start
   With the comparator fixed, settling at ss_hot was still 72.0 us, because segment 1's S1 took 25 us to charge
   CF. A second path of the same size inside the comparator cell halves the precharge (12.9 us at ss_hot), and
   the precharge peak at ff_cold is 436 mA (precharge bench).

Failed measure voided a block run
   The first precharge bench counted CHARGED rises with numbered meas statements, so the absent second rise
   failed its measure and signoff voided the run. The bench counts rises from the waveform vector.

Port nets are named in the level above
   The whole-macro sag deck probed v(xdut.xcore.okb) and found no vector, because a net on a subcircuit port
   takes the name of the level above. The deck probes v(xdut.okb).

Clock NOR output over its rating
   At ff and -20 C a NOR output of the non-overlap clock reached 1.959 V in a cold start, above the 1.95 V
   rating, because the clock's PMOS at the output and stack nodes left floating high were kicked through gate
   capacitance by fast input edges (clock_kick case deck). The clock PMOS sits at the rail and RUNB at the
   output, and each stack node and RUNB carry 100 fF, so the clock block peaks 25 mV above VDD18 against
   62 mV before. The benches' 5 ns and 20 ns maximum steps under-resolve this kick: the case deck runs at 10 ps.

Kit buffer inner node over the margin
   With the clock fixed, the cold start and power-down at ff_cold and ff_hot read 99.3 to 99.9%, set by the
   inner node of the sequencer's sky130_fd_sc_hd__buf_2 output buffers, which the 100 ps edge of the d_cosim
   bridge kicked 57 mV above VDD18 through the input's gate-drain capacitance. In a block run at ff, -20 C and
   1.89 V every buffer of the kit tried (buf_1, buf_2, buf_4, buf_6, clkbuf_2) reached 1.945 to 1.976 V on such
   an edge. The output buffers are now the macro's own arosc_seq_buf, whose first stage is of minimum width and
   whose inner node carries a 50 fF MiM capacitor. That node peaks at 1.898 V on the bridge's edge and at
   1.900 V on a 35 ps edge (rating_buffer case deck, 97.5% against 99.9% with buf_2). The buffer is 0.7 to 1.2 ns
   slower than buf_2 at ss_cold with VDD18 at 1.71 V. Its PMOS are hvt, as in the kit's buffers, because with
   standard PMOS the twelve buffers raised the power-down current at ff_hot from 3.09 to 4.00 uA. The cold
   start and power-down read 98.57% at ff_cold and 98.64% at ff_hot, set by the clock NOR output q2.

   A buffer of thick-oxide devices on VDD18 was also tried. Its own nodes are rated 5.5 V, but its output stage
   lifted the enable line to 1.971 V as it switched, and a 50 fF MiM capacitor on the output was needed as well
   to hold that line at 1.911 V.

   The macro simulation runs the sequencer RTL through d_cosim, so the routed sequencer's flip-flops and the
   flow's clkdlybuf4s15_1 output port buffers are not in it. In a block run of that path at ff_cold (a dfrtp_1,
   a clkdlybuf4s15_1 with 10 fF of route, arosc_seq_buf and a level shifter), the port buffer's inner nodes
   reached 2.01 V and its output 1.933 V at the input of arosc_seq_buf. The kit's cell netlists carry no source
   or drain areas, so their inner nodes have no junction capacitance in these runs. The rating rows therefore
   cover the macro's own transistor-level blocks and not the kit's cells inside the sequencer.

Phases conducting unequally
   At ss_cold phase 1 conducted 2.4 ns longer than phase 2, and the dead time ahead of phase 2 was 1.6 ns
   longer, because S1 turns off one stage after S3. The RC delay ahead of phase 2 is a sixth shorter, which
   leaves 1.0 ns and dead times of 7.6 to 8.0 ns (phases bench, ss_cold).

Ripple read before the output settles (open)
   The steady bench measures ripple from 20 to 40 us, while the difference between the two phases' output
   levels is still settling from its initial conditions with a time constant of about 11 us. At ss_cold, VIN
   3.0 V and 49% duty the ripple reads 88.2 mV in that window and 82.8 mV from 80 to 100 us (steady bench
   copies of 100 us). The row is held in the 20 to 40 us window.

Power-down run stopped at ss, -20 C
   With the macro's own sequencer buffers and the well bleeders in place, the powerdown bench at ss_cold stopped
   on "timestep too small" at a CLK edge in power-down (59.0 us, then 41.0 us once the sequencer's outputs carried
   the 10 fF route load of the flow's constraints), each time on a node of the sequencer's output bridge. In
   power-down every switch is off and many nodes float on leakage. 1e12 ohm from every node to ground
   (``rshunt``) alone did not help, and with the kit's buf_2 buffers back in place the run stopped at 38.0 us
   as well. With the current tolerance at 0.1 nA (``abstol``) as well, the run completes with VOUT at
   0.0052 mV and 0.67 uA from VIN in power-down (powerdown bench at ss_cold, run beside the variants named).

Standby current read before CF settled
   The model bench took its standby current from 7 to 15 us of a no-load run and read 0.854 mA at tt, against
   0.655 mA from the steady bench's 20 to 40 us window, so the model's efficiency at 10 mA read about 3 points
   under the transistors'. A copy of the model bench's no-load run to 81 us read 1.270 mA over the first period,
   0.626 mA at 35 us and 0.607 mA from 57 us on, while the voltage across CF rose from 1.4948 V to 1.5008 V.
   It is the settling met in the ripple above: CO takes about twenty times CF's share of each phase's charge,
   so an error in CF's voltage decays with a time constant of about 10 us. The model bench now runs no load and
   10 mA for 40 periods and measures the last ten, and the steady bench runs loads under 50 mA to 80 us and
   measures the last 20 us. At tt the model then draws 0.607 mA from VIN, the steady bench reads 0.609 mA with
   VDD18, and the model's efficiency at 10 mA is 88.98% against 88.99% from the transistors (model and steady
   benches, schematic with the extracted segment).

Phases bench load below ground
   Once deadtime.py judged S2 and S3 against their lower terminal, the phases bench read dead_ns of -1049 to
   -1807 ns, because its 100 mA current-source load pulled VOUT to -0.91 V while RUN was low for 3 us, which
   turned the off middle switches on against their gates at 0 V. The bench load is a resistor, and RUN comes
   back after a falling CLK edge as the sequencer brings it (4.25 ns at tt).

CF drifting below ground in power-down
   The new CFB row failed in the powerdown bench at ss_cold (-368 mV) and ff_cold (-326 mV) with every switch
   off. CF floats in power-down, and as the discharge switch empties CO its top plate is dragged down with VOUT
   through the junction capacitance of S2, so both plates fall by the same amount and CFB went below ground
   10 us after PD. A 10 um thick-oxide NMOS on DISCH holds CFB at ground in reset, as the discharge switch holds
   VOUT, and CF keeps its charge for the next wake-up.

Probe on a net that segment 1 lacks
   The cold start's well probe read the middle switches' terminals a2, b2, a3 and b3 inside every slice, and
   ngspice stopped at the measure of segment 1, whose schematic slice had no such nets, after the whole 100 us
   run. Segment 1 now carries straps scaled from the drawn segment by width, so its switch terminals have the
   same names.

Model bench on the new dead-time interface
   The model bench stopped with a TypeError after deadtime.py split the switch and phase intervals, because it
   called the old phase_intervals. It takes the switch intervals first, and its test vectors carry the middle
   switches' terminals.

Process crossings
-----------------

``make crossings`` runs the phases, detector, vin_detect and por benches at sf and fs, each at -20 and 85 C, with
VDD18 at 1.71 V and VIN at 2.5 V (schematic, no mismatch). The run of the design as committed with this note
gave:

=========  ===============  ======================  ============  ========================
crossing   dead time (ns)   detector margin (mV)    VIN valid     reset release / assert
=========  ===============  ======================  ============  ========================
sf_cold    6.08 to 6.45     200 (2.5 V), 286 (3 V)  2.057 V       1.620 V / 1.548 V
sf_hot     5.21 to 5.53     269, 360                1.741 V       1.263 V / 1.117 V
fs_cold    3.75 to 5.04     281, 375                2.129 V       1.566 V / 1.488 V
fs_hot     2.64 to 4.41     362, 460                1.821 V       1.215 V / 1.061 V
=========  ===============  ======================  ============  ========================

Power-on reset at fs, 85 C
   At fs and 85 C the power-on reset did not assert while VDD18 fell from 1.71 V to 0.5 V in 200 us, so the por
   bench's assert measure found nothing. The level detector did trip near 1.05 V, but its output (det) rose only
   to 0.80 V against a 1.05 V rail, because the slow PMOS pull-up chain works against the fast NMOS mirror and
   its hysteresis device at 85 C, and the Schmitt trigger after it needed more than that to switch. The Schmitt
   trigger's two series NMOS are three times the minimum width, which lowers its upper threshold at low supply.
   The por bench then asserts at 1.061 V at fs, 85 C and at 1.117 to 1.548 V at the other crossings, and the
   rows por_release, por_assert and their 20-sample mismatch rows hold at the five corners (release at most
   1.634 V, assert at least 1.050 V, por bench, schematic). The reset columns of the table above were rerun
   with this change, the other columns were not.

Layout
------

Via arrays lost to rounding
   The first extraction of the segment found 610 nets against 7, and Magic reported uncontacted taps. A cut
   array exactly one cut wide came out empty when floating-point rounding made its box slightly narrower than
   the cut, and the cut count now allows 1 nm of rounding.

Row taps against the p-well ring
   DRC found li.3 and licon.2 errors where the row p-tap strips meet the p-well ring. The strip contacts now stop
   short of the ring and both li shapes share one edge.

Gate tab short of the gate bus
   LVS found each main row's gates on a net of their own, apart from g. The met1 tab to the row's gate via
   stopped at the diffusion edge, 0.2 um from the gate bus, which is legal spacing that DRC passes, and the tab
   now overlaps the bus by 0.3 um. The planted layout fault is this slip.

Extracted fingers one by one
   Magic writes each of the 736 fingers as a device, 758 devices for the segment and about 10,600 for the
   fourteen drawn segments of the core. The steady run at tt with that netlist took 51.8 minutes against 1.9
   minutes on the schematic, and did not finish inside its 40-minute time-out. layout/merge_fingers.py merges
   parallel fingers into one device with m, keeping every junction area and Magic's capacitance, and that
   netlist ran in 2.4 minutes (0.3130 against 0.3132 ohm without straps). The configurations simulate the merged
   netlist through their ``extracted`` key, which signoff matches against the schematic.

Schematic junctions larger than the drawn ones
   Magic gives ad = 1.51 um2 and pd = 10.4 um a finger side, against 4.0 um2 and 8.8 um in the first schematic.
   The schematic cells carry the drawn figures, and the well junction cell takes the drawn deep n-well
   (10425 um2, 448 um) and n+ areas.

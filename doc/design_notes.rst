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

Precharge comparator chatter (open)
   With a 10 us VIN ramp the precharge comparator, which has no hysteresis, toggled 228 times between 33.4 and
   39.0 us while CF sat at VIN/2, switching segment 1 of S1 and S4 on and off until EN[0] rose. A weak PMOS that
   latched the comparator's first trip until PRE fell was tried. It ended the precharge at VCF 1.26 V instead of
   about 1.45 V at tt, because the comparator sees CFT, which sits above VCF by the charging current times the
   resistance of segment 1 of S4 and the ESR while the switches conduct. The cold start then settled in 68.0 us
   instead of 64.0 us at tt (startup bench, schematic), which would have eaten the 2 us of margin at ss_hot, so
   the latch was removed. The toggling finishes the charge in steps against that drop and stops when the
   sequencer leaves the precharge. CF stays at VIN/2 and no limit is broken, so the case is left open.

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

CF charged by a slow VIN ramp
   With VIN ramped first over 100 us and VDD18 still at 0 V, CF held 2.72 V at 100 us and 2.92 V at 110 us,
   and the start that followed raised VOUT to 1.973 V at tt, above the 1.95 V rating of the 1.8 V devices on
   VOUT (supplies bench, tree of c87af2c). The path was the precharge. With VDD18 absent the PRE level shifter
   settles by mismatch, and with PREH high it turned on segment 1 of S1 and S4 and the precharge PMOS, which
   nothing but PREH gated. The fix is in Supply and clock states, below.

Supply and clock states
-----------------------

The macro has one reset state. It is entered while OKB is high, which the VDD18 detector raises when VDD18 is
too low to flip the level shifters, when the clock watchdog sees no CLK edge, and in power-down. It is held
by DISCH on VDD18 while VIN falls away. In that state both phases and the precharge are off, CF is emptied
across its plates, CFB is clamped to ground, and the middle-switch p-wells are tied to ground. Each entry below
is a case from the review of the supply and clock states (design review, R32 to R37).

Precharge switched on with VDD18 absent
   The phases were gated by OKB, but the precharge switches were driven by the PRE level shifter alone. With
   VDD18 absent that shifter settles by mismatch, and in the 20 fixed-seed samples of the pre_shifter bench
   (tt, VIN ramped to 3.0 V in 10 us) it settled with PREH high in 10 samples and low in 10. In the whole
   macro it settled with PREH at 2.57 V at ss_hot and 2.94 V at ff_hot. OKB now pulls the precharge gate low
   through a third series and parallel pair, so the gate stays at 35 uV in every sample. During the VIN ramp,
   before OKB has risen, the gate reached 0.30 to 0.65 V, under the thick-oxide threshold. On the unpowered
   bench (VIN ramped to 3.0 V in 10 us, VDD18 absent, PD low and then high) CF stayed at or under 0.074 mV and
   VOUT at or under 3.2 mV at the five corners (CI run of f82302a, schematic with the extracted segment).

CF emptied across its plates
   Nothing emptied CF in power-down or in a stop, so CF kept VIN/2 through every reset, and any later
   release started with it. The CF discharge is a switch across CFT and CFB through 1 ohm of generic poly.
   A 400 um thick-oxide NMOS driven from OKB through a VIN buffer empties CF with a time constant of about
   16 us. A 2 mm NMOS driven from DISCH through thick-oxide inverters on VDD18 adds about 2 ohm, so CF falls
   under 0.4 V within the 10 us of a fast VIN loss. CFB has one 10 um clamp on each path. The OKB switch was
   first 200 um, and the clock_stop bench then read CF at 0.897 VIN/2 when CLK returned at ss_hot, against
   the row's 0.9. At 400 um it reads at most 0.70 VIN/2. Every wake-up is now a cold start (powerdown bench
   at tt: CF 0.24 mV at the wake-up against 1.51 V before), the lowest CFB of power-down and wake-up rose to
   -41 to -67 mV (-85 to -122 mV before), and the power-down current at ff_hot read 2.98 uA (3.00 uA before,
   runs of this change outside CI, schematic with the extracted segment). The p-well ties of the next entry
   raise it to 3.20 uA, against the 5 uA limit.

P-wells lifted by a VIN ramp
   The supplies bench prints the well forward bias over the whole run. With VDD18 first and a 10 us VIN ramp
   it read 546 mV at tt at the end of the ramp, while the cold start that followed read 149 mV at most. The
   deep n-well under each middle-switch p-well is on VIN, and the ramp couples about 8 uA into each well,
   which the 1 Mohm bleeder cannot carry. Each well now has two thick-oxide ties to ground, one on OKB's
   buffer and one on DISCH's. In reset every n+ terminal sits near ground, so the ties only reverse-bias the
   junctions.

   The first ties were 10 um each on both gates, and they pulled each well from VOUT to ground within tens of
   nanoseconds of entering reset. The wells' junctions took CFB with them: the sign-off run of 995299d
   (schematic with the extracted segment, outside CI) read the lowest CFB of power-down entry at -260.6 mV at
   ff_hot (-41 to -67 mV before the ties) and that of the clock_stop bench at -291.6 mV at ff_cold with CLK
   held high (-124 mV before). The DISCH tie now keeps 10 um, to carry the ramp's current, on a gate that
   rises through 1 Mohm into 1.25 pF of MIM, and the OKB tie is 0.5 um wide and 3 um long. The same cases
   then read -41.3 mV (powerdown, ff_hot) and -110.1 mV (clock_stop, ff_cold, CLK high), and the VDD18-first
   ramp at tt read 148 mV (runs of d535ad3 outside CI, schematic with the extracted segment).

   With VIN first, or both supplies together, the ties act only once VIN is above about 1 V, where the
   thick-oxide buffers start to work, and the ramp lifts the wells earlier. No tie can help there: a thick-oxide
   NMOS whose gate is at VIN carries 0.38 uA per 10 um at 0.4 V (tt, DC sweep), where the well already sits 0.3 V
   over VOUT, and the kit's native NMOS carries 265 uA per 10 um with its gate at its source, so it cannot be
   turned off while the converter runs. A bleeder small enough to carry 8 uA under 0.3 V (about 30 kohm) would
   draw about 200 uA from S3's wells while the converter runs. The figures are in Supply order and lag, below,
   and the case is listed in signoff/pending.

Clock watchdog
   The sequencer and the non-overlap clock run on CLK, so nothing noticed a missing edge, and the phase that
   CLK held stayed on. The watchdog is two RC timers on VDD18 (2.4 Mohm of res_high_po into 2 pF of MIM), one
   charged while CLK is low and one while it is high, each emptied by the other level. A NOR of the timers,
   clkok, turns off a series device in the VDD18 detector's replica, so OKB rises and stops the phases, empties
   CF and resets the sequencer. The watchdog bench reads a trip 2.17 to 4.15 us after the last edge at the
   five corners, against the longest 3:1 phase of 1.354 us, and 0.75 uA from VDD18 while CLK runs. DISCH cuts
   the timers' current, so power-down draws nothing from them. Two kicks were found in the first whole-macro
   runs. The detector's enable edge reached clkok through the series device's gate-drain capacitance and took
   it to 1.922 V at tt (98.6% of the 1.95 V rating), and the sharp buffered clock kicked the timers' inverter
   output to 1.844 V. 100 fF on clkok and 50 fF on the inverter output hold both, and the cold start at ff_hot
   reads 98.36% with its worst device back in the non-overlap NOR (startup bench, schematic).

Clock-stop bench
   The clock_stop bench starts the core settled at 100 mA into 15 ohm, holds CLK low or high for 20 us and
   ends 1.5 us after CLK returns, before the sequencer's synchroniser would release it. A 50 ns step limit
   read -267 mV lowest CFB at the trip with CLK held high, where every gate switched within one accepted
   11 ns step. At 10 ns and 5 ns the same case read -79.8 and -79.7 mV, and at 25 ns the final deck reads
   within 1.4 mV of 5 ns (tt, both levels), so the deck uses 25 ns. At the five corners it reads VOUT at most
   1.451 V, CFB at least -124 mV and CF at the return at most 0.70 VIN/2 (CI run of f82302a, schematic with
   the extracted segment).

Clock stop of the whole macro
   ``make clock-stop`` runs the whole macro at tt into 15 ohm, holds CLK low or high for 20 us once the soft
   start is done, and follows the restart for 40 us. With trtol 7 the run with CLK held low stopped at the
   watchdog's trip on "time reversal in Icarus Shim VPI", so this deck keeps the trtol of 1 that d_cosim sets.
   On the tree of d535ad3 (schematic with the extracted segment) the watchdog tripped 3.04 us (low) and
   3.00 us (high) after the last edge, CF held 0.757 V and 0.587 V when CLK returned, and EN[0] rose again
   6.0 and 7.0 us after the return, after a fresh precharge. VOUT stayed at or under its running level
   (1.487 V at most), the input current peaked at 349 and 355 mA, and stress read 94.02%. The lowest CFB,
   -262 mV in both runs, falls in the first phase 2 of the restart, 10 us after the return. It is the first
   phase of a cold start into 100 mA, which the specification's cold start into 30 ohm does not load so
   heavily: the first_phase bench reads -156 mV at tt with 30 ohm.

Restart after a VDD18 sag
   The restart after a sag read the lowest CFB of any state (R33): DISCH followed only PD and the power-on
   reset, so from the detector's stop until the reset asserted the CFB clamp was off, the load emptied CO and
   CF kept its charge, and the restart put CF across an empty CO. The clamp and the discharge of CF now
   follow OKB as well. ``make sag`` (whole macro, tree of d535ad3, schematic with the extracted segment) reads
   the lowest CFB at -178.8 mV at ff_hot and -129.3 mV at ff_cold with VDD18 down to 1.10 V (-252 and
   -197 mV before), -179.5 mV at ff_hot down to 1.13 V, where the detector stops the phases and the reset does
   not assert, and -160.3 mV at tt down to 1.0 V. Each falls 13 to 14 us after the release, in the
   restart's first phases, which now start from an emptied CF as a cold start does. At ff_hot OKB asserts at
   VDD18 = 1.200 V and the reset at the bottom of the sag; at ff_cold both assert together near 1.534 V, so
   ff_cold has no depth that the detector catches and the reset does not. The well forward bias reads 140 to
   167 mV over the whole run.

VIN lost while VDD18 is up
   In power-down with VDD18 up, a VIN loss left CF at VIN/2 with nothing to empty it, and the shifted DISCH,
   which follows VIN, took the discharge and the clamp off as VIN fell, so CFT stood over VIN and CFB under
   ground (R34). The discharge of CF, the CFB clamp, the VOUT discharge and the well ties now also take DISCH
   on VDD18 through thick-oxide buffers, and the VIN-valid reset raises DISCH as VIN goes. ``make vin-loss``
   (whole macro, VDD18 at its level, tree of d535ad3, schematic with the extracted segment) reads, in
   power-down with a 10 us fall, CFT at most 139 mV over VIN, CFB at least -3.5 mV and 0.53 mA back out of
   the VIN pin at tt and ff_hot (862 mV, -625 mV and 18 mA at tt before), and nothing over 0.1 mV with a
   1 ms fall. Running at 100 mA with a 1 ms fall it reads 127 mV, -91 mV and 0.71 mA. Running at 100 mA
   with a 10 us fall the converter, still switching until the VIN-valid reset trips at 1.82 V (tt) or
   1.58 V (ff_hot), returns the charge of CF and CO to VIN through S1: 629 mA at tt and 758 mA at ff_hot,
   with CFT 634 and 510 mV over VIN, which forward-biases S1's drain junction to its n-well on VIN. A
   2:1 stage returns charge whenever VIN falls under twice VOUT faster than the load empties CO, so the
   fix is a body for S1 that follows the higher of VIN and CFT, as the 3:1 plan draws for S5. It is not built
   yet, and the case is listed in signoff/pending. The 1 ms runs take about 610 (power-down) and 1480
   (running) CPU-seconds.

VIN dip below the range
   The VIN-valid detector falls at 1.65 to 2.09 V over the corners, so the core runs on through a dip below
   the range, and CF follows VIN/2 while VIN is low. When VIN returns, VOUT takes VIN less the discharged CF
   until the phases share the step, so the peak depends on the depth and on the return's slew. ``make
   vin-dip`` (core, all segments on, VIN falling in 5 us and held 80 us at the dip, tree of d535ad3,
   schematic with the extracted segment) read VCF 0.91 to 0.95 V at the step for a dip to 1.9 V, and VOUT
   peaks of 1.855 to 1.915 V with a 5 us return and 1.880 to 1.960 V with a 1 us return at tt and ff_hot.
   The deepest dips, 10 mV above the falling level (1.895 V at tt, 1.657 V at ff_hot), read up to 2.051 V
   at ff_hot without load, and the lowest CFB was -266 mV (ff_hot, 100 mA). A VIN-valid falling level just
   under 2.5 V at every corner, which a reset on every dip would need, is not within the detector's spread
   of 0.44 V while its release stays at most 2.5 V. The datasheet therefore states the dip (at least 1.9 V)
   and the return slew (at most 0.22 V/us) that keep VOUT under 1.95 V at both corners, and the deeper and
   faster cases are listed in signoff/pending.

Supply order and lag
   The supplies bench ramps either supply first over 10 or 100 us, with the second following 1 us or, as a
   lag, 200 us after the first has risen, and PD low or held high until 5 us after the second supply. The
   sequencer's d_cosim input bridges switch at half of the corner's VDD18, not of the node, so below about
   0.9 V of VDD18 the simulated logic is not the silicon's; the deck says so. ``make supplies`` (tt and
   ff_cold, tree of d535ad3, schematic with the extracted segment) reads in all twelve cases VOUT at most
   1.581 V (VDD18 first over 100 us at ff_cold), CF under 21 uV when the sequencer is released, the lowest
   CFB at -160 mV and stress at most 99.52%. Before the reset state of R32 the VIN-first 100 us ramp at tt
   read CF 2.92 V at 110 us and VOUT 1.973 V in the start that followed. The 99.52% is the POR's output stage at ff_cold as the
   reset releases in the 200 us lag with PD low, the POR node 51 mV under ground against VDD18. The well
   forward bias reads 140 to 240 mV with VDD18 first and 478 mV (tt) and 572 mV (ff_cold) with VIN first
   over 10 us, 381 and 377 mV over 100 us: with VIN first, or both supplies together, the wells rise while VIN
   is under about 1 V (P-wells lifted by a VIN ramp, above).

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

Ripple read before the output settles
   The steady bench measured ripple from 20 to 40 us, while the difference between the two phases' output
   levels was still settling from its initial conditions with a time constant of about 11 us. At ss_cold, VIN
   3.0 V and 49% duty the ripple read 88.2 mV in that window and 82.8 mV from 80 to 100 us (steady bench
   copies of 100 us). The bench now starts at the settled voltages (Steady bench started away from its steady
   state, under Sign-off cost).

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

Sign-off cost
-------------

The sign-off of the 2:1 converter took 320 CPU-minutes and 45 minutes on 8 cores in the CI run of c87af2c, of
which the 36 steady runs took 110, the five cold starts 57, the five power-down runs 32 and the 25 phases runs
29. The entries below record what made each bench dear and what its change moved. Every row keeps its
corners, conditions and sample counts. Figures are from runs beside other runs on the same 8 cores, so the CPU
times are higher than in CI, and each comparison was run on one tree with the old and the new deck.

Cost of the supply and clock states
   The clock watchdog, the CF discharge, the p-well ties and the precharge gating add 317 equations to the core
   (3565 against 3248 in the phases deck at tt, 995299d against 11f0d48), and that run took 35 to 45% more
   matrix-load time per run in single runs on this machine, whose run-to-run spread was as large (17.8 to 27.1 s
   for one deck). The new rows' benches (unpowered, pre_shifter, clock_stop and watchdog) of 995299d took 220
   CPU-seconds at every corner and sample, run alone. ``signoff run signoff/arosc.toml`` on 11f0d48 and on
   f82302a, run side by side on the same 8 cores, took 133.9 and 150.2 CPU-minutes: 12.2% more, about a third of
   it the new rows and the rest the existing benches on the larger core. CI of f82302a printed 109.2 CPU-minutes
   against 87.1 for 11f0d48 run alone on the same machine earlier the same day, when the unchanged segment
   configuration also took 5.0 against 4.4 CPU-minutes.

Transient tolerance forced by d_cosim
   Every deck that contains the sequencer holds its d_cosim, an XSPICE 'A' device, and ngspice then cuts trtol
   from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"). The startup, powerdown,
   sag, sag_macro and supplies decks set ``xtrtol=7`` before ``run``, which keeps the default. At tt the cold
   start read 368.70 mA of peak input current against 368.55 mA, -159.5 mV lowest CFB against -158.6 mV,
   149.2 mV well forward bias against 148.3 mV and the same settling (44.013 us), ratio (0.49475) and stress
   (93.80 against 93.81%). The enable-window peaks moved by at most 1.0% (190.7 against 188.8 mA after EN[1]).
   The power-down run read -98.3 mV lowest CFB against -100.3 mV, 93.77 against 93.81% stress and the same
   discharge, gate and standby figures to within 0.3%. The runs took 542 against 1071 CPU-seconds (cold start,
   which also stops at 90 us) and 369 against 616 CPU-seconds (power-down) (startup and powerdown benches at
   tt, the decks of c87af2c against the new ones, schematic with the extracted segment).

Cold start ends at 90 us
   The cold start ran to 100 us, although its figures are read earlier. PD falls at 2 us, EN[7] rises at
   69.0 us at tt and 73.0 us at ss_hot, and VOUT last leaves its 2% band at 46.0 us and 57.0 us. The run now
   ends at 90 us and takes its final value from 80 to 90 us, 7 us after EN[7] at ss_hot, where VOUT has
   settled after that step (1.22892 V from 75 to 77 us against 1.22903 V from 80 to 90 us). The last enable
   window ends with the run. An 80 us run would begin its final window before EN[7] at ss_hot, and moved the
   settling time there from 55.0 to 54.0 us. At ss_hot the 90 us run reads every figure of the 100 us run at
   the same trtol except the ratio (0.491693 against 0.491691) and the highest VOUT (1.23692 against 1.23708 V).
   That peak is the top of the ripple, which still rises by about 0.01 mV/us at the end of the run, not an
   overshoot. The power-down run keeps its 100 us, because its lowest CFB falls in the warm wake-up that ends
   the run (-98.3 mV at 69.0 us at tt) and every part of the run carries the stress reading (startup bench at
   tt and ss_hot, powerdown bench at tt, schematic with the extracted segment).

Steady bench started away from its steady state
   The steady bench started the VIN bypass capacitor with both plates at VIN, so it started empty and VIN read
   0.64 V at time zero, and CO carried the load alone while RUN was low for the first 0.5 us (50 nC at 100 mA).
   Both left CF tens of millivolts from its settled voltage. That error decays with a time constant of about
   9 us, because CO takes a twentieth of each phase's charge, so the 20 to 40 us window read an output that
   was still settling. In 100 us copies of the bench at tt, VIN 3.0 V and 100 mA, the ripple read 70.1 mV at
   50% duty in that window against 62.2 mV settled, about 87 mV at 49% against 80.7 mV, and 69.1 mV at 51%
   against 71.0 mV, because that run settled from below. The efficiency read 97.14% against 96.73% settled,
   because CF gave up its excess charge while it settled.

   Once settled, the output sits a step higher in phase 2 than in phase 1 whenever phase 1 conducts longer,
   because CF must take back in phase 1 what it gave in phase 2. The step is I_O (t_1 - t_2)/(2 CO), 20 mV at
   100 mA and 49% duty, and CF sits half of it above VIN/2. The bypass capacitor now starts charged, the load
   steps on with RUN, and CF starts at VIN/2 + I_O (1 - 2 d) T_C/(4 CO) plus the offsets that settled runs at
   tt read: 0.77 mV at no load, and -50 mV per ampere at VIN 3.0 V and -77 mV per ampere at 2.5 V, where the
   middle switches have less drive. The bench runs 12.5 us, lets three periods settle and measures the next
   three, each from the middle of phase 1, in place of 40 us (80 us under 50 mA) with the last 20 us measured.
   The model bench starts its runs the same way, measures the last three periods of 12.5 us in place of 40 and
   81 us, and takes the switch resistances and the transistors' output resistance and efficiency from one run
   at 100 mA in place of two. A version of 20.5 us, measuring five periods after five, read 83.43 mV of
   ripple, 0.31081 ohm and 96.813% at ss_cold, VIN 3.0 V, 100 mA and 49% duty, and a 60.5 us copy that
   measured its last five periods 83.48 mV, 0.31082 ohm and 96.821%. The CI run of c87af2c had read 89.05 mV
   there (steady bench, schematic with the extracted segment). Runs of 50.5 us from the start with -50 mV per
   ampere settled CF 2.6 mV lower at tt, VIN 2.5 V, 1.1 mV lower at ss_hot, 3.0 V and 3.8 mV lower at ss_hot,
   2.5 V, which gave the VIN term; the corners' own offsets are left to the three settling periods.

Ripple of each cycle
   The ripple was the window's peak-to-peak, and in the CI run of c87af2c its minimum and maximum fell on the
   first phase edge of the window in every 50% and 49% run and on the last one in every 51% run. The bench now
   prints the peak-to-peak of each measured cycle, from the middle of phase 1 to the next, and ripple_mv is the
   worst of them. In the CI run of af0e394 the three cycles of each 100 mA run differed by at most 0.84 mV
   (ff_hot, VIN 2.5 V, 49%, rising from 73.18 to 74.03 mV), by at most 0.35 mV at VIN 3.0 V, and by 0.013 mV
   in the run that sets ripple_duty (ss_cold, VIN 3.0 V, 49%, 83.29 mV), each under a tenth of its row's
   margin. At VIN 2.5 V the fast corners still rise and the slow ones at ss_cold still fall,
   because the offsets of CF's start come from tt. Settled, the duty limits read 80.7 and 71.0 mV at tt, VIN
   3.0 V, against 62.1 mV at 50% (reference runs of the tolerance study), so both limits raise the ripple and 49%
   raises it most.

Phases bench shortened
   The phases bench ran 16 us with a 2 ns maximum step, and most of its 10,265 time points at tt were set by the
   maximum step, not by the edges. RUN now drops at 4.5 us and returns at 8.01 us, still just after a falling CLK
   edge, so 12.5 us holds two edges of each direction before the drop and after the restart, and the maximum step
   is 20 ns. At tt dead_ns read 4.328, 4.320 and 4.316 ns and dead_max_ns 5.000, 4.998 and 5.002 ns with a 2, 10
   and 20 ns step. Against the old deck the new one with the 10 ns step read dead_ns 4.320 against 4.324 ns at tt
   and 2.052 against 2.044 ns at ff_hot, dead_max_ns 4.998 against 5.000 and 3.063 against 3.064 ns, in 85.7
   against 157.8 and 78.6 against 150.3 CPU-seconds. The deck now takes the 20 ns step, which saved another 8 CPU-
   seconds at tt. The planted dead-time fault still fails the shorter bench at tt (dead_ns -3.358 ns on a copy
   with the patch applied). Like the steady bench, the deck started its VIN bypass capacitor empty, and it now
   starts it charged (phases bench, schematic with the extracted segment).

Reference runs stopped at their first step
   The tolerance study's reference was to run with trtol 1 and reltol 1e-4 together. From the uic state the
   phases bench then stopped at 10 ps with "timestep too small", the steady bench at the edge of RUN
   (0.5 us, on the DIS source), and the cold start at 0.30 ns on the clock source. Each setting alone ran on.
   The phases bench therefore takes its first 20 ns at the default tolerances, then sets both and resumes. The
   same stop and resume aborted the steady bench and the cold start, so their references keep one of the two:
   the steady and model benches tighten reltol to 1e-4 with trtol 7, and the whole-macro benches keep the
   trtol of 1 that d_cosim forces with the default reltol, which are the settings of the CI run of c87af2c.
   Every reference also halves the maximum step and runs the earlier length.

Well bleeders in the simulation
   The sixteen 1 Mohm well bleeders are res_xhigh_po. A steady run at tt, VIN 3.0 V, 100 mA took 126.8
   CPU-seconds with them and 114.0 with ideal 1 Mohm resistors in their place, with the same figures to
   0.01 mV and 0.05% of stress. They cost a tenth of a steady run, and the circuit keeps them.

Whole-macro sag stopped on the recovery
   With ``xtrtol=7`` the whole-macro sag (``make sag``, tt) stopped at 133.0 us on "timestep too small" at the
   sequencer's output bridge, 2 ns after a rising CLK edge while VDD18 came back from 1.0 V. Copies of the deck
   ran past that point with trtol 3, and with trtol 7 together with the powerdown bench's 1e12 ohm from every
   node to ground and 0.1 nA current tolerance, which the deck now carries. The whole run then read OKB
   released and the precharge started again at 136.87 us, RUN at most 0.14 mV while OKB was asserted, VOUT at
   least -0.14 mV, and 332.6 mA of peak input current and 1.4941 V of peak VOUT in the recovery, in 840
   CPU-seconds (sag_macro bench at tt, schematic with the extracted segment). The deck of c87af2c, with
   trtol 1, was stopped unfinished after 43 CPU-minutes.

Tolerance study
   ``make tolerance`` runs each long bench at tt twice, with the CI settings (``reference=0``) and with the
   reference (``reference=1``): the steady bench at every condition that its rows read at tt, the startup,
   powerdown and model benches, and the phases bench without mismatch samples. doc/tolerance.py then prints
   every figure side by side, with the margin of the reference figure to the nearest limit of the rows that
   judge it at that condition, and the difference as a fraction of that margin, flagged from a tenth on. The
   references run the earlier length with half the maximum step, and with reltol 1e-4, trtol 1 or both as
   ngspice completes them (Reference runs stopped at their first step). The table below was written by
   doc/tolerance.py from the pairs of mk/tolerance.mk, each run with its own command on the decks of af0e394
   (schematic with the extracted segment). The reference runs of the steady, model and phases benches were
   made on the decks of 5757b16, whose reference settings and start are the same, except that the model bench's
   reference there took the switch resistances from a separate run of 13 us. The startup and powerdown pairs
   come from that tree too, whose decks are unchanged since. No figure is flagged. The largest fraction
   is 0.099 of the margin, the ripple at VIN 2.5 V and 49% duty: its three measured cycles still rise from
   75.98 to 76.40 mV while the reference's ten still fall from 77.62 to 77.34 mV, so that figure reads about
   1 mV under its settled value at tt.

   =====================================  ========================  ============  ============  ==========  ============  =========
   run                                    figure                    reference     CI            difference  margin at tt  of margin
   =====================================  ========================  ============  ============  ==========  ============  =========
   model tt                               dead_mean_ns              4.605         4.568         -0.037
   model tt                               eff_light_error_pt        0.001         0.028         +0.027      0.999         0.027
   model tt                               eff_light_model_pct       88.902        88.998        +0.096
   model tt                               eff_light_transistor_pct  88.903        89.026        +0.123
   model tt                               istandby18_ua             1.997         1.991         -0.006
   model tt                               istandby_ma               0.6114        0.6053        -0.0061
   model tt                               loadstep_mv               31.423        31.415        -0.008      68.58         0.000
   model tt                               r_s1_ohm                  0.1549        0.15501       +0.00011
   model tt                               r_s2_ohm                  0.10461       0.10471       +0.0001
   model tt                               r_s3_ohm                  0.14063       0.14051       -0.00012
   model tt                               r_s4_ohm                  0.0883        0.08812       -0.00018
   model tt                               rout_closed_ohm           0.30923       0.30915       -8e-05
   model tt                               rout_error_pct            2.574         2.578         +0.004      7.426         0.001
   model tt                               rout_model_ohm            0.30923       0.30915       -8e-05
   model tt                               rout_transistor_ohm       0.3174        0.31733       -7e-05
   model tt                               rt_ohm                    0.29423       0.29417       -6e-05
   phases tt                              dead_max_ns               5.011         4.963         -0.048      9.989         0.005
   phases tt                              dead_ns                   4.359         4.327         -0.032      3.359         0.010
   powerdown tt                           cfb_min_mv                -100.344      -98.3442      +2          199.7         0.010
   powerdown tt                           gate_on_mv                0.00289083    0.00289946    +8.63e-06   100           0.000
   powerdown tt                           iin_ua                    1.12706       1.12695       -0.00011
   powerdown tt                           stress_pct                93.81         93.77         -0.04       5.19          0.008
   powerdown tt                           vcf_wake_v                1.51279       1.51051       -0.00228
   powerdown tt                           vout_mv                   0.00530867    0.00530522    -3.45e-06   49.99         0.000
   powerdown tt                           vout_wake_min_v           -0.000288577  -0.000130543  +0.000158
   startup tt                             cfb_min_mv                -159.088      -159.521      -0.433      140.9         0.003
   startup tt                             iin_peak_en0_ma           166.506       166.318       -0.188
   startup tt                             iin_peak_en1_ma           188.37        190.733       +2.363
   startup tt                             iin_peak_en2_ma           227.85        228.942       +1.092
   startup tt                             iin_peak_en3_ma           256.456       259.217       +2.761
   startup tt                             iin_peak_en4_ma           279.221       280.36        +1.139
   startup tt                             iin_peak_en5_ma           298.235       299.755       +1.52
   startup tt                             iin_peak_en6_ma           316.049       318.233       +2.184
   startup tt                             iin_peak_en7_ma           331.806       332.609       +0.803
   startup tt                             iin_peak_ma               368.545       368.701       +0.156      331.5         0.000
   startup tt                             ratio                     0.494745      0.494751      +6e-06      0.005255      0.001
   startup tt                             settle_us                 44.0133       44.0133       +0          27.99         0.000
   startup tt                             stress_pct                93.81         93.8          -0.01       5.19          0.002
   startup tt                             vcf_en0_v                 1.40207       1.40244       +0.00037
   startup tt                             vcf_en1_v                 1.47662       1.47687       +0.00025
   startup tt                             vcf_en2_v                 1.4867        1.48681       +0.00011
   startup tt                             vcf_en3_v                 1.49836       1.4984        +4e-05
   startup tt                             vcf_en4_v                 1.50492       1.50494       +2e-05
   startup tt                             vcf_en5_v                 1.50841       1.50842       +1e-05
   startup tt                             vcf_en6_v                 1.51029       1.51029       +0
   startup tt                             vcf_en7_v                 1.51135       1.51135       +0
   startup tt                             vout_peak_v               1.49412       1.49413       +1e-05      0.4559        0.000
   startup tt                             well_forward_mv           148.776       149.182       +0.406      151.2         0.003
   steady tt duty=0.49 iload=0.1 vin=2.5  cfb_min_mv                -81.9605      -81.5117      +0.4488
   steady tt duty=0.49 iload=0.1 vin=2.5  eff_pct                   95.8786       95.8003       -0.0783
   steady tt duty=0.49 iload=0.1 vin=2.5  iin_ma                    50.4824       50.5242       +0.0418
   steady tt duty=0.49 iload=0.1 vin=2.5  iin_vdd18_ma              0.00199377    0.00198659    -7.18e-06
   steady tt duty=0.49 iload=0.1 vin=2.5  ripple_mv                 77.62         76.398        -1.222      12.38         0.099
   steady tt duty=0.49 iload=0.1 vin=2.5  rout_ohm                  0.40236       0.402225      -0.000135
   steady tt duty=0.49 iload=0.1 vin=2.5  stress_pct                93.81         93.89         +0.08
   steady tt duty=0.49 iload=0.1 vin=2.5  vin_avg                   2.49899       2.49899       -1e-06
   steady tt duty=0.49 iload=0.1 vin=2.5  vout_avg                  1.20926       1.20927       +1.3e-05
   steady tt duty=0.49 iload=0.1 vin=3.0  cfb_min_mv                -80.4295      -79.2854      +1.144
   steady tt duty=0.49 iload=0.1 vin=3.0  eff_pct                   96.7189       96.7621       +0.0432
   steady tt duty=0.49 iload=0.1 vin=3.0  iin_ma                    50.6096       50.5876       -0.022
   steady tt duty=0.49 iload=0.1 vin=3.0  iin_vdd18_ma              0.00199712    0.0019914     -5.72e-06
   steady tt duty=0.49 iload=0.1 vin=3.0  ripple_mv                 80.7          80.517        -0.183      9.3           0.020
   steady tt duty=0.49 iload=0.1 vin=3.0  rout_ohm                  0.31828       0.31811       -0.00017
   steady tt duty=0.49 iload=0.1 vin=3.0  stress_pct                93.81         93.73         -0.08
   steady tt duty=0.49 iload=0.1 vin=3.0  vin_avg                   2.99899       2.99899       +0
   steady tt duty=0.49 iload=0.1 vin=3.0  vout_avg                  1.46767       1.46768       +1.7e-05
   steady tt duty=0.5 iload=0.0 vin=3.0   cfb_min_mv                -79.5349      -77.8152      +1.72
   steady tt duty=0.5 iload=0.0 vin=3.0   iin_ma                    0.613474      0.607307      -0.006167   0.5865        0.011
   steady tt duty=0.5 iload=0.0 vin=3.0   iin_vdd18_ma              0.00199705    0.00199072    -6.33e-06
   steady tt duty=0.5 iload=0.0 vin=3.0   ripple_mv                 15.772        15.482        -0.29
   steady tt duty=0.5 iload=0.0 vin=3.0   stress_pct                93.81         93.69         -0.12
   steady tt duty=0.5 iload=0.0 vin=3.0   vin_avg                   2.99999       2.99999       +0
   steady tt duty=0.5 iload=0.0 vin=3.0   vout_avg                  1.50001       1.50001       +1e-06
   steady tt duty=0.5 iload=0.01 vin=3.0  cfb_min_mv                -79.6071      -78.1923      +1.415
   steady tt duty=0.5 iload=0.01 vin=3.0  eff_pct                   88.905        89.0258       +0.1208     13.91         0.009
   steady tt duty=0.5 iload=0.01 vin=3.0  iin_ma                    5.61304       5.60544       -0.0076
   steady tt duty=0.5 iload=0.01 vin=3.0  iin_vdd18_ma              0.00199692    0.00199163    -5.29e-06
   steady tt duty=0.5 iload=0.01 vin=3.0  ripple_mv                 15.682        15.351        -0.331
   steady tt duty=0.5 iload=0.01 vin=3.0  rout_ohm                  0.3184        0.3182        -0.0002
   steady tt duty=0.5 iload=0.01 vin=3.0  stress_pct                93.81         93.71         -0.1
   steady tt duty=0.5 iload=0.01 vin=3.0  vin_avg                   2.99989       2.99989       +0
   steady tt duty=0.5 iload=0.01 vin=3.0  vout_avg                  1.49676       1.49676       +2e-06
   steady tt duty=0.5 iload=0.1 vin=2.5   cfb_min_mv                -82.6711      -81.8353      +0.8358     217.3         0.004
   steady tt duty=0.5 iload=0.1 vin=2.5   eff_pct                   95.8842       95.8517       -0.0325
   steady tt duty=0.5 iload=0.1 vin=2.5   iin_ma                    50.4785       50.4956       +0.0171
   steady tt duty=0.5 iload=0.1 vin=2.5   iin_vdd18_ma              0.00199375    0.00198795    -5.8e-06
   steady tt duty=0.5 iload=0.1 vin=2.5   ripple_mv                 59.24         58.242        -0.998      30.76         0.032
   steady tt duty=0.5 iload=0.1 vin=2.5   rout_ohm                  0.40269       0.4027        +1e-05
   steady tt duty=0.5 iload=0.1 vin=2.5   stress_pct                93.8          93.79         -0.01
   steady tt duty=0.5 iload=0.1 vin=2.5   vin_avg                   2.49899       2.49899       +0
   steady tt duty=0.5 iload=0.1 vin=2.5   vout_avg                  1.20923       1.20922       -1e-06
   steady tt duty=0.5 iload=0.1 vin=3.0   cfb_min_mv                -80.8995      -79.6554      +1.244      219.1         0.006
   steady tt duty=0.5 iload=0.1 vin=3.0   eff_pct                   96.7287       96.7513       +0.0226     2.729         0.008
   steady tt duty=0.5 iload=0.1 vin=3.0   iin_ma                    50.6078       50.5963       -0.0115
   steady tt duty=0.5 iload=0.1 vin=3.0   iin_vdd18_ma              0.00199695    0.00199124    -5.71e-06
   steady tt duty=0.5 iload=0.1 vin=3.0   ripple_mv                 62.111        62.045        -0.066      27.89         0.002
   steady tt duty=0.5 iload=0.1 vin=3.0   rout_ohm                  0.31741       0.31733       -8e-05      0.4826        0.000
   steady tt duty=0.5 iload=0.1 vin=3.0   stress_pct                93.81         93.65         -0.16       5.19          0.031
   steady tt duty=0.5 iload=0.1 vin=3.0   vin_avg                   2.99899       2.99899       +0
   steady tt duty=0.5 iload=0.1 vin=3.0   vout_avg                  1.46775       1.46776       +8e-06
   steady tt duty=0.51 iload=0.1 vin=2.5  cfb_min_mv                -83.3107      -82.7526      +0.5581
   steady tt duty=0.51 iload=0.1 vin=2.5  eff_pct                   95.8567       95.8224       -0.0343
   steady tt duty=0.51 iload=0.1 vin=2.5  iin_ma                    50.4748       50.4925       +0.0177
   steady tt duty=0.51 iload=0.1 vin=2.5  iin_vdd18_ma              0.00199386    0.00198535    -8.51e-06
   steady tt duty=0.51 iload=0.1 vin=2.5  ripple_mv                 67.425        67.957        +0.532      22.58         0.024
   steady tt duty=0.51 iload=0.1 vin=2.5  rout_ohm                  0.407185      0.40727       +8.5e-05
   steady tt duty=0.51 iload=0.1 vin=2.5  stress_pct                93.81         93.85         +0.04
   steady tt duty=0.51 iload=0.1 vin=2.5  vin_avg                   2.49899       2.49899       -1e-06
   steady tt duty=0.51 iload=0.1 vin=2.5  vout_avg                  1.20878       1.20877       -9e-06
   steady tt duty=0.51 iload=0.1 vin=3.0  cfb_min_mv                -81.3951      -80.1949      +1.2
   steady tt duty=0.51 iload=0.1 vin=3.0  eff_pct                   96.701        96.7194       +0.0184
   steady tt duty=0.51 iload=0.1 vin=3.0  iin_ma                    50.6125       50.603        -0.0095
   steady tt duty=0.51 iload=0.1 vin=3.0  iin_vdd18_ma              0.001997      0.00199032    -6.68e-06
   steady tt duty=0.51 iload=0.1 vin=3.0  ripple_mv                 71.026        70.97         -0.056      18.97         0.003
   steady tt duty=0.51 iload=0.1 vin=3.0  rout_ohm                  0.32041       0.32036       -5e-05
   steady tt duty=0.51 iload=0.1 vin=3.0  stress_pct                93.81         93.5          -0.31
   steady tt duty=0.51 iload=0.1 vin=3.0  vin_avg                   2.99899       2.99899       +0
   steady tt duty=0.51 iload=0.1 vin=3.0  vout_avg                  1.46745       1.46746       +5e-06
   =====================================  ========================  ============  ============  ==========  ============  =========

CPU time of CI
   The Makefile's signoff target writes build/NAME.signoff.time for each configuration, with the wall time and
   the user and system time of signoff run and every process that it waited for. ``.ci/run`` ends with each
   configuration's CPU-minutes and wall minutes, and with the CPU-minutes of the whole run, from bash's
   ``times``, beside its wall time. The CI run of af0e394 on a clean clone (8 cores, empty HOME) printed
   210.7 CPU-minutes and 30.0 minutes for signoff/arosc.toml, 12.5 CPU-minutes and 4.7 minutes for
   signoff/arosc_segment.toml, which runs beside it, and 225.3 CPU-minutes in 32.1 minutes for the whole run
   with the build and pytest. An earlier run of 5757b16, with the steady runs at 20.5 us and the model bench's
   two runs at 100 mA, printed 262.8 CPU-minutes in 37.5 minutes. The CI run of c87af2c took 320 CPU-minutes
   and 45 minutes on the machine of its own session, which this change did not run again here whole. On this
   machine ``signoff run signoff/arosc_segment.toml -j 4`` took 18.6 CPU-minutes at c87af2c and 8.8 at af0e394,
   the two run at the same time. Side by side at tt on an idle machine here, the steady bench at
   100 mA took 256 CPU-seconds with the deck of c87af2c (40 us) and 142 with a 20.5 us version of the new
   one, and 90 at 10.5 us. The cost of a steady run is about 38 CPU-seconds of parse and start and
   5.2 CPU-seconds per microsecond after it. By the run folders' times the cold starts (about 12 minutes
   each), the steady runs (1.6 each) and the power-down runs (8 each) now take most of the time, and the
   target of 190 CPU-minutes and 30 minutes on 8 cores is not met.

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

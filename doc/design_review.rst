Design review
=============

The plan (Lepvo architecture) was reviewed before any circuit was designed, a second time
later, and its changes (Changes to the plan since its review) twice more by reviewers who got
only the specification and the plan. Each finding is below with its failing case, severity,
fix as built, and the run that covers it. The first circuit was reviewed after it was built
(Review of the first circuit), and the bootstrapped final stages once more before they were
built into the pump, by a reviewer who got only the specification, the plan and the changes.
Figures are from the pump, step and stress benches (30 us or 40 us, every node from 0 V) with the
drawn core extracted, in ``signoff run`` on commit 1f828e8 or in the review runs of that commit
(``signoff sim`` into build/review_final), unless a row names the schematic core or a block bench;
the switches bench reads device currents and so runs on the schematic core, and the block benches
(clock, stage, output) are schematic and come from ``make crossings`` on the same commit. A case
whose run has no figure says so; open cases are also listed in signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
   * - R1
     - One node driving both MS3 and MO needs 2 Vin of at least 1.2 V; at slow_cold it is 1.1 V.
     - high
     - n5/n6 cross-coupled pair on out (lepvo_output XMN5, XMN6, XC5, XC6) feeds MP3; n4 feeds MO alone.
     - Output bench (stages 2 and 3 real, schematic): least overdrive of MS3 0.122 V and MO 0.056 V at slow_cold, 0.55 V; 0.416 and 0.083 V at fast_hot, 0.55 V; 0.607 and 0.153 V at fast_hot, 0.75 V (make crossings). MO's 0.056 V at slow_cold is under the plan's 0.1 V: listed (crossings). Pump, schematic core (switches bench): least Vgs of MS3 0.655 V and Vsg of MO 0.475 V at slow_cold; pump vout at slow_cold 0.042 V with the extracted core (listed) and 1.921 V with the schematic core.
   * - R2
     - n4 has no DC load, so V4 creeps and MO loses drive over thousands of cycles.
     - high
     - MB4, 0.42/20 um from n4 to n2 gated by n3 (lepvo_output XMB4).
     - V4 and its drift over the last 5 us, pump bench, extracted core: 0.683 V and -0.0002 mV/us at tt, 0.6 V; 0.705 V and 0.0000 mV/us at fast_hot, 0.75 V; 0.621 V at fast_hot, 0.55 V; at slow_cold 0.471 V in the low state (0.749 V, -3.4 mV/us, still settling, with the schematic core). Output bench: 0.705 V inside its window (0.624 to 0.841 V) at slow_cold, 0.763 V over its top (0.679 V) at fast_hot, 0.75 V: listed (returned-charge).
   * - R3
     - MS conducts backwards in every dead time.
     - high
     - Kicked gate node u with CU and MU, kill clocks clk3 and clk5 (lepvo_kill), MN W/L 60 against MP's 2.9 (lepvo_stage).
     - Charge returned a cycle, switches bench (schematic core), budget 50 fC: MS1 29, MS2 2.7, MS3 0.001 fC at tt, 0.6 V; 39, 64, 9 fC at fast_hot, 0.75 V; 37, 4.4, 34 fC at fast_hot, 0.55 V; 1963, 2440, 526 fC at slow_cold, 0.55 V, where the kills release 43 and 47 ns early (clock bench). Listed (returned-charge).
   * - R4
     - MO conducts backwards in both dead times.
     - high
     - clk4 is the NAND of clk1 and clk1 two stages early (lepvo_drv4), low only inside clk1's high time.
     - MO returns 33 fC a cycle at tt, 58 fC at slow_cold, 254 fC at fast_hot, 0.75 V and 797 fC at fast_hot, 0.55 V (switches bench, schematic core; budget 20 fC): listed. Ripple, pump bench, extracted core: 14.7 mV at tt, 25.2 mV at fast_hot, 0.75 V, 34.3 mV at fast_hot, 0.55 V (listed with the crossings).
   * - R5
     - A driver budget set as a resistance needs 1.7 mm of NMOS near threshold.
     - medium
     - Drivers sized for the charge per edge; the final devices now have bootstrapped gates with about 2 Vin of drive (lepvo_fin1: PMOS 40 um, NMOS 20 um; lepvo_fin2 half of it; pre-drivers lepvo_drv1, lepvo_drv2).
     - Clock bench (schematic, its top plates clamped so a floating clock is not pulled across): fall residuals 4.7 and 5.2 mV at tt, 8.7 and 7.3 mV at slow_cold, 20.0 and 11.3 mV at fast_hot, 0.75 V; edges 3.1 to 4.9 ns at slow_cold; drivers' switching current 9.2 uA at tt against the plan's 7.5 uA (over; the efficiency row is met). Pump at tt, extracted core: 44.5 uA and 41.9 %.
   * - R6
     - n3 droops while MO conducts, and MO's gate does not follow.
     - medium
     - C3 of 30 pF; the droop sits in V4's window.
     - MO's least Vsg over its conduction window, switches bench (schematic core): 0.475 V at slow_cold, 0.55 V; 0.293 V at fast_hot, 0.75 V; 0.153 V at fast_hot, 0.55 V.
   * - R7
     - MN1 has only Vin of drive, so MS1 can stay on into n1's high phase at slow_cold.
     - medium
     - MN1 of 30 um, W/L 60 (lepvo_stage XMN).
     - Stage bench at the drivers' own timing: MS1's gate 0.010 V over vin when clk1 starts to rise at slow_cold, 0.55 V (off), 0.110 V at fs, 0 C. In the pump at slow_cold MS1 still returns 1.96 pC a cycle, from the kill's release (switches bench, schematic core): listed.
   * - R8
     - Wells forward biased at start-up.
     - medium
     - p-well select pair and MWc, MWd (lepvo_stage); deep n-wells on vin and out (lepvo_core); MP's n-well at the higher of next and g (XMQa, XMQc), held on next through the transfer phase (XMQd); the pre-drivers' reset switches in wells of their own; MO's n-well select; MD4 and MB4's p-well at the lower of n2 and n3 (lepvo_output XMWC, XMWD).
     - Stress bench at 0.75 V, extracted core: body_v 0.328 V at tt, 0.376 V at slow_cold, 0.333 V at fast_hot (signoff run on commit 1f828e8); unmet and listed. The well junctions are not elements of the netlists (listed, junction-diodes).
   * - R9
     - The start-up estimate was about three times optimistic.
     - medium
     - Start-up floor in the measurement (below); MD and MS sized for start-up.
     - startup_us with the extracted core at 0.55 V: 9.0 us at tt, 6.9 us at fast_hot, not reached at slow_cold (listed; 19.9 us with the schematic core). 40 us runs (scratch copy of the pump deck, build/review_final): the 25 to 30 us mean is within 0.008 % of the 35 to 40 us mean at tt and 0.0005 % at fast_hot, 0.55 V, and within 0.28 % at slow_cold with the schematic core (limit 0.5 %); the extracted slow_cold run rests at 0.04 V.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Run and figure
   * - 1
     - MS2 and MS3 stay on through the dead time after their own transfer, because prev's clock falls first and node follows it down.
     - high
     - The kill scheme of R3: MS is turned off one driver stage before prev's clock falls.
     - Switches bench (schematic core): MS2 and MS3 return 2.7 and 0.001 fC at tt, 64 and 9 fC at fast_hot, 0.75 V, 2440 and 526 fC at slow_cold, 0.55 V, against 50 fC; on the stage bench at the drivers' timing at slow_cold 3.25 pC and 0.1 fC. Listed (returned-charge).
   * - 2
     - A pump resting in a low state meets the start-up rows, because the 90 % level of a low output is reached early.
     - high
     - startup_us is the run's length when vout_v is below 2.5 Vin (lepvo/measure.py).
     - tests/test_measure.py: a waveform settling at 0.2 V is not a start-up; one settling at 1.5 V is, at 6.9 us. The extracted slow_cold pump, settling at 0.042 V, reads startup_us = 30 us, the run's length.
   * - 3
     - A deep n-well on out is forward biased by the p-wells while out is still low, and body_v did not look at well junctions.
     - medium
     - body_v counts every well junction of lepvo_core. Stage 1's deep n-well is on vin, which its p-well never exceeds.
     - p-well to deep n-well forward bias, block benches (schematic, whole run from the initial condition): stage bench 0.18 V at slow_cold, 0.39 V at fast_hot, 0.75 V; output bench 0.17 V and 0.10 V (make crossings). The stress bench holds no well junction element (listed, junction-diodes).
   * - 4
     - The p-well select pair leaves MS2 and MS3 a threshold of body effect while they conduct.
     - medium
     - MWc ties the p-well to node while g is high (lepvo_stage XMWc).
     - Stage bench at the drivers' timing: the p-well sits between 6 mV below and 7 mV above n2 while MS2 conducts at slow_cold, and between 262 mV below and 26 mV above at fast_hot, 0.75 V (make crossings).

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - C1
     - clk4 from an early tap falls before clk1 rises, while n3 is still below out, so MO conducts backwards.
     - high
     - clk4 is the NAND of clk1 and clk1 two stages early (lepvo_drv4).
     - MO returns 33 fC at tt, 58 fC at slow_cold, 254 and 797 fC at fast_hot, 0.75 and 0.55 V (switches bench); clk4 falls 4.0 ns after clk1 rises at tt, 17.9 ns at slow_cold, 0.93 ns at fast_hot, 0.75 V (clock bench): always after.
   * - C2
     - With one driver stage of kill advance, MN may not pull g down before prev starts to fall.
     - medium
     - The one-stage advance is kept. Three stages of advance returned no charge at tt but took about 45 ns of the 65 ns clock window at slow_cold.
     - Clock bench: clk3 and clk5 rise 12.1 and 17.6 ns ahead of the clocks that they guard at slow_cold and 1.0 and 1.3 ns at fast_hot, 0.75 V, but release 43 and 47 ns before the other clock has fallen at slow_cold; the returned charge is in R3, listed.
   * - C3
     - Stage 1's deep n-well select PMOS on vin is forward biased when vin steps up at t = 0.
     - medium
     - Stage 1's deep n-well is tied to vin and has no select pair.
     - Not measurable: no well junction is an element of the netlists (listed, junction-diodes); the stage bench's p-well to deep n-well figure is in case 3.
   * - C4
     - MD and MS together are narrower than the plan's start-up criterion, so the pump can rest in a low state at slow_cold.
     - medium
     - None yet. MD ten times wider gave 0.064 V against 0.045 V in the same configuration, so width alone is not the cause (design notes).
     - Pump bench at slow_cold, 0.55 V: 0.042 V with the extracted core (listed); 1.921 V in 19.9 us with the schematic core. MD of 30 um in the drawn core gave 0.125 V (design notes).
   * - C5
     - Well junctions as capacitances cannot conduct or inject into the substrate.
     - medium
     - None yet. A DC sweep of the kit's deep n-well diode at 1000 um2 gives 0.65 pA at 0 V, so its area is scaled correctly; the transient current is still unexplained.
     - Listed (junction-diodes).
   * - C6
     - Deep n-wells that swing with their nodes add input current.
     - low
     - Deep n-wells on vin and out, which do not swing.
     - Efficiency at tt, 0.6 V: 41.9 % with the extracted core, 54.7 % with the schematic core (pump bench).

Second review of the changes
----------------------------

This round read a version of the changes with three driver stages of kill advance, which the
circuit no longer has.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - D1
     - At slow_cold MN (0.9 Vin of drive) barely beats MP (1.1 Vin) during the kill, so g falls too slowly and MS is still on when prev falls.
     - high
     - None. MP of 0.42/1.0 um gave 47.1 % at tt but MS3 returned 60 fC, and the unloaded output at slow_cold fell from 0.62 V to 0.23 V.
     - Stage bench at the drivers' timing: MS1's gate 0.010 V over vin when clk1 rises at slow_cold, 0.110 V at fs, 0 C, where MS1 returns 1.66 pC and MS2 7.25 pC a cycle (make crossings). Listed (crossings).
   * - D2
     - A three-stage kill advance and the latch's dead time leave about 22 ns of transfer at slow_cold.
     - high
     - The kill advance is one driver stage.
     - Clock bench at slow_cold: kill advance 12.1 and 17.6 ns; the transfer window that the early release leaves is in R3. The unloaded slow_cold pump was not run.
   * - D3
     - MD and MS together are narrower than the plan's start-up rule.
     - high
     - None yet; as C4 above.
     - Pump bench at slow_cold, 0.55 V: as C4. Listed with the slow_cold rows.
   * - D4
     - MD4 and MB4's p-well has only a select pair, which lags n2 when clk2 falls.
     - medium
     - None yet.
     - Output bench: the output stage's p-well junctions 0.079 V at slow_cold and 0.204 V at fast_hot, 0.75 V over the last 5 us (make crossings); while the pump starts they are part of the listed body_v.
   * - D5
     - clk4 falls at the NAND's threshold, before clk1 has finished rising, so MO can conduct backwards at fast_hot.
     - low
     - None. clk1 through two inverters into the NAND left MO's returned charge at fast_hot unchanged (132 fC at 0.75 V, 427 fC at 0.55 V), so this is not the cause. V4 is 0.61 V at fast_hot and 0.55 V, which leaves MO little margin to turn off while n3 is low.
     - MO at fast_hot returns 254 fC (0.75 V) and 797 fC (0.55 V) a cycle (switches bench, schematic core); V4 is 0.705 and 0.621 V on the pump against window tops of 0.679 and 0.479 V. Listed (returned-charge).
   * - D6
     - Capacitances in place of junction diodes neither clamp nor inject.
     - low
     - None yet; as C5 above.
     - Listed (junction-diodes).

Review of the first circuit
---------------------------

The first circuit was read device by device and run at slow_cold at 0.55, 0.6 and 0.65 V and
through a supply step (Lepvo plan review, section Review of the first circuit).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - F1
     - No gate drive beyond Vin while the pump starts at slow_cold: n1 to n3 rise together and out stays under 0.02 V at 0.55 V.
     - high
     - The final devices of clk1 and clk2 take bootstrapped gates from each phase's pre-driver (lepvo_drv1, lepvo_drv2; lepvo_fin1, lepvo_fin2 in the core), so the clocks stay stiff at slow_cold (Changes to the plan since its review, section Final clock stages with bootstrapped gates, split by phase).
     - Pump bench, slow_cold, 0.55 V: the extracted pump still rests in its low state (0.042 V, no start within 30 us; signoff run on commit 1f828e8), so F1 stays open with the slow_cold rows. With the core's schematic it gives 1.921 V in 19.9 us (was 0.027 V), and the extracted pump meets the slow_cold rows from 0.57 V (2.071 V, 19.5 us). Listed.
   * - F2
     - Stage 1 latches on after a supply step from 0.75 V to 0.55 V at slow_cold: MS1 stays on in both phases and clk1 rises to 0.16 V.
     - high
     - The stiff clocks of F1 keep n1 swinging, so MN1 turns MS1 off; the step is a row of the project's own configuration (supply_step).
     - supply_step: 1.818 V over the last 5 us at slow_cold after the step from 0.75 V to 0.55 V, extracted core (signoff run on commit 1f828e8); 1.950 V at fast_hot (build/review_final). A clamp on clk2 that broke this row was taken out (design notes).
   * - F3
     - The supply stepped at t = 0 while every other node was at 0 V, which set the forward body bias.
     - medium
     - vin rises from 0 V in 1 us in the pump, stress and step benches (stated in each deck); the forward bias that remains is the circuit's.
     - Stress bench at 0.75 V, extracted core: body_v 0.376 V at slow_cold, 0.333 V at fast_hot, 0.328 V at tt (was 0.70 to 0.72 V); still over 0.3 V and listed.
   * - F4
     - Block benches were hand-edited per corner with an absolute kit path.
     - low
     - The clock, stage and output benches are benches of signoff/lepvo.toml with ``.param vdd``; ``make block BENCH=... CORNER=... VIN=...`` runs one at any corner, and ``make crossings`` runs each at the crossings.
     - make crossings on commit 1f828e8: clock, stage and output benches at slow_cold, ss with low RC, sf and fs at 0 C (0.55 V), fast_hot at 0.55 and 0.75 V and ff with high RC, each one signoff sim command; figures in the section Review runs on the drawn core.
   * - F5
     - ``make typ`` assumed installed packages.
     - low
     - ``make pydeps``, a prerequisite of every target that runs Python, installs numpy, pytest and KLayout's module where missing; ``make typ`` and ``make corners`` draw the core first.
     - .ci/run on a clean clone with an empty HOME (the run named in the README).

Review of the bootstrapped final stages
---------------------------------------

One reviewer who got only the specification, the plan and Changes to the plan since its review
tried to break the bootstrapped final clock stages at the worst corner, before they were built
into the pump. Its cases, with what was built and run for each:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - B1
     - The start-up at slow_cold, 0.55 V (21.7 us with the first bootstrapped drivers) is over the 20 us limit.
     - high
     - The pre-drivers keep x and y within their rails (lepvo_drv2: MHn 6 um, CX 1 pF) so pd1 reaches 0.995 V with the extracted core (was 0.80 V); the start-up at slow_cold with the extracted core is not mended.
     - Pump bench, slow_cold, 0.55 V: extracted core 0.042 V, no start (missed, listed); schematic core 1.921 V in 19.9 us (build/review_final/pump_schematic_slow_cold_0v55).
   * - B2
     - In the first cycles the bootstrap capacitors are not yet charged, so the reset devices and the final gates have only Vin of drive while the supply ramps.
     - high
     - Each reset device is cross-coupled from the other phase's boosted node, so it gains drive as soon as its partner swings; the supply ramp of 1 us is in every pump bench.
     - Start-up from 0 V with the supply ramp: 6.8 us at tt, 0.6 V and 5.3 us at fast_hot, 0.75 V (pump bench, extracted core, build/review_final); the pre-drivers' own worst forward bias 0.298 V while the supply ramps (stress bench, slow_cold, 0.75 V, run of the pre-driver work, listed in the design notes).
   * - B3
     - The first boost after the supply ramp overshoots, so a final device or a bootstrap device sees more than 1.95 V at ff, 0.75 V.
     - high
     - None needed if the stress bench's terminal_v stays under its limit.
     - Stress bench at 0.75 V, extracted core: terminal_v 1.595 V at slow_cold, 1.590 V at tt, 1.530 V at fast_hot against 1.95 V (signoff run on commit 1f828e8). The stage block bench started from its initial condition reads 2.08 V at fast_hot, 0.75 V (make crossings); the pump never reaches that.
   * - B4
     - Boosted nodes below vss or above vin forward bias the junctions of the bootstrap devices.
     - high
     - Each reset switch of a bootstrap sits in its own well at the lower (p-well) or higher (n-well) of its node and rail, held by a select pair and a follower gated by the rail.
     - Pre-drivers' worst forward bias 0.298 V at slow_cold, 0.284 V at tt, 0.227 V at fast_hot (stress bench, 0.75 V, extracted core, pre-driver runs); the whole row is 0.376 V, set in the core (listed).
   * - B5
     - A pre-driver device between a node boosted to 2 Vin and one pushed to -0.8 Vin sees about 2.6 Vin.
     - high
     - No device joins a node boosted up to one pushed down: the up-boost (x) and down-boost (y) are in separate branches.
     - Largest terminal voltage of the whole pump 1.595 V (stress bench, slow_cold, 0.75 V); in the pre-drivers 1.42 V (drv1 MNH).
   * - B6
     - MS1 reopens when clk3 falls before pd1 has pulled clk1 down.
     - medium
     - clk3 is ph1's chain four stages late (lepvo_kill), which falls after ph1's fall has released clk1's PMOS and pd1 has begun to rise.
     - MS1 returns 29 fC a cycle at tt, 0.6 V and 39 fC at fast_hot, 0.75 V, but 1.96 pC at slow_cold, 0.55 V (switches bench, schematic core, build/review_final): the kill timing at slow_cold, listed (returned-charge).
   * - B7
     - With each clock's two devices driven from the two phases, the clocks are no longer non-overlapping.
     - medium
     - Both final devices of one clock take their gates from opposite phases, so the latch's dead time separates them; clk1 and clk2 themselves overlap only through their edges.
     - Clock bench, schematic: non-overlap at 10 % 1.4 and 1.9 ns at tt, 6.5 and 10.6 ns at slow_cold, 0.19 and 0.31 ns at fast_hot, 0.75 V; negative at sf and fs, 0 C (-5.5 and -5.0 ns): listed (crossings).
   * - B8
     - Shoot-through within one clock: the release of pu and the assertion of pd are skewed.
     - medium
     - The break-before-make is the latch's dead time less the pre-drivers' skew.
     - Driver switching current on the clock bench 9.2 uA at tt (plan budget 7.5 uA), 5.2 uA at slow_cold, 18.0 uA at fast_hot, 0.75 V, and 40 uA at sf, 0 C (listed with the crossings); the whole pump at tt draws 44.5 uA at 41.9 % (extracted core).
   * - B9
     - Mismatch moves the start-up at slow_cold over 20 us.
     - medium
     - As B1.
     - make corners VIN=0.55: none of the 10 seeds at slow_cold starts within 30 us (0.030 to 0.396 V, extracted core): listed (startup_mismatch).
   * - B10
     - The kill clocks switch at Vin while the clocks are driven harder, so the kill can come late against the clock edges.
     - medium
     - The kill clocks keep their one-stage advance from the phase chain; returned charge is measured on the switches bench.
     - Ideal kill clocks at 2 Vin, or released only after the other clock has risen, leave the extracted pump at 0.056 to 0.060 V at slow_cold, 0.55 V (review of the drawn core, F6): the kill timing is not what holds the pump down. The returned charge at slow_cold stays listed (returned-charge).
   * - B11
     - clk4 rises late against clk1's fall with an 80 um MO on C4.
     - medium
     - lepvo_drv4 drives C4 (2 pF) from early, one driver stage before clk1 falls.
     - MO returns 220 fC a cycle at fast_hot, 0.75 V and 714 fC at fast_hot, 0.55 V against 20 fC (pump bench, extracted core): listed (returned-charge).
   * - B12
     - clk4 falls early at ff and 70 C, before clk1 has risen, so MO conducts backwards.
     - medium
     - clk4 is the NAND of clk1 and early, so it falls only after clk1 has crossed the NAND's threshold.
     - As B11: MO's returned charge at fast_hot is listed (returned-charge); ripple 25.2 mV at fast_hot, 0.75 V (sign-off run on commit 0c2936e).
   * - B13
     - MO (80 um) leaks at ff and 70 C while it should be off.
     - medium
     - None beyond V4's window; judged by the ripple and vout rows at fast_hot.
     - Ripple 25.2 mV and output 2.762 V at fast_hot, 0.75 V (sign-off run on commit 0c2936e); 34.3 mV at fast_hot, 0.55 V, listed with the crossings.
   * - B14
     - Wiring at the core's boundary loads the boosted nets (pu1, pd1, pu2, pd2) and takes away boost.
     - medium
     - The bootstraps were sized for the extracted load (lepvo_drv2: MHn 6 um at L 0.35 um, CX 1 pF).
     - pd1 reaches 0.995 V at slow_cold, 0.55 V with the extracted core, against 0.80 V before (debug run, design notes, entry Bootstrap node x of lepvo_drv2 rested below vin).
   * - B15
     - The pre-drivers' added current leaves little efficiency margin once the core is extracted.
     - medium
     - Every added current is in the pump bench's input current.
     - Efficiency 41.9 % and input current 44.5 uA at tt, 0.6 V, extracted core (sign-off run on commit 0c2936e); the charge budget bench splits the input current by block (README, section Results).
   * - B16
     - In the dead time both devices of a clock are off and the clock floats.
     - low
     - The dead time is a few ns at tt; the floating clock is held by its capacitors.
     - Stress bench, slow_cold, 0.75 V, schematic core: clk2 fell 0.30 V below vss in the dead time; a clamp that held it broke the supply step and was taken out (design notes, entry clk2 pulled below vss in the dead time). Part of the listed body_bias.
   * - B17
     - A clock parked in one state leaves a bootstrapped gate to leak away.
     - low
     - The specification has no parked mode; the bootstrapped gates are refreshed every cycle.
     - Not run: the pump always clocks.
   * - B18
     - More devices make each pump run slower.
     - low
     - Only the nodes that the measurement needs are saved.
     - One 30 us pump run with the extracted core takes about 37 s of CPU on one thread (signoff sim, slow_cold, 0.55 V, on commit aa8068e).

Review of the drawn core
------------------------

The extracted pump was run at slow_cold, 0.55 V from signoff's own pump deck, each time with one
element of the extracted core replaced by an ideal driver of the same logic (Lepvo plan review,
section Review of the drawn core, the model and the datasheet). The design notes give the runs
(entries What holds the extracted pump down at slow_cold, and Start-up drive for MO and the
transfer switches).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - F6
     - The kill clocks' timing was taken as the cause of the low state at slow_cold, 0.55 V; ideal kill clocks at 2 Vin, or released after the other clock has risen, give 0.056 to 0.060 V at 30 us (0.042 V as built).
     - high
     - No change to the kill clocks; the causes are F7 and F8. The returned charge at slow_cold stays a budget item.
     - Review runs above; returned-charge listed.
   * - F7
     - clk4 has Vin of gate drive: lepvo_drv4 pulls clk4 down through a series pair of 10 um NMOS at L 0.5 um, about 0.6 uA/um at slow_cold, so MO starves the output. An ideal driver of the same logic gives 0.99 V (Vin swing) to 1.61 V (2 Vin).
     - high
     - Built for the running pump: a series pair gated by pu1 and pd2 pulls clk4 to vss (Review of the clk4 driver, G1). From 0 V at slow_cold, 0.55 V the pump still does not start (0.105 V at 30 us), because of F8. The start-up drives tried earlier for clk4 (a bootstrapped pre-driver after a Vin NAND, a pull-down on pd2 and a clk1-coupled node, clock-coupled boost nodes) are in the design notes.
     - One 10 um NMOS with an ideal 2 Vin gate of lepvo_drv4's logic: 1.075 V at slow_cold (debug run on commit aa8068e, extracted core). slow_cold rows listed.
   * - F8
     - The chain falls below vin while the pump starts, so each MS gate, driven from next's high level, has a diode's drive; with clk4 at 2 Vin the output rises only 56 mV/us.
     - high
     - Not built. Kicks of Vin swing move each gate about a falling mean level (MN_k's gate u_k rests between 0 and 0.5 V), kicks from pd1 and pd2 collapse their bootstraps, and the best real 2 Vin kick (clock-coupled boost nodes with a cross-coupled reset) starts in 25.1 us at 36.9 % efficiency at tt.
     - Ideal 2 Vin kicks of 0.2 pF with the ideal clk4 gate: 1.951 V in 22.7 us at slow_cold, 40.3 % at tt (debug runs on commit aa8068e, extracted core). slow_cold rows and startup_mismatch listed.
   * - F9
     - Extraction took 13 points of efficiency (54.7 % schematic, 41.9 % extracted, tt, 0.6 V), leaving 1.9 points, and no document said where 24.5 uA of the input current went.
     - medium
     - The charge budget bench (benches/budget.py, make budget) splits the input current by block and each switch's charge by cause, with the core extracted and as its schematic.
     - make budget on commit 72b8633: 45.92 uA extracted, 37.10 uA schematic, the final clock PMOS of clk1 and clk2 the largest (README, section Charge budget). Efficiency row: 40.5 % at tt (sign-off run on 72b8633).
   * - F10
     - The yield is computed at 0.5 V, where the model is not held to the transistors: the transistor pump does not start at slow_cold.
     - medium
     - Built in part: the yield bench runs the transistor pump 60 us beside the model at the yield's supply at each corner and prints both outputs; the datasheet says slow_cold's yield is that of a pump that runs. The bench does not print their difference against 60 mV or a validity verdict; listed as yield-validity.
     - Yield bench, sign-off run on 72b8633: model 1.813, 1.755, 1.752 V; transistor pump 1.788, 0.001, 1.768 V (tt, slow_cold, fast_hot).

Review of a proposed start-up drive
-----------------------------------

One reviewer who got only the specification, the plan, Changes to the plan since its review and a
description of the best start-up drive of the design notes (entry Start-up drive for MO and the
transfer switches: clock-coupled boost nodes with a cross-coupled reset, 2 Vin kicks of 0.2 pF on
the MS gates, clk4's pull-down gated by the clk1 kick and pd2) tried to break it by hand, before it
is built. It is not built, so no row below has a fix yet; each names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - S1
     - The drive's own figures miss three rows: 1.48 V at 30 us and a 25.1 us start-up at slow_cold, 0.55 V, and 36.9 % efficiency at tt, 0.6 V; larger kicks do worse (0.35 pF: 1.36 V).
     - high
     - Not built; the design notes record it with the other attempts.
     - Debug runs on commit aa8068e (extracted core with schematic additions); slow_cold rows listed.
   * - S2
     - The 40 % row leaves 2.1 uA above today's input current; kicks that fire every cycle cost about 1 pC a cycle through the boost nodes and 0.05 to 0.15 pC a cycle per kick capacitor between next and prev.
     - high
     - Proposed: enable the kicks only while the output is low; clk4 then needs a drive of its own.
     - Pump bench, tt, 0.6 V, extracted: efficiency with the kicks always on and gated.
   * - S3
     - At each kill the kick is still high and held through MPG, so the kick capacitor adds about 0.2 pF to g_k, and MN_k needs about 30 ns to pull g_k down against about 13 ns as built, so MS_k returns charge, worst after the supply step.
     - high
     - Proposed: end each kick with its own kill clock through a strong pull-down.
     - Stage bench with kick and kill at slow_cold and sf, 0 C, 0.55 V; step bench.
   * - S4
     - MRX2's gate is x13, which peaks at about 1.5 Vin once shared with the kick load, so MRX2 has about 0.29 V of drive at 0.55 V and cannot return about 0.3 pC in a half period; the boost nodes' low levels sink.
     - high
     - Proposed: reset each boost node through a switch with a bootstrapped gate, as the pre-drivers do.
     - Boost-node bench at slow_cold and sf, 0 C, 0.55 V: the boost nodes' levels over 50 cycles. The debug runs saw 0.28 to 0.48 V low levels with the reset gated by pd1 and pd2.
   * - S5
     - The reset devices' p-wells on vin are forward biased while vin rises and at fs, 0 C, where a boost node falls 0.27 to 0.45 V below vin; where their deep n-well sits is not stated.
     - high
     - Proposed: p-well at the lower of the boost node and vin by a select pair, deep n-well on vin.
     - Stress bench with the supply ramp at fs and ss, 0 C, 0.55 and 0.75 V: body_v.
   * - S6
     - A kick lifts g_k about 0.5 V above next while MQd_k holds MP_k's n-well on next, so MP_k's drain is forward biased for about 100 ns while the pump starts, and MP_k drains the kick into a low next.
     - high
     - Proposed: n-well at the higher of next and g_k while the kick is high, or a DC start-up level fed to MP_k instead of an AC kick.
     - Pump bench from 0 V at slow_cold and fs, 0 C, 0.55 V: body_v on MP_k and MQc_k.
   * - S7
     - The kick saturates: k13 reaches 1.52, 1.32 and 1.17 Vin for kick capacitors of 0.2, 0.35 and 0.5 pF, so the kick on each gate stays near 0.5 V, and MNG13 needs about 130 ns to clear k13.
     - medium
     - Proposed: boost capacitors about ten times their load, a wider MNG at L 0.5 um.
     - Boost-node bench at slow_cold, 0.55 V: kick on g_1 and g_3 for 0.2, 0.35 and 0.5 pF.
   * - S8
     - clk4's pull-up (clk1, early2) and pull-down (k2, pd2) are no longer complements, so clk4's low phase ends with pd2's release, only a dead time ahead of pd1, and MO can still conduct as n3 falls where the dead time is short (sf, mismatch).
     - medium
     - Proposed: switch both networks on the same edge, the lower NMOS from a bootstrapped copy of early2.
     - Output bench at sf and fs, 0 C, 0.55 V and tt: clk4's rise against clk1's fall, charge back through MO.
   * - S9
     - clk4 falls only after b2 (2 um at L 0.5 um, about 20 ns at slow_cold) and k2, which reaches 1.55 Vin because it shares x2 with the kick, so MO loses about a third of its window.
     - medium
     - Proposed: the upper clk4 NMOS on a boosted gate of its own; b2 about 8 um.
     - Output bench at slow_cold, 0.55 V: clk4's fall after clk1's rise, MO's conduction time.
   * - S10
     - A kick that arrives after MP_k has settled g_k on next adds up to 0.7 V, so MS_k, MN_k, MP_k and MU_k can see up to 2.2 V at 0.75 V against 1.95 V.
     - medium
     - Proposed: the kicks off once the pump has started (S2), or a kick slower than MP_k's bleed.
     - Stress bench at 0.75 V at fast_hot and at fs and sf, 0 C: terminal_v.
   * - S11
     - The new clk4 device on pd2 adds about 40 fF to a bootstrap sized for about four times its load, so pd2 drops to about 1.67 Vin at slow_cold, on clk2's own pull-down.
     - low
     - Proposed: clk4's device on a bootstrap of its own, or pd2's capacitor resized.
     - Pre-driver bench at slow_cold, 0.55 V: pd2's high level and clk2's fall.

Review of the clk4 driver
-------------------------

The running pump's ripple at slow_cold, 0.55 V (after the supply step) was 53.8 mV against 30 mV,
because clk4's pull-down had Vin of gate drive (design notes, entry clk4 left high at slow_cold once
the pump runs; row G1). The mend, a series pair on the bootstrapped gates pu1 and pd2, was then
reviewed by one reviewer who got only the specification, the plan, Changes to the plan since its
review and the change (commit cfe677b), and who ran copies of signoff's pump, step and stress decks
of that commit (extracted core, seed 1, sf and fs by the kit's model corners at 0 C). Cases K1 to
K7 are from that review; the fix column is the circuit as now built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 26 32

   * - Case
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Run and figure
   * - G1
     - Running at slow_cold, 0.55 V, clk4 falls only to 0.37 V, so MO conducts backwards: 53.8 mV ripple against 30 mV.
     - high
     - Series pair on pu1 and pd2 pulls clk4 to vss.
     - Step bench, 100 us: supply_step_ripple.
   * - G2
     - Documents gave slow_cold's ripple, from a pump that did not start, without saying so, and tt's 0.5 V start-up against a still-rising mean.
     - medium
     - Both worded, beside the running pump's ripple and the final output's start-up.
     - tests/test_datasheet.py; make datasheet.
   * - K1
     - tt, 0.6 V: the pair costs 0.47 points (40.06 % against 40.53 % without it in the same deck). MAp (gate clk1) conducts against the pair from pu1's fall until clk1 has risen (31 fC a cycle against 6 fC), pd2 falls 3 ns after early2, and the pair and its wiring load pu1 and pd2.
     - high
     - MAp left out; the pair 3 um each; its column under stage 2, so pd2's wiring is 8 fF, not 21 fF.
     - Pump bench, tt, 0.6 V, efficiency row; 0.25 ns debug runs in the design notes (40.88 % against 41.03 % before the pair).
   * - K2
     - clk4 now falls with pu1, not after clk1 has risen: at tt it falls 1.06 ns after clk1's mid-swing, as n3 rises above out (1.1 ns); at fs, 0 C, 0.75 V 0.48 ns against 0.53 ns. MO returns 33 fC a cycle at slow_cold and about 20 fC at tt.
     - medium
     - None: pu1's fall is what turns clk1's PMOS on, and the charge returned is about 3 % of a cycle's load charge and is in the efficiency figure.
     - Review runs (step deck at slow_cold, pump deck at tt, fs). Clock bench (make block BENCH=clock) at slow_cold, 0.55 V on commit 72b8633, schematic: clk4 falls 5.0 ns after clk1's mid-swing.
   * - K3
     - pd2 falls 3.0 ns after early2 at tt, 9.7 ns at slow_cold and 8.7 ns at fs, 0.55 V, so the pair holds clk4 low against MBp; at slow_cold clk4 crosses mid-swing 19.8 ns before clk1 falls. The edge rides on MNH (Vin of drive), which now also carries MCn's gate.
     - low
     - None: the margin before clk1 falls stays positive at every corner run.
     - Review runs (step deck at slow_cold, pump deck at tt, fs at 0.55 V). Clock bench at slow_cold, 0.55 V on commit 72b8633, schematic: clk4 rises 22.2 ns before clk1 falls.
   * - K4
     - The pair loads pd2 and pu1: pd2's peak falls from 0.942 to 0.900 V at slow_cold (1.64 Vin) and pu1 reaches only -0.73 Vin, so clk2's NMOS loses about 40 mV of drive.
     - low
     - The pair is 3 um each (was 6 um and 5 um); the cell's comments give the levels measured.
     - Review runs at slow_cold and tt (cfe677b); pump and step benches.
   * - K5
     - Node y floats through ph2 and is kicked 0.09 V above vin (fs, 0.75 V) and 0.16 V below vss (sf, during the step); charge sharing from y into n4 is at most about 20 mV.
     - low
     - None: within the 0.3 V body-bias row; the pair's largest terminal voltage is 1.24 V.
     - Stress bench at fast_hot, 0.75 V; review runs at sf and fs.
   * - K6
     - At sf and fs, 0 C, 0.55 V the pump collapses after the supply step, with or without the pair (sf 0.054 and 0.053 V, fs 0.030 and 0.073 V at 100 us); at fs n4's high level sits 0.16 V below out and MO returns about 1.2 pC a cycle.
     - high
     - Not mended: sf and fs are not locked corners; listed with the crossings in signoff/pending.
     - Review runs of the step deck at sf and fs, 0 C, 0.55 V.
   * - K7
     - Found before the change: body_v 0.316 V at fast_hot, 0.75 V (0.326 V without the pair), and no start at slow_cold, 0.55 V from 0 V (0.091 V).
     - high
     - Not mended here; body_bias and the slow_cold rows stay listed.
     - Stress and pump benches (signoff run).

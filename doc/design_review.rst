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
     - Running at slow_cold, 0.55 V, clk4 falls only to 0.37 V, so MO conducts backwards: 53.8 mV ripple against 30 mV.
     - high
     - Series pair on pu1 and pd2 pulls clk4 to vss.
     - Step bench, 100 us: supply_step_ripple.
   * - K1
     - tt, 0.6 V: the pair costs 0.47 points (40.06 % against 40.53 % without it in the same deck). MAp (gate clk1) conducts against the pair from pu1's fall until clk1 has risen (31 fC a cycle against 6 fC), pd2 falls 3 ns after early2, and the pair and its wiring load pu1 and pd2.
     - high
     - MAp left out; the pair 3 um each; its column under stage 2, so pd2's wiring is 8 fF, not 21 fF.
     - Pump bench, tt, 0.6 V, efficiency row; 0.25 ns debug runs in the design notes (40.88 % against 41.03 % before the pair).
   * - K2
     - clk4 now falls with pu1, not after clk1 has risen: at tt it falls 1.06 ns after clk1's mid-swing, as n3 rises above out (1.1 ns); at fs, 0 C, 0.75 V 0.48 ns against 0.53 ns. MO returns 33 fC a cycle at slow_cold and about 20 fC at tt.
     - medium
     - None: pu1's fall is what turns clk1's PMOS on, and the charge returned is about 3 % of a cycle's load charge and is in the efficiency figure.
     - Review runs (step deck at slow_cold, pump deck at tt, fs); no bench measures the edge order.
   * - K3
     - pd2 falls 3.0 ns after early2 at tt, 9.7 ns at slow_cold and 8.7 ns at fs, 0.55 V, so the pair holds clk4 low against MBp; at slow_cold clk4 crosses mid-swing 19.8 ns before clk1 falls. The edge rides on MNH (Vin of drive), which now also carries MCn's gate.
     - low
     - None: the margin before clk1 falls stays positive at every corner run.
     - Review runs (step deck at slow_cold, pump deck at tt, fs at 0.55 V).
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

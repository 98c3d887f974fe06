Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them. Up to the entry Stage bench against the pump bench they are from the
schematic; from Slips in the first drawing of the core on, each names its core: the schematic core
or the drawn core extracted.

Clock generator latch too slow at slow_cold
-------------------------------------------
With 1 um NOR and feedback gates at L = 0.5 um, the latch took about 110 ns to settle at slow_cold,
longer than the half period, and the phases never reached the rail. The series PMOS of each NOR were
widened to 4 um, and each feedback inverter pair was made fast only on the edges that set the dead
time. The dead time is now 5.6 ns at tt and 30 ns at slow_cold (clock bench).

Four-stage driver stalled at slow_cold
--------------------------------------
A four-stage driver with a taper of 5 took 30 to 40 ns a stage at slow_cold, and clk1 stopped
switching. The drivers are now six stages with a taper of about 2.5, and drv2 is an exact half of
drv1, with a dummy load on ph2 that matches what drv1 and drv4 put on ph1. The non-overlap is
balanced (5.4 and 6.4 ns at tt, clock bench).

clk1 rose to only 0.4 V at slow_cold
------------------------------------
The kit's PMOS current at L = 0.35 um falls almost linearly with Vds near threshold, so the planned
final PMOS of Wn/4 (38 um) could not carry the pump's 20 to 37 uA. The final PMOS is 100 um; the rise
residual is 26 mV at slow_cold (clock bench).

Kit junction diodes stop the transient
--------------------------------------
With the kit's p-well to deep n-well diode on the stage p-wells the whole pump advanced by about
0.1 ps a step and 2 us took over 6 minutes; with the deep n-well diode standing in at the p-well's
600 um2 the transient aborted in the first 8 ns, while the p-wells floated about 0.6 V above their
nodes before the select pairs had any drive. The stage p-well junctions became their capacitance
alone (0.21 pF each, an estimate), and the stress measurement counts those elements as junctions, so
their forward bias is still in body_v.

Kit junction diode current in the transient
-------------------------------------------
With the deep n-well to substrate diode (diode_ps2dn) on the other wells, out rose by about 14 uA
worth of charge while MO was off, and the pump bench read 2.216 V and 69 % at tt. Those figures
were not physical. Every well junction is now its capacitance at the kit diode's 0.35 fF/um2. A DC
sweep of diode_ps2dn at 1000 um2 gives 0.65 pA at 0 V, so the area is scaled as the model expects
and the cause of the transient current is not found. It stays an open item.

Charge returned through MS in the dead time
-------------------------------------------
With MN and MP gated from node, MS stayed on while prev's clock fell, and node followed prev
down. MN and MP now take their gates from u, a copy of node that a kill clock lifts before the
transfer phase ends. Three sizing attempts on that scheme (MN 30 um with a 1.25 pF CU was the
best) reached at most 31.2 % efficiency at tt (pump bench, schematic), because the kill clocks
still came from a NAND of the phase and the clock.

Kill clocks stuck high at slow_cold
-----------------------------------
The kill clocks were the NAND of a phase and its clock. At slow_cold the six-stage driver takes
about 85 ns and the phase is high for about 65 ns, so the phase and the clock were never high
together, clk3 and clk4 stayed high and C4 never swung (pump bench, slow_cold, 0.55 V). The kill
clocks now come from an early tap of the same driver chain, so their advance is a number of stages
at every corner. This took tt efficiency to 38.7 % (pump bench, tt, 0.6 V).

Longer dead time stopped the latch
----------------------------------
Three variants with more delay in the latch's feedback paths left ph1 stuck low at slow_cold
(pump bench, slow_cold, 0.55 V). The dead time was left as it was.

MS gate charge cost efficiency
------------------------------
The gate charge of MS goes to prev every cycle when MN turns it off. MS of 30 um gave 38.2 %,
15 um 40.6 %, 10 um 41.9 % and 6 um 42.4 % at tt (pump bench, tt, 0.6 V). MS is 10 um, which
still passes the transfer with 0.61 V or more of gate drive at tt. MP of 1 um instead of 2 um
added 0.2 points.

MD4 forward biased at start-up
------------------------------
With MD4 and MB4 in a p-well on n2, n3 was pumped below n2 in the first cycles and MD4's drain
junction reached 0.88 V of forward bias (stress bench, fast_hot, 0.75 V). The p-well is now the
lower of n2 and n3 through a select pair.

Deep n-wells that followed their nodes
--------------------------------------
With each stage's deep n-well at the higher of prev and node through two PMOS, the well lagged
each rising edge, and the PMOS source junctions were forward biased by up to 0.7 V in steady
state (stress bench, fast_hot, 0.75 V). Tying each deep n-well to its node removed the lag but
swung 0.44 pF with every node and cut tt efficiency from 46.6 % to 39.7 %. The deep n-wells are
now on vin (stage 1) and out (stages 2 and 3), which do not swing: 46.6 % at tt and a steady
forward bias of 0.28 V or less. Their p-well junctions reach 0.22 V while the pump starts.

p-well lag behind prev
----------------------
The p-well select pair turns on only a threshold past the crossing, so when prev's clock fell
the p-well lagged prev and the MS and MD junctions saw 0.33 V of forward bias in steady state
(stress bench, fast_hot, 0.75 V). MWd ties the p-well to prev from the kill onwards; 0.21 V.

MP's drain above its n-well at start-up
---------------------------------------
While the pump starts, next's low level is below prev, and MN holds g at prev. With MP's n-well
on next, MP1's drain junction reached 0.94 V of forward bias (stress bench, slow_cold, 0.75 V).
MP's n-well is now the higher of next and prev, and the worst forward bias of the whole run fell
to 0.70 to 0.73 V, which now comes from the first few hundred nanoseconds after vin steps up.

Kill advance and clk4
---------------------
With the kill and clk4 both taken from the driver's third stage through two inverters, the advance
was one stage (2.1 ns at tt, clock bench), MS2 returned 133 fC a cycle and MO 31 fC at tt against
budgets of 50 fC and 20 fC (pump bench, tt, 0.6 V). Taking both from the first stage gave three
stages of advance, but clk4 then fell before clk1 rose, while n3 was still low, and MO returned
1.27 pC a cycle with 36.5 mV of ripple. clk4 is now the NAND of clk1 and clk1 two stages early,
so it falls only after clk1 has risen. With that clk4, three-stage kills for all three switches
took MS2 and MS3 under 0.01 fC at tt, but with the sink removed the output at slow_cold (mean over
25 to 30 us) was 0.35 V, against 0.62 V with one-stage kills and 1.18 V with neither change: the
extra stages are about 45 ns of the 65 ns clock window there, and the NAND shortens MO's window.
The kill clocks keep the one-stage advance, and with the NAND clk4 MS2 returns 35 fC, MS3 54 fC and
MO 14 fC a cycle at tt (46.9 %). The slow_cold cost stays open with the start-up below.

Pump rests in a low state at slow_cold
--------------------------------------
At slow_cold and 0.55 V the loaded pump settles near 0 V (0.027 V, pump bench), and with the
sink removed its output is still rising through 0.74 V at 30 us. The lvt NMOS carries 0.33 uA/um at Vgs = Vds = 0.55 V there, but
26 nA/um at 0.45 V and 6 nA/um at 0.4 V (about 60 mV a decade, DC sweep at ss, 0 C). Near 0 V the
sink already draws 2 to 5 uA, so each stage must pass about 1 pC within the 50 to 60 ns that its
clock is high, and every transfer device then drops nearly Vin. No stage gains voltage, and the
MS gates, which never rise above next's high level, get no more drive than a diode. Attempts, all
at slow_cold and 0.55 V on the pump bench:

===========================================  ==========  =============================
attempt                                       vout (V)    cost
===========================================  ==========  =============================
MS 90 um and MD 30 um                         0.048       tt efficiency 28.5 %
MD 100 um                                     0.064
MN1's source on vss                           0.044       tt efficiency 17.6 %
PMOS start-up diode of 50 um in each stage    0.076       a PMOS in the deep n-well
===========================================  ==========  =============================

The PMOS diode is twenty times stronger than the NMOS at 0.4 V, but a stage still drops about
0.4 V at the current it must carry. Starting under load at slow_cold needs a start-up aid that
does not rely on the stage's own nodes.

Later attempts, same bench and corner:

===========================================  ==========  =============================
attempt                                       vout (V)    cost or finding
===========================================  ==========  =============================
dead time of the clock generator changed     0.03-0.046  none; the nodes still rise
                                                          together
ideal sources: final driver gates at 2 Vin,   1.97        5.4 us start-up; the always-on
ideal 2 Vin kick on each MS gate                          kick costs 5 to 7 uA at tt
ideal sources: driver gates at 2 Vin alone    1.08        the MS gates stay at next's
                                                          high level
DC rail doubler for the gate drive            not run     the rail itself fell to 0.55
                                                          to 0.85 V under 1 to 2 uA: its
                                                          reset NMOS has Vin of drive
local kick at each MS gate from a pumped      0.95        tt efficiency 37 to 39 %
node, drivers twice as wide
final clock devices with bootstrapped gates   1.86        21.7 us start-up (pump bench,
from each phase's pre-driver (built)                      slow_cold); tt 47.1 %
===========================================  ==========  =============================

The cause was in the clocks, not in the stages: with clk1 sagging to 0.4 V under the transfer,
no stage could gain, and with stiff, well-timed clocks the existing stages start at slow_cold
without any kick (the core bench, the core alone on the pre-drivers' typical edges, starts in
9.8 us at slow_cold, 0.55 V and gives 1.96 V). The fix is the bootstrapped final clock stages in
Changes to the plan since its review (section Final clock stages with bootstrapped gates, split by
phase).

Measurement failed on a pump that did not start
-----------------------------------------------
At slow_cold and 0.5 V MS3 moved no charge, and the measurement stopped with an error, so none of
that run's figures were reported. Where the output has not reached the start-up floor, a switch
with no forward charge is now noted and its figures left out; in a running pump it is still an
error.

Stage bench against the pump bench
----------------------------------
The stage block bench returned 0.55 pC a cycle through MS2 at tt, where the pump bench gave
35 fC. Its ideal clocks had 6.25 ns linear edges with the kill clocks 3 ns ahead, so each kill
was only half done when prev's clock began to fall, and MS2 still conducted. The real final
stages switch in about 1 ns on a falling edge and 5 ns on a rising one (clock bench, tt). With
2 ns edges the stage bench returns 1.9 fC through MS2 and 0.002 pC through MS1, as the pump bench
does (1.9 fC and 43 fC; stage bench and pump bench, tt, 0.6 V, signoff sim).

Slips in the first drawing of the core
--------------------------------------
The first drawings of layout/lepvo_core.py failed signoff's DRC or LVS on the core
(``signoff run signoff/lepvo_core.toml``) in five ways, each mended in the script: via3 cuts
placed where a capacitor strap had no metal3 under them; short metal3 stubs under the minimum
metal3 area; MIM units closer than the capm.11 spacing; the straps of C6 drawn to the wrong
corners, which joined its plates to the other clock; and the C4 to C6 columns stopping short of
their bus tracks, which left those capacitors open. The present script is DRC clean and LVS
matched (same command, SIGNOFF PASS).

The extracted core did not start at slow_cold
---------------------------------------------
With the drawn core in the pump, the pump at slow_cold and 0.55 V stayed at 0.060 V, where the
core's schematic gave 1.937 V with a 17.9 us start-up (pump bench, signoff sim, extracted and
schematic core). At 0.6 V the extracted pump still gave 2.22 V in 9.8 us. The first difference
found was pd1, the bootstrapped gate of clk1's final NMOS: it reached 0.80 V against 1.05 V on the
schematic, with 48 fF of the core's wiring on pd1 and lepvo_drv2's boost node x resting at 0.36 V
instead of vin before each boost (debug run of the pump deck with the pre-driver's nodes saved,
slow_cold, 0.55 V). The cause of x's low rest and its fix are in the entry Bootstrap node x of
lepvo_drv2 rested below vin; with pd1 at 1.0 V the extracted pump still did not start (entry
Extracted pump does not start at slow_cold, 0.55 V, below).

Kill clocks released before the other clock has fallen
------------------------------------------------------
Each kill clock is its phase through four stages, so its falling edge, which releases MP to charge
MS's gate from next, comes with the end of the phase: 7.7 ns before the other clock has fallen at
tt and 43 ns at slow_cold, 0.55 V (clock bench, schematic; make crossings). At slow_cold MS2's gate
then follows next while node is still high, and the transfer switches return 1.68 pC (MS1),
2.40 pC (MS2) and 0.70 pC (MS3) a cycle against a budget of 50 fC (switches bench, slow_cold,
0.55 V, schematic). Attempts, all on the schematic core (pump bench at slow_cold, 0.55 V and at
tt, 0.6 V; switches bench at slow_cold, 0.55 V; signoff sim):

==============================================  =============  ==========  =========================
attempt                                          slow_cold      tt          returned a cycle
(schematic core)                                 vout, start   efficiency  MS1 / MS2 / MS3 (fC)
==============================================  =============  ==========  =========================
as built                                         1.937 V,       55.4 %      1681 / 2401 / 703
                                                 17.9 us
kill final stage a NAND of the kill and the      1.476 V,       53.2 %      1531 / 143 / 994
other clock (clk3 held until clk2 rises, clk5    24.5 us
until clk1 rises), series NMOS 10 um
the same with series NMOS 30 um                  1.683 V,       47.7 %      not run
                                                 21.7 us
the same with a 36 um kill PMOS and a wider      1.873 V,       53.4 %      2641 / 16 / 41
stage 1 in lepvo_kill                            18.9 us
the same, MU of 0.42/2 um instead of 0.42/8      not run        54.0 %      2998 / 39 / 242
the NAND on clk5 only                            1.832 V,       54.9 %      486 / 2261 / 2616
                                                 17.7 us
==============================================  =============  ==========  =========================

Holding the kill until the other clock rises mends MS2 and MS3, but at slow_cold MS1 then
returns more: its turn-off device MN1 has its source on vin, so its drive is only the kick on u1
over vin, and u1, which MU refreshes too weakly at slow_cold, sits 0.1 V under n1 before each
kick (0.43 V against 0.55 V), so MN1 gets 0.38 V of Vgs and MS1's gate stays 0.8 V over vin
while clk1 rises (debug run of the switches deck with the clocks, gates and u nodes saved). No
attempt improved the slow_cold output, so the kill clocks are as built; the returned charge at
slow_cold stays open (signoff/pending, returned-charge), and a turn-off for MN1 that does not
rest on the kick over vin is the next step.
Bootstrap node x of lepvo_drv2 rested below vin
-----------------------------------------------
With the extracted core (about 48 fF of wiring on pd1) pd1 rose to only 0.80 V at slow_cold,
0.55 V. The cause was the 2 um, L 0.5 um MHn: while a was low it had to sink the reset current that
MRX sends into x through CX, and it held a at 0.12 to 0.2 V, so x rested at 0.37 to 0.47 V and each
boost had only part of the Vin step. MHn is now 6 um at L 0.35 um and CX 1 pF, and pd1 reaches
0.97 V (debug bench, slow_cold, 0.55 V, extracted core), at 43.1 % efficiency at tt (43.3 % before);
with the wider MRX of the next note it reaches 0.995 V.
A larger set (MRX 12 um, CXB 0.3 pF, MHn 8 um, MNH 12 um) held x within 20 mV of vin and gave pd1
1.0 to 1.05 V, but cost 1.2 to 2 points of efficiency at tt and did not start the extracted pump
either, so it was not kept.

Faster fall of a forward biased MPH
-----------------------------------
With the stronger MHn, a fell before MNH had pulled pd down, so x dropped below pd and MPH's drain
junction to its n-well on x reached 0.39 V (stress bench, slow_cold, 0.75 V, extracted core), with MHn and MNH both
8 um. MHn is now 6 um, under MNH's 8 um, so pd falls first.

Reset switches of the bootstraps forward biased at start-up
-----------------------------------------------------------
While the supply rose, the pre-driver chain swung only part of the way at slow_cold, x and xb
followed a and i5 instead of vin, and the first full fall of a put x 0.46 V below vin: MRX and
MRXB (p-wells on vin) reached 0.52 to 0.58 V of forward bias, MRY and MRYB (n-wells on vss) 0.44 to
0.53 V (stress bench, slow_cold, 0.75 V, extracted core). Each reset switch now has its own well at the lower (p-well)
or higher (n-well) of its node and the rail. A select pair gated by the node and by its complement
was enough without well capacitance (0.28 V), but with the wells' estimated capacitance it left
0.34 to 0.43 V: at the first full edges the node and its complement fell together, so the device
gated by the complement was off. A third device gated by the rail now pulls each well after its node
(4 um; 8 um on lepvo_drv2's x, whose boost is the largest), and the pre-drivers' worst forward bias
is 0.298 V (stress bench, slow_cold, 0.75 V, extracted core). Off the rails, the reset switches lost the forward
body bias that had lowered their thresholds, and the schematic pump at slow_cold, 0.55 V started in
20.5 us instead of 17.1 us. MRX and MRY are now twice as wide, with CXB and CYB of 0.15 pF: 19.3 us
(pump bench, schematic core) and 42.6 % at tt (pump bench, extracted core).

Extracted pump does not start at slow_cold, 0.55 V
--------------------------------------------------
No pre-driver change started the extracted pump within 30 us at slow_cold, 0.55 V: pd1 at 1.11 V
and pu1 at -0.46 V (bootstrap capacitors of 3.2 pF), a kill clock one or two stages earlier, or a
kill that ends after the clock edges, or an earlier early2 all left the output below 0.6 V.
With these pre-drivers and every extracted device, removing only the extracted wiring capacitance
inside the core gives 1.92 V with an 18.1 us start-up (pump bench deck run by ngspice on a copy of
the extracted netlist). With an earlier pre-driver set, the wiring on the pump nodes, the output
node and the MS gates each delayed the start by 1.4 to 6 us, and together they kept the pump in
its low state, every node at its clock's swing and about 2.9 uA into the load. The start-up margin
at 0.55 V is in the stages' start path, inside the drawn core. Two checks inside the core, each
drawn and extracted, did not start it either: MP of 3 um instead of 1 um (0.069 V) and MD of
30 um instead of 10 um (0.125 V; the schematic start-up only went from 17.9 to 17.3 us). The
extracted core alone, on its bench with the pre-drivers' typical edges at every corner, gives
1.804 V at slow_cold (signoff run of the core's configuration), so the drawn stages start when
their clocks and kills keep typical timing; at slow_cold the kills release 37 to 43 ns before the
other clock has fallen (entry Kill clocks released before the other clock has fallen). It stays an
open item, with the kill timing and MN1's turn-off as the next steps.

MP's drain above its n-well while the pump starts
-------------------------------------------------
While the pump starts the kill comes late, so node's rise lifts g above both next and prev, and
with MP's n-well on the higher of prev and next MP1's drain reached 0.61 V of forward bias (stress
bench, slow_cold, 0.75 V, schematic core). The n-well is now the higher of g and next (MQa, MQc),
with MQd holding it on next through the transfer phase: 0.28 V at most on the schematic core.
Moving it cost 0.2 us of slow_cold start-up (pump bench, 0.55 V, schematic core).

clk2 pulled below vss in the dead time
--------------------------------------
The kill of MS2 was weak because u lagged node (MN2 had 0.46 V of drive), so when clk1 fell, n2
and the floating clk2 followed n1 down: clk2 went 0.51 V below vss and n5 0.52 V below out (stress
bench, slow_cold, 0.75 V, schematic core). A clamp MK, a 10 um NMOS from vin to clk2 gated by pd1,
held clk2 from the moment clk1 began to fall (clk2's lowest level from 20 to 30 us went from
-0.30 V to -0.01 V), but with the extracted core it broke the supply step: the output after the
step fell to 1.077 V and was still falling, against 1.818 V with the same circuit without MK (step
bench, slow_cold, 0.75 to 0.55 V, extracted core; signoff run and signoff sim). After the step
stage 3 stopped: u3 floated at 1.63 V, above what n5 could turn MP3 on against, so g3 stayed under
n2 and MS3 never conducted (debug run of the step deck). MK was taken out of the core again; the
forward bias that it mended is part of the open body_bias row (0.376 V at slow_cold without it,
0.355 V with it; stress bench, extracted core).

u below prev while the supply rises
-----------------------------------
Stage 1's node sits far below vin while the pump starts, so a u refreshed from node never turned
MN on, and u sat 0.33 V below the p-well (stress bench, slow_cold, 0.75 V). MU now refreshes u from
prev, and MWe ties the p-well to u while u is a threshold below prev. A stronger MU (L 2 um) bled
away the kick (slow_cold output 1.87 V), and a diode from prev to u slowed the start-up to 20.7 us
(pump bench, slow_cold, 0.55 V, schematic core); neither was kept.

Wells dragged by gate coupling
------------------------------
When clk4 pulls n4 down, MO's gate drags its n-well 0.35 V under n3, and n3's rise pulls the output
stage's p-well 0.34 V over n2 through MB4's long gate (stress bench, schematic core). MWA and MWC
are now 4 um. A further select gated by n4 stretched the slow_cold start-up to 22 us and was not
kept.

Extracted wells are heavier than the schematic's
------------------------------------------------
The extracted wells carry 19 fF (MP's n-wells), 82 fF (the stage p-wells), 157 fF (the output's
deep n-well), 44 fF and 63 fF (the output stage's n-well and p-well), where the schematic core has
no well capacitance; a select pair leaves its well floating within a threshold (about 0.45 V at
slow_cold). On the extracted core the worst forward bias in the core's cells was still 0.380 V
(the output's deep n-well against n2 at n2's first swing) at slow_cold, 0.337 V at fast_hot and
0.327 V at tt, at 0.75 V. MDB of 16 um and MWb of 4 um took it from 0.39 to 0.38 V; the rest is
not mended.

The schematic start-up leans on forward body bias
-------------------------------------------------
Each change that held a well tighter slowed the slow_cold start-up on the schematic core: the
pre-drivers' own wells took it from 17.1 to 19.3 us, MP's n-well 0.2 us more, a select on MO's
n-well gated by n4 to 22 us, and one set of tighter selects stopped the pump (0.077 V) (pump bench,
slow_cold, 0.55 V, schematic core). MO of 88 um instead of 80 um won back part of it. The forward
body bias had been lowering the lvt thresholds while the pump started.

NMOS output diode not settled at 30 us
--------------------------------------
The first compare runs measured both pumps over the pump bench's window, 25 to 30 us. With the
extracted core the NMOS pump's output was still rising by about 34 mV/us at 30 us and read 1.648 V.
Run to 80 us, the same deck settled at 1.781 V by 40 us (tt, 0.6 V). The compare bench now runs to
50 us, measures over 45 to 50 us and prints each output's drift over that window. The schematic
NMOS pump and both PMOS pumps had settled by 25 us.

Equation (7) alone sits 56 to 103 mV above the pump
---------------------------------------------------
With C and Cs from the extracted core (31.7 pF and 0.20 to 0.29 pF a node at tt), equation (7) of
the published design gives 2.292 V at tt, 2.303 V at slow_cold and 2.276 V at fast_hot, against
2.236 V, 2.231 V and 2.174 V from the transistor pump (0.6 V, 5 uA, extracted core). The node
levels of the pump show the cause: each node loses charge each cycle besides the load's 1 pC,
0.37 pC (n1), 0.81 pC (n2) and 0.63 pC (n3) at tt and up to 1.73 pC (n3) at fast_hot, returned
in the dead times and spent on the switches' gates and wells. The model now takes each node's loss
from the core on ideal clocks with no load, where it is the kick that the node did not keep, and
agrees with the pump within 12.0 mV (tt), 12.8 mV (slow_cold) and 30.0 mV (fast_hot) (model
bench, signoff sim at 0.6 V, extracted core). The loss is also input charge that does not reach
the load, so it costs efficiency as well as output.

Capacitance probe with the nets at their working levels
-------------------------------------------------------
The first small-signal probe of the core held each net at its mean working level (n1 at 1.5 Vin,
n2 at 2.5 Vin and so on). Switches and floating gates then conducted, and n1 showed -1.2 pF to n2.
The probe now holds every net at one level, so that no MOS conducts, and each node's total less its
capacitance to its own clock is its Cs (0.20, 0.29 and 0.26 pF at tt, extracted core).

The core on ideal clocks settles slowly
---------------------------------------
Started from rough levels, the loaded core on ideal clocks gave 2.168 V at 8 us and 2.237 V at
20 us (tt, 0.6 V, extracted core), against 2.236 V from the whole pump. The unloaded run that gives
the model its node losses now lasts 20 us and prints the output's drift over its last 4 us (0.03 to
0.11 mV/us at 0.6 V).

What holds the extracted pump down at slow_cold
-----------------------------------------------
The review of the drawn core localised the low state with signoff's own pump deck at slow_cold,
0.55 V (extracted core), each run replacing one element by an ideal driver of the same logic, a B
source through 300 ohm (Lepvo plan review, section Review of the drawn core, the model and the
datasheet). Output at 30 us:

==========================================================  =========================
change in the copy                                           out at 30 us
==========================================================  =========================
none                                                         0.042 V
kill clocks at 2 Vin, or released after the other clock      0.056 to 0.060 V
has risen, or both
clk4 from an ideal driver of lepvo_drv4's logic, Vin swing   0.99 V
the same, 2 Vin swing                                        1.61 V
clk4 at 2 Vin and 0.2 pF kicks of 2 Vin on each MS gate      1.97 V (90 % at about 20 us)
the same with 0.5 pF kicks                                   1.95 V (90 % at about 14 us)
==========================================================  =========================

Two runs of this work on copies of the same decks (signoff sim of the pump bench on commit aa8068e
at slow_cold, 0.55 V and tt, 0.6 V, extracted core) confirm the split: with only clk4's pull-down
replaced by one 10 um NMOS whose gate is an ideal 2 Vin copy of lepvo_drv4's logic the output
reaches 1.075 V, and with ideal 2 Vin kicks of 0.2 pF in phase with clk2 (MS1, MS3) and clk1 (MS2)
added it starts in 22.7 us and gives 1.951 V, at 40.3 % efficiency at tt instead of 41.5 %. So
MO's gate drive (clk4) and the transfer switches' gate drive while the pump starts hold it down,
and the kill timing does not.

Start-up drive for MO and the transfer switches
-----------------------------------------------
Nine circuits for the two drives were tried on copies of the decks above: the change was added to
the extracted core as schematic devices on its nets, so each figure is from the extracted core plus
schematic additions. None is kept, because none meets both the slow_cold rows and the 40 %
efficiency row at tt.

============================================================  ===============  ============
attempt                                                       slow_cold,       tt
                                                              0.55 V           efficiency
============================================================  ===============  ============
kicks of 0.2 to 0.6 pF from clk2 (MS1, MS3) and clk1 (MS2),   0.13 to 0.15 V   38.1 %
Vin swing, with the ideal clk4 gate above
kicks of 0.1 and 0.2 pF from pd1 and pd2                      0.11, 0.07 V     39.9, 30.9 %
kick outputs sharing a pre-driver's boost node x              0.37 to 0.51 V   32.8, 34.7 %
kick drivers of their own, from the phase chains' early taps  0.34 to 0.39 V   37.9 %
clk4 with a bootstrapped NMOS gate after a Vin NAND of clk1   0.03 V           39.8 %
and early2 (pre-driver)
clk4 pull-down in series: gates pd2 and q (vin plus clk1)     0.97 to 1.06 V   38.7, 37.7 %
clock-coupled boost nodes (x = vin plus the clock), switched  0.92 V           37.7 %
2 Vin kicks of 0.2 pF, clk4 gated by the clk1 kick and pd2
the same with the reset devices' p-wells on vin               1.04 V           37.5 %
the same with the reset devices cross-coupled                 1.48 V, 25.1 us  36.9 %
============================================================  ===============  ============

The causes, one per line of the table:

- A kick of Vin swing only moves each gate about its own mean level, and that level falls: MN_k,
  which should restore g_k to prev, takes its gate from u_k, and u_k swings between about 0 and
  0.5 V while the pump starts (MU is far too weak at slow_cold), so g_1 rested at 0.1 to 0.2 V
  instead of vin. The kicks also cost 3.4 points at tt, because each gate swings 2 to 3 Vin while
  the kick swings Vin.
- A kick from pd1 or pd2 loads the bootstrap: pd1 fell from 0.93 V to 0.70 V at slow_cold.
- A second output on a pre-driver's boost node loads its chain: lepvo_drv1's pu1 was released 3 ns
  late at tt and clk1's final stage conducted through both devices, 27 to 29 uA instead of 19 uA
  (budget branches of the debug run).
- Kick drivers fed from the phase chains end their kick about 50 ns before the transfer clock falls
  at slow_cold, because the clock lags its phase by the driver's six stages, and reach only 1.2 Vin.
- The Vin NAND of the clk4 pre-driver took 45 ns to fall at slow_cold, so the bootstrapped gate
  reached 0.37 V inside clk4's window.
- A gate node q that rests at vin while clk1 is low gives the series NMOS Vin of drive before clk1
  rises at tt, and MO returns 232 fC a cycle.
- Boost nodes that rest at vin are reset through an NMOS whose source is vin: with the body on vss
  they rested at 0.28 to 0.48 V at slow_cold, and only the cross-coupled reset in a p-well on vin
  held them. The best circuit then starts in 25.1 us (limit 20 us), and its boost nodes and
  kicks cost 5 points at tt: the clk4 part alone gives 38.4 %, the kicks and boost nodes alone
  38.4 % (MS3 then returns 132 fC a cycle against the plan's 50 fC, and each boost capacitor loads
  its clock).

Two further runs bound the next step. Boost capacitors about ten times their load (4.5 and 2.6 pF)
with 8 um inverters and 16 um kick pull-downs give 1.665, 1.724 and 1.734 V with start-ups of 24.9,
24.5 and 24.3 us for kicks of 0.2, 0.35 and 0.5 pF (slow_cold, 0.55 V), and 35.7 % at tt with
0.35 pF, so a stronger kick alone does not reach the 20 us row. Kick capacitors parked on vss, as a
kick switched off by holding its clock low would leave them, cost 9.7 points at tt (0.2 pF,
31.9 %) and 5.9 points (0.1 pF, 35.7 %), because each gate then swings its whole 2 to 3 Vin across
them: a kick that is off in steady state must be disconnected from the gate, not parked.

A strong pull-down on clk4 alone does not give MO its drive. With the clock-coupled clk4 and no kicks,
at 16 us n4 swings between 0 and 0.53 V and n3's high level is 0.44 V (debug run, slow_cold, 0.55 V),
so MO's source-to-gate voltage is at most 0.44 V, under the lvt PMOS threshold there: clk4 brings n4
to 0 V quickly, but n4 cannot go below it while n3 is this low. MO needs n3 higher (the kicks on the
transfer switches) or clk4 swinging further (2 Vin gave 1.61 V in the review's runs).

The next steps are a start-up drive that is switched off once the output is up, and the efficiency
that the charge budget (README, section Results) shows can be won back in the final clock stages.

Later release of the kill clocks at typical
-------------------------------------------
The charge budget shows MS1 returning 195 fC a cycle at tt with the extracted core (25 fC on the
schematic), because clk3 releases MN1's hold before clk1 has fallen. A weaker pull-up in the first
stage of lepvo_kill delays only the release (the kill edge comes through its NMOS). Runs on copies
of the pump deck at tt, 0.6 V and fast_hot, 0.75 V and of the step deck at slow_cold (signoff sim on
commits aa8068e and 1fe07e5, whose circuits are the same; extracted core; both kill clocks changed):

=========================  ===========  ==================  ======================
first-stage PMOS            tt           fast_hot, 0.75 V    step row, slow_cold
=========================  ===========  ==================  ======================
1.5 um, L 0.35 (as built)   41.6 %       2.762 V             1.818 V
0.5 um, L 0.35              42.0 %       2.763 V             1.782 V
0.42 um, L 1                32.9 %       2.725 V             1.244 V
0.42 um, L 2                11.7 %       2.661 V             0.261 V
=========================  ===========  ==================  ======================

A release later than clk1's fall cuts the transfer window short, and the step row pays for it
first, so 0.4 points is all that this change buys. It is not built.

Smaller bootstrap capacitors in the pre-drivers
-----------------------------------------------
The pre-drivers take 6.0 uA at tt (charge budget). Smaller bootstrap capacitors (lepvo_drv1's CY and
lepvo_drv2's CX from 1 pF to 0.6 pF, and in the second and third rows also lepvo_drv1's CX and
lepvo_drv2's CY) were run on copies of the decks of the entry above; the last column is the
slow_cold pump with the ideal 2 Vin kicks and the ideal clk4 gate of the entry What holds the
extracted pump down at slow_cold, which starts in 22.7 us with today's capacitors:

===================================  ===========  ==================  =============  ==================
bootstrap                             tt           fast_hot, 0.75 V    step row       slow_cold, ideal
capacitors                                                                           start-up drives
===================================  ===========  ==================  =============  ==================
as built                              41.6 %       2.762 V, 25.2 mV    1.818 V        1.951 V, 22.7 us
CY1, CX2 0.6 pF                       42.5 %       2.762 V, 24.9 mV    1.834 V        1.845 V, 24.3 us
and CX1 0.2 pF, CY2 0.3 pF            42.7 %       2.762 V, 24.8 mV    1.832 V        1.778 V, 24.5 us
CY1, CX2 0.4 pF, CX1 0.15 pF,         43.0 %                           1.798 V        1.331 V, no start
CY2 0.2 pF
===================================  ===========  ==================  =============  ==================

The capacitors buy one point at tt, but the weaker bootstraps slow the start-up that a start-up drive
must give at slow_cold, so they stay as built until that drive is designed.

A wider MP_k was also run, with the ideal clk4 gate at slow_cold: 3 um more in parallel with each
1 um MP_k gives 1.344 V (1.075 V without), 7 um more the same 1.345 V, and at tt it costs 1.4 points
(MS2 then returns 413 fC a cycle), so MP_k's speed is not what holds the gates down.

MP3's source swing is the lever for the start-up
------------------------------------------------
MS3 takes its gate drive through MP3 from n5, which C5 pumps from clk2 by Vin on top of out. While
the pump starts out is near 0.15 V, so n5's high level is only about 0.6 V. Runs with C5's bottom
plate driven by an ideal copy of clk2 scaled by a factor, through 300 ohm (slow_cold, 0.55 V and
tt, 0.6 V, copies of the pump decks of commit aa8068e, extracted core):

=============================================  ===================  ===========
C5 driven by                                    slow_cold, 0.55 V    tt
=============================================  ===================  ===========
clk2 through the ideal source (check)           0.043 V, no start
1.5 times clk2                                  1.698 V, 21.7 us
2 times clk2                                    1.758 V, 17.5 us
2.5 times clk2                                  1.749 V, 17.3 us
1.5 times clk2, ideal 2 Vin gate on clk4's      1.897 V, 16.3 us     40.4 %
pull-down
2 times clk2, the same clk4 gate                1.861 V, 17.5 us     39.9 %
the same with ideal 2 Vin kicks of 0.2 pF on    1.970 V, 16.1 us
MS1 and MS2
the same with kicks of 0.5 pF                   1.974 V, 12.9 us
a real boost node on clk2 (4.5 pF, reset in a   1.685 V, 21.3 us     36.5 %
p-well on vin) switched to C5, clk4 as built
=============================================  ===================  ===========

A 2 Vin swing on C5 alone starts the extracted pump in 17.5 us with clk4 as built, where every kick
on the gates of MS1 to MS3 failed, because stage 3 feeds the output stage and MS3 is then the one
switch whose gate drive does not depend on the chain. The ripple at slow_cold is then 57 mV (18 mV
with the ideal clk4 gate), because MO's own drive is still that of V4. Left on in steady state the
drive costs about 5 points at tt with the real boost node (MS3 returns 1.3 pC a cycle and MO 3 pC
at slow_cold), and it would put about 3 Vin (2.25 V at 0.75 V) between MS3's gate and source, over
the 1.95 V rating. The next design is therefore a start-up mode: C5 driven by a 2 Vin clock while
the output is low, and by clk2 once it is up, with the switch-over and its detector reviewed before
they are built.

clk4 left high at slow_cold once the pump runs
----------------------------------------------
Fault: after the supply steps from 0.75 V to 0.55 V at slow_cold, the running pump's ripple grew to
53.8 mV over 95 to 100 us, against at most 30 mV (step bench run for 100 us, extracted core, signoff sim
on commit 3e82ecf). The pump bench had called the row met at slow_cold because its pump there does not
start (6.2 mV at 0.042 V).

Cause: lepvo_drv4 pulled clk4 down only through the NAND's two series NMOS with Vin of gate drive, so
within clk1's high time clk4 fell no lower than 0.37 V. C4 then barely moved n4, MO's gate stayed above
out less a threshold while n3 was low, and MO conducted backwards from out into n3. An ideal driver of
lepvo_drv4's logic on clk4 (300 ohm) gives 19.3 mV, which names the cause.

Runs, each a copy of signoff's step deck at slow_cold, 0.55 V (figures over 95 to 100 us) and of its
pump deck at tt, 0.6 V with the time step capped at 0.25 ns (efficiency over 25 to 30 us), extracted
core of commit 3e82ecf with one pull-down added to clk4 as a schematic device, each copy with
signoff's .spiceinit:

==========================================================  ==========  =======  =======
pull-down added to clk4                                     ripple, sc  out, sc  tt
==========================================================  ==========  =======  =======
none                                                        53.8 mV     1.803 V  41.03 %
NMOS 10 um gated by pd2                                     57.7 mV     1.775 V  35.86 %
PMOS 10 um to vss gated by pu1                              14.4 mV     1.913 V  40.17 %
PMOS 5 um gated by pu1                                      14.3 mV     1.913 V  40.33 %
PMOS 5 um gated by pu1, MAp (clk1's pull-up) taken out      14.3 mV     1.913 V  40.47 %
NMOS 4 um on a node that pu1 passes from pd2, reset by pd1  38.5 mV     1.885 V  40.14 %
PMOS (pu1) over NMOS (pd2), 10 um each, in series           14.9 mV     1.883 V  40.62 %
PMOS (pu1) over NMOS (pd2), 5 um each, in series            14.5 mV     1.899 V  40.92 %
==========================================================  ==========  =======  =======

pd2 rises about a stage before clk1 does, so a pull-down on pd2 alone turns MO on while n3 is still
low. pu1 falls with clk1's rise but is released only with pd1's rise, so a pull-down on pu1 alone
stays on after early2 has fallen: at tt a 10 um one carried 311 fC a cycle against MBp. In series,
the pair conducts from pu1's fall (clk1's rise) to pd2's fall (the end of ph1, a few ns after
early2's fall), and mends the ripple for about 0.1 point.

Drawn, the pair cost more (the same two decks, extracted core of each commit):

============================================================  ==========  =======  =======
drawing                                                       ripple, sc  out, sc  tt
============================================================  ==========  =======  =======
6 um and 5 um beside the NAND under stage 3 (commit cfe677b)  15.2 mV     1.860 V  40.36 %
the same column under stage 2, beside clk2's final stage      14.8 mV     1.886 V  40.60 %
and MAp taken out                                             14.8 mV     1.886 V  40.75 %
and MAp on pd2 instead of clk1, 12 um                                              40.50 %
and MAp on pd2, 2 um                                                               40.67 %
and MAp taken out, the pair 3 um each                         14.6 mV     1.892 V  40.88 %
and MAp taken out, the pair 2 um each                         14.5 mV     1.893 V  40.90 %
============================================================  ==========  =======  =======

Under stage 3 the pd2 track ran about 190 um from clk2's final stage and took 21 fF of wiring, and
pu1 11 fF; under stage 2 pd2 takes 8 fF. MAp (gate clk1) fought the pair from pu1's fall until
clk1 had risen, 31 fC a cycle against 6 fC without the pair (review run, tt).

Fix: the series pair MCp and MCn, 3 um each, in lepvo_drv4, drawn as a column of its own under
stage 2, and MAp left out; clk4 is held by C4 between early2's rise and pu1's fall.

The first debug copies of this work lacked signoff's .spiceinit (ngbehavior=hsa and the others in
build/signoff/NAME/spice/), and gave 40.35 % for the unchanged pump at tt with 0.25 ns steps against
41.03 % with it. Every figure above is from copies that carry it.

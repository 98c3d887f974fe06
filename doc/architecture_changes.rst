Changes to the plan since its review
=====================================

The circuit in cells/ departs from the plan (Lepvo architecture, sections Cells, Stage k,
Output stage, and Clock generator and drivers) in the ways below. Each change was made after
a schematic run showed the planned circuit failing or wasting charge. The runs are named in
the design notes.

Kill clocks and the kicked gate node
------------------------------------

In the plan, MN_k and MP_k take their gates from node, and MS_k turns off only when prev's
clock falls. While that clock falls, MS_k still conducts and node follows prev down, so
charge returns from node to prev.

In the circuit, MN_k and MP_k take their gates from u_k, a copy of node. A capacitor CU
(1.25 pF) couples u_k to a kill clock, and a weak long NMOS MU (0.42/8 um, gate on g_k)
refreshes u_k to node while MS_k conducts. The kill clock rises one driver stage before the
clock of the transfer phase falls, so u_k is lifted by about 0.9 Vin. MN_k then pulls
g_k to prev and MP_k turns off, so MS_k is off before prev moves.

Each kill clock comes from the third-stage output of a clock driver (the clock's complement,
three stages ahead of it) through lepvo_kill, a two-inverter buffer. Its edges therefore come
before the clock's by one driver stage at every corner, a sixth of the driver's delay (which is
19.6 ns at tt on the clock bench and about 85 ns at slow_cold on the pump bench). An advance of
three stages returned no charge at tt but took about 45 ns of the 65 ns clock window at
slow_cold.

=========  ==============================  =====================
clock      complement of                   kills
=========  ==============================  =====================
clk3       clk2, one driver stage early    MS_1 and MS_3
clk5       clk1, one driver stage early    MS_2
=========  ==============================  =====================

clk4
----

The plan makes clk4 from the NAND of ph1 and clk1. At slow_cold the six-stage driver delay
is about 85 ns while ph1's high time shrinks to about 65 ns, so ph1 and clk1 are never high
together, the NAND does not switch, and clk4 stays high.

In the circuit, lepvo_drv4 is a NAND of clk1 and early, the fourth-stage output of clk1's own
driver (clk1 two stages early), and drives C4 directly. clk4 falls after clk1 has risen and
rises when early falls, about one driver stage before clk1 falls. A clk4 taken from an early
tap without the NAND fell before clk1 rose, while n3 was still low, and MO returned up to
0.24 pC a cycle from out.

The NAND's pull-down has Vin of gate drive, and at slow_cold, 0.55 V it left clk4 at 0.37 V
within clk1's high time, so MO conducted backwards from out into n3 while n3 was low. clk4 is
therefore also pulled down by a series pair whose gates are the pre-drivers' bootstrapped nodes:
a PMOS gated by pu1 (clk1's PMOS gate, about -0.8 Vin while clk1 is driven high) and an NMOS
gated by pd2 (clk2's NMOS gate, about 1.8 Vin during ph1). The pair conducts from clk1's rise
until pd2 falls at the end of ph1, which is before pd1 pulls clk1 down; a pull-down on pu1
alone stayed on until clk1 fell and fought the pull-up for the whole dead time. The NAND's
pull-up on clk1 is left out, because it fought the pair from pu1's fall until clk1 had risen;
clk4 is held high by C4 from early's rise until pu1 falls, while n3 is low. lepvo_drv4 thus has
the ports clk, early, pu, pd, out, vin and vss, and the core wires pu1 and pd2 to it. The pair
(3 um each) is drawn under stage 2, beside clk2's final stage, so that pd2's wire stays short.

Cost: two 3 um devices and 8 fF of wire on pd2. At tt, 0.6 V the pump's efficiency is 40.92 %
against 41.03 % without the pair (pump deck with 0.25 ns steps, extracted core); the pump bench,
whose steps reach 2 ns, reads 40.5 % against 41.9 % (signoff run on commit 72b8633).

Stage sizes
-----------

========  ================  ======================================================
device    plan              circuit
========  ================  ======================================================
MS_k      30 um, L 0.5      10 um, L 0.5
MD_k      not sized         10 um, L 0.5
MN_k      W/L 6x MP's       30 um, L 0.5 (W/L 60)
MP_k      not sized         1 um, L 0.35 (W/L 2.9)
MWc_k     none              2 um, L 0.5: pw to node, gate on g_k
MWd_k     none              2 um, L 0.5: pw to prev, gate on u_k
========  ================  ======================================================

MS_k is narrower than the plan's 30 um because its gate charge is dumped into prev every
cycle. MWc_k ties the p-well to node while MS_k conducts, because the select pair alone
leaves the p-well a threshold below node then. MWd_k ties it to prev from the kill onwards,
so the p-well follows prev down when prev's clock falls instead of lagging it by a threshold.

Wells
-----

The plan ties every deep n-well to out. The circuit ties stage 1's deep n-well to vin and
those of stages 2 and 3 to out. These are the highest steady levels above each p-well, and
they do not swing. Deep n-wells that followed node, or the higher of prev and node through a
PMOS select pair, cost about 7 points of efficiency at tt and lagged each clock edge by up
to 0.7 V. The output stage's deep n-well stays at the higher of n2 and out.

MP_k's n-well is held at the higher of next and prev by a PMOS select pair (MQa_k, MQb_k).
In the plan it sits on next. While the pump starts, next's low level can be below prev, where
MN_k holds g_k, and MP_k's drain was forward biased by up to 0.94 V.

MD4 and MB4 sit in a p-well held at the lower of n2 and n3 by a select pair (MWC, MWD),
not on n2. During start-up n3 is pumped below n2, and a p-well on n2 forward biased MD4's
drain by 0.88 V.

Junctions in the schematic
--------------------------

The well junctions in lepvo_core are capacitances at the kit diode's 0.35 fF/um2, not the
kit's junction diode, which carried an unexplained current in the transient. The stress bench
still counts each of them in body_v as a junction, anode against cathode.

Final clock stages with bootstrapped gates, split by phase
----------------------------------------------------------

In the plan each clock has a six-stage tapered driver at Vin, and its final inverter's gates
swing Vin. At slow_cold, 0.55 V, Vin is about the lvt threshold: the final 150 um NMOS and
100 um PMOS carried about 0.3 uA/um at 50 mV, clk1 sagged to 0.4 V under the pump's
transfer, and the loaded pump rested at 0.027 V (pump bench, schematic).

In the circuit each clock's final PMOS and final NMOS have separate gates, each pushed
beyond the rails by a small bootstrap capacitor, so every final device sees about 2 Vin of
gate drive. lepvo_drv1, on ph1, drives the gate of clk1's PMOS (pu1, from vin down to about
-0.8 Vin) and of clk2's NMOS (pd2, from vss up to about 1.8 Vin); lepvo_drv2 does the same on
ph2 for clk2's PMOS and clk1's NMOS. A clock's pull-up and pull-down are thus switched by the
two non-overlapping phases, and the clock generator's dead time is their break-before-make
at every corner. Each bootstrap node is reset to its rail by a switch whose own gate is
bootstrapped (MRX, MRY), so no turn-off depends on Vin exceeding a threshold.

The final devices (lepvo_fin1: PMOS 40 um and NMOS 20 um; lepvo_fin2: 20 um and 10 um, all
at L 0.35 um) are in the drawn core; the bootstrap circuits are pre-driver stages outside it.
The kill clocks now come from each phase's own pre-driver: clk3 (kills MS_1 and MS_3) is ph1
four stages late, a stage before pd2 pulls clk2 down, and clk5 (kills MS_2) is ph2 four stages
late. clk4 rises with NOT ph2 three stages late, before pd1 pulls clk1 down.

Cost: four MIM bootstrap capacitors of 0.1 to 1 pF and 24 small devices a pre-driver; MO is
80 um (was 40) and C4 2 pF (was 1), because MO's gate has only about 0.5 V of drive while
the pump starts at slow_cold. The whole pump at tt, 0.6 V draws 39.7 uA at 47.1 % efficiency
(was 39.7 uA and 46.9 %), and at slow_cold, 0.55 V gives 1.86 V with a 21.7 us start-up
(was 0.027 V); both from the pump bench on the schematic, signoff sim.

The drawn core
--------------

The plan leaves the split between drawn and schematic cells open. The drawn cell, lepvo_core,
holds everything that carries the pump's charge or sits on a boosted node: the three stages, the
output stage, every pumping, kill and output capacitor, the final clock stages (lepvo_fin1,
lepvo_fin2), the kill clocks' final stages (lepvo_killfin) and clk4's driver (lepvo_drv4). The clock
generator and the pre-drivers stay schematic cells outside it. layout/lepvo_core.py draws it with
the three stages alike in orientation and wiring, each pumping capacitor as 20 MIM units of
27.4 um on an equal strap from its clock, and clk1's final stage as two halves (each PMOS 20 um,
NMOS 10 um), one under each stage that clk1 drives, so both of its capacitors see the same strap.
The core is 581.21 um by 191.25 um (111,155 um2).

Cost: the extraction adds 8.1 pF of wiring capacitance, most of it the MIM units' fringe between
their own plates (about 1.36 pF a pumping capacitor) and 0.47 pF from clk1 to vss; the
bootstrapped gate pd1 gains 48 fF, because it runs to both halves of clk1's final stage. The whole
pump at tt, 0.6 V gave 2.236 V at 41.9 % with the extracted core against 2.257 V at 54.7 % with
the core's schematic, and at slow_cold, 0.55 V it did not start (0.042 V) where the schematic core
gave 1.93 V (pump bench, signoff run and signoff sim, before clk4's bootstrapped pull-down).

Wells of the switches that move with their nodes
------------------------------------------------

The plan puts each MOS body on a rail or on one of its nodes. In the circuit the bootstraps'
reset switches (MRX, MRXB in a p-well; MRY, MRYB in an n-well, in lepvo_drv1 and lepvo_drv2) sit
in wells of their own, held at the lower (p-well) or higher (n-well) of their node and the rail by
a select pair and a follower gated by the rail; MP_k's n-well is the higher of next and g_k
(MQa_k, MQc_k), held on next through the transfer phase (MQd_k); MU_k refreshes u_k from prev,
and MWe_k ties the p-well to u_k while u_k is a threshold below prev. The reason is the forward
body bias while the pump starts: it fell from 0.61 V to 0.38 V (stress bench, slow_cold, 0.75 V,
extracted core).

Cost: eight more devices a pre-driver and three a stage, and start-up time: the forward bias had
been lowering the lvt thresholds, and the schematic core's slow_cold start-up went from 17.9 us to
19.5 us (pump bench, slow_cold, 0.55 V); tt efficiency with the extracted core went from 43.3 % to
41.9 %. MO is 88 um (was 80) to win back part of the start-up.

The PMOS output switch against an NMOS diode
---------------------------------------------

The published design (An Improved Highly Efficient Low Input Voltage Charge Pump Circuit) puts a
PMOS switch at the output of the dynamic CTS pump, with its gate kicked by a clock, in place of the
diode-connected NMOS. Its output is then equation (7) of section 2.2, which has no threshold term,
against equation (6) of section 1, which loses one Vth at the output.

make compare checks this on Lepvo. It runs the pump twice at tt, 0.6 V and 5 uA: once as drawn,
and once with lepvo_output_nmos, where MO is a diode-connected nfet_01v8_lvt of MO's W, L and fingers
(88 um, 0.35 um, 8) from n3 to out, in a p-well on out. Nothing else changes, so n4's circuit stays
and drives no gate. On the extracted core the NMOS pump is the PMOS core's extraction with MO's eight
pfet devices replaced by nfet diodes of the same W and L, so it keeps MO's wiring capacitance and
its own p-well is not drawn. Both pumps run to 50 us and are measured over 45 to 50 us, where each
output moves by less than 0.03 mV/us.

=========  ======  ==========  ========  ==========  ===========
core       switch  output (V)  loss (V)  efficiency  ripple (mV)
=========  ======  ==========  ========  ==========  ===========
schematic  PMOS    2.256       0.144     50.5 %      15.1
schematic  NMOS    1.825       0.575     42.5 %      11.8
extracted  PMOS    2.236       0.164     42.0 %      14.9
extracted  NMOS    1.782       0.618     34.5 %      12.7
=========  ======  ==========  ========  ==========  ===========

The loss is (N+1)Vin less the output, against 2.4 V. The figures are from make compare on commit
9cd4ff9 (compare bench, signoff sim, run folders build/compare/schematic and build/compare/extracted).

The NMOS diode loses 0.431 V more than the PMOS switch with the schematic core and 0.454 V more with
the extracted core. That is one threshold drop of the diode, as equation (6) against (7) predicts:
an operating point of the same diode alone at tt, 27 C gives 0.413 V at 5 uA and 0.469 V at 20 uA.
The PMOS switch thus removes the output's threshold drop. What the PMOS pump still loses (0.144 V
schematic, 0.164 V extracted) is the load and parasitic terms that both equations share. The input
current is about the same with either switch (37.2 against 35.8 uA schematic, 44.4 against 43.0 uA
extracted), so the lower output costs the NMOS pump 7.5 to 8 points of efficiency.

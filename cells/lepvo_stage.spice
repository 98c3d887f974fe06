* Lepvo pump stage
* MN and MP take their gates from u, a copy of node that kclk lifts by about 0.9 Vin one
* driver stage before the transfer phase ends. MN then pulls g to prev, so MS is off before
* prev's clock falls and no charge returns from node to prev. MU refreshes u to prev while
* MS conducts, and is weak so that it does not undo the kick.
* The deep n-well under pw is not a port: lepvo_core ties it to vin (stage 1) or out.
.subckt lepvo_stage prev node next clk kclk pw nwp vss
* transfer path
XMD prev prev node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: start-up path beside MS, about 3 uA at Vgs = Vin at slow_cold
XMS prev g node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: with its gate about 2 Vin over node at tt it passes the 1.2 pC transfer well inside the phase; its gate charge goes to prev every cycle (30 um gave 38.2 % efficiency and 10 um 41.9 % at tt, on the schematic before the bootstrapped clocks)

* gate drive of MS
XMN g u prev pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=30 nf=6 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 30 um: W/L 60, twenty times MP's, so g falls towards prev inside the one-stage kill advance while MP turns off
XMP g u next nwp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: charges the MS gate (about 0.05 pF) from next well inside the transfer phase (2 um gave 41.9 % efficiency and 1 um 42.1 % at tt, on the schematic before the bootstrapped clocks)

* n-well of MP: the higher of next and g, MP's own two terminals
* MN holds g at prev, which can sit above next's low level while the pump starts, and a late kill lets
* node's rise lift g above next and prev alike. With the n-well on next and prev MP's drain reached
* 0.61 V of forward bias (stress bench, slow_cold, schematic), and next stood 0.43 V over the n-well
* whenever prev and next were within a threshold (extracted, whose n-well carries 19 fF).
XMQa nwp g next nwp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: charges only MP's n-well, from next once next is a threshold above g
XMQc nwp next g nwp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: from g once g is a threshold above next; keeps up with g when node's rise lifts it (1 um left 0.46 V, stress bench, slow_cold, extracted)
XMQd nwp u next nwp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds the n-well on next through the transfer phase, while u is low and g is at most next, so it never rests a threshold below next

* kill node u
XMU u g prev pw sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 0.42/8 um: refreshes u over the transfer window, moves under 5% of the kick in the kill; to prev, not node, so the kick lifts u 0.9 Vin over prev even while node's low level is still far below prev (L = 2 um took slow_cold 0.55 V to 1.87 V)
XCU u kclk sky130_fd_pr__cap_mim_m3_1 W=25 L=25 $ 1.25 pF: about nine times the MN and MP gates on u (0.14 pF), so u moves 0.9 of kclk

* p-well select
XMWa pw node prev pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: moves the p-well charge each cycle
XMWb pw prev node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: moves the p-well charge each cycle, and takes the p-well (82 fF extracted) down when node falls below prev (2 um left it 0.35 V over n2, 4 um 0.34 V, stress bench, fast_hot, extracted)
XMWc pw g node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: holds the p-well on node while MS conducts
XMWd pw u prev pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: holds the p-well on prev from the kill until node next conducts, so it follows prev down without a threshold of lag (steady forward bias 0.33 V without it and 0.21 V with it, fast_hot, stress bench)
XMWe pw prev u pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: ties the p-well to u while u is a threshold below prev, as while vin rises and MU has no drive; off once u is refreshed (u 0.33 V below the p-well without it, stress bench, slow_cold)

* pumping capacitor
XC node clk sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20 $ 30 pF: 20 units of 27.4 um, 15,015 um2 against 14,982 for one 122.4 um plate
.ends

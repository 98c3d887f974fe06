* Lepvo clk1 final stage
* The two final devices of clk1, each with its own bootstrapped gate: pu from lepvo_drv1 (low on ph1),
* pd from lepvo_drv2 (high on ph2). The clock generator's dead time keeps them from conducting together.
.subckt lepvo_fin1 pu pd out vin vss
XMP out pu vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 40 um at 2 Vin of drive: about 230 ohm at slow_cold, against 1.8 kohm for 100 um at Vin; clk1 carries C1, C3 and C6
XMN out pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 20 um at 2 Vin of drive: about 125 ohm at slow_cold, against 880 ohm for 150 um at Vin
.ends

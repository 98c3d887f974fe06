* Lepvo clk2 final stage
* The two final devices of clk2, each with its own bootstrapped gate: pu from lepvo_drv2 (low on ph2),
* pd from lepvo_drv1 (high on ph1). The clock generator's dead time keeps them from conducting together.
.subckt lepvo_fin2 pu pd out vin vss
XMP out pu vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 20 um at 2 Vin of drive: about 460 ohm at slow_cold; clk2 carries C2 and C5, half the load of clk1
XMN out pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um at 2 Vin of drive: about 250 ohm at slow_cold, half of clk1's
.ends

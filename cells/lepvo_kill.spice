* Lepvo kill-clock pre-driver
* The input is a clock driver's third-stage output, the clock's complement three stages ahead
* of it. Two more stages give the clock's complement one driver stage early, at every corner,
* because both come from the same chain. A NAND of the phase and the clock failed as
* a kill clock at slow_cold, where the six-stage driver delay (about 85 ns) outlasts the
* phase's high time (about 65 ns), so the NAND never switched.
.subckt lepvo_kill in a vin vss
* stage 1; stage 2 (lepvo_killfin) is in the core
XM1n a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: about 1/3 of the next stage, a light load on the tap
XM1p a in vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: pulls the next stage's gates up fast, for the falling kill edge's timing
.ends

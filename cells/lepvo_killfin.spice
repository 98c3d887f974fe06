* Lepvo kill-clock final stage
* Stage 2 of a kill-clock driver, driven by lepvo_kill's stage 1.
.subckt lepvo_killfin a out vin vss
XM2n out a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: the falling edge may lag; it only releases MN
XM2p out a vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 12 um: the rising edge is the kill and must finish inside its one-stage advance
.ends

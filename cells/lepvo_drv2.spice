* Lepvo clk2 pre-driver
* Stages 1 to 5 of the clk2 driver; the final stage (lepvo_fin2) is in the core. kill (stage 3,
* the clock's complement three stages ahead) feeds the kill clock of MS1 and MS3, and e
* (stage 5) drives the final stage.
.subckt lepvo_drv2 in e kill vin vss
* stage 1
XM1n a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 um: about 1/2.5 of the next stage
XM1p a in vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 2
XM2n b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.8 um: about 1/2.5 of the next stage
XM2p b a vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.45 nf=1 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 0.45 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 3
XM3n kill b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um: about 1/2.5 of the next stage
XM3p kill b vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 1.25 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 4
XM4n d kill vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=14 nf=3 ad=2.707 as=2.707 pd=19.83 ps=19.83 $ 14 um: about 1/2.5 of the next stage
XM4p d kill vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 5
XM5n e d vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=35 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ 35 um: about 1/2.5 of the next stage
XM5p e d vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=9 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 $ 9 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
.ends

* Lepvo clk1 pre-driver
* Stages 1 to 5 of the clk1 driver; the final stage (lepvo_fin1) is in the core. Three stage
* outputs leave the cell: kill (stage 3, the clock's complement three stages ahead) feeds the
* kill clock of MS2, early (stage 4, the clock two stages ahead) feeds clk4, and e (stage 5)
* drives the final stage.
.subckt lepvo_drv1 in e kill early vin vss
* stage 1
XM1n a in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um: about 1/2.5 of the next stage
XM1p a in vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 2
XM2n b a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ 3.6 um: about 1/2.5 of the next stage
XM2p b a vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.9 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 0.9 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 3
XM3n kill b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: about 1/2.5 of the next stage
XM3p kill b vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 4
XM4n early kill vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=28 nf=6 ad=5.413 as=5.413 pd=39.65 ps=39.65 $ 28 um: about 1/2.5 of the next stage
XM4p early kill vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ 7 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
* stage 5
XM5n e early vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=70 nf=14 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 70 um: about 1/2.5 of the next stage
XM5p e early vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=4 ad=3.915 as=3.915 pd=28.74 ps=28.74 $ 18 um: about Wn/4 (PMOS 4x stronger per um at slow_cold), 0.42 um least
.ends

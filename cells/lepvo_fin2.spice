* Lepvo clk2 final stage
* Stage 6 of the clk2 driver, driven by lepvo_drv2's stage 5.
.subckt lepvo_fin2 e out vin vss
XM6n out e vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=75 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ 75 um at L 0.5: sinks about 1.2x the mean edge current of C2 and C5 at slow_cold
XM6p out e vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=50 nf=10 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 50 um: PMOS current falls with Vds, so this width keeps the high residual near 25 mV at slow_cold
.ends

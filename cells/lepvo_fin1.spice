* Lepvo clk1 final stage
* Stage 6 of the clk1 driver, driven by lepvo_drv1's stage 5.
.subckt lepvo_fin1 e out vin vss
XM6n out e vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=150 nf=30 ad=23.2 as=23.2 pd=169.3 ps=169.3 $ 150 um at L 0.5: sinks about 1.2x the mean edge current of C1, C3 and C6 at slow_cold
XM6p out e vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ 100 um: PMOS current falls with Vds, so this width keeps the high residual near 25 mV at slow_cold
.ends

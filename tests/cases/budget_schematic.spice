* Lepvo charge budget test case: a small hierarchical core in the style of the schematic
.subckt lepvo_fin1 pu pd out vin vss
XMP out pu vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ clk1's pull-up
XMN out pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
.ends lepvo_fin1

.subckt lepvo_killfin a out vin vss
XM2n out a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM2p out a vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
.ends lepvo_killfin

.subckt lepvo_stage prev node next clk kclk pw vss
XMD prev prev node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMS prev g node pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2
+ ad=2.9 as=2.9 pd=21.16 ps=21.16
XMN g u prev pw sky130_fd_pr__nfet_01v8_lvt L=0.5 W=30 nf=6 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMP g u next pw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCU u kclk sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XC node clk sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20
cpw pw vss 10f $ a well's junction estimate
.ends

.subckt lepvo_output n3 out gate vss
XMO out n4 n3 out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=88 nf=8 ad=19.1 as=19.1 pd=135.9 ps=135.9
XC4 n4 gate sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 m=2
.ends lepvo_output

.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss
xf1 pu1 pd1 clk1 vin vss lepvo_fin1
xf2 pu2 pd2 clk2 vin vss lepvo_fin1
xk3 ka1 clk3 vin vss lepvo_killfin
xs1 vin n1 n2 clk1 clk3 pw1 vss lepvo_stage
xs2 n1 n2 n3 clk2 clk3 pw2 vss lepvo_stage
xs3 n2 n3 out clk1 clk3 pw3 vss lepvo_stage
xo n3 out clk3 vss lepvo_output
.ends lepvo_core

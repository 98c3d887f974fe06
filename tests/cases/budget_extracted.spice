* Lepvo charge budget test case: a small flat core in the style of Magic's extraction
* Fingers lie either way round, nets inside an instance are INSTANCE_NET, and wiring capacitors
* join nets that no device joins.
.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss
X0 vin xs1_g n1 pw1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X1 n1 xs1_g vin pw1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X2 vin vin n1 pw1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X3 xs1_g xs1_u vin pw1 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X4 pw1 n1 vin pw1 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X5 pw1 vin n1 pw1 sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X6 clk1 pu1 vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X7 vin pu1 clk1 vin sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X8 clk1 pd1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.35
X9 vss pd1 clk1 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X10 vin pu2 clk2 vin sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.35
X11 vss pd2 clk2 vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.35
X12 clk3 ka1 vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X13 clk3 ka1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X14 vin clk1 clk4 vin sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.35
X15 clk4 early2 vin vin sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.35
X16 n1 xs2_g n2 pw2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X17 n1 n1 n2 pw2 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X18 n3 xs3_g n2 pw3 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X19 out xo_n4 n3 nwo sky130_fd_pr__pfet_01v8_lvt ad=1.595 pd=11.29 as=1.595 ps=11.29 w=11 l=0.35
X20 n3 xo_n4 out nwo sky130_fd_pr__pfet_01v8_lvt ad=3.19 pd=22.58 as=1.595 ps=11.29 w=11 l=0.35
X21 nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35
X22 n1 clk1 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X23 n2 clk2 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X24 n3 clk1 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X25 xo_n4 clk4 sky130_fd_pr__cap_mim_m3_1 l=22.35 w=22.35
X26 out vss sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
Cw0 clk1 clk2 4.39647e-14
Cw1 n2 clk1 2.1e-15
Cw2 vin n1 1.3e-15
.ends

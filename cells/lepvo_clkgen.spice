* Lepvo clock generator
.subckt lepvo_clkgen clk ph1 ph2 vin vss
* complement of clk
XMCBn cb clk vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter making cb; L 0.5 um for a delay that tracks over corners
XMCBp cb clk vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 0.5 um PMOS, near the NMOS per um: equal widths
* matched delay for true clk
XMTGn ct vin clk vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate sized like the inverter: its delay matches cb
XMTGp ct vss clk vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate sized like the inverter: its delay matches cb
* NOR giving ph1
XMN1a ph1 cb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: only pulls ph1 low; L 0.5 um
XMN1b ph1 f2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small: only pulls ph1 low; L 0.5 um
XMP1a m1 f2 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, wide: rise of ph1 ends the dead time
XMP1b ph1 cb m1 vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, wide: rise of ph1 ends the dead time
* NOR giving ph2
XMN2a ph2 ct vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MN1a
XMN2b ph2 f1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MN1b
XMP2a m2 f1 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MP1a
XMP2b ph2 ct m2 vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches MP1b
* feedback delay from ph1
XMF1an f1b ph1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: only the rise of f1b sets the dead time
XMF1ap f1b ph1 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: rise of f1b is part of the dead time; L 0.5 um
XMF1bn f1 f1b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide: fall of f1 is part of the dead time; L 0.5 um
XMF1bp f1 f1b vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the rise of f1 sets no timing
* feedback delay from ph2
XMF2an f2b ph2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MF1an
XMF2ap f2b ph2 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MF1ap
XMF2bn f2 f2b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches MF1bn
XMF2bp f2 f2b vin vin sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches MF1bp
.ends

* Lepvo clk4 driver
* clk4 is low only inside clk1's high time, so MO turns on after n3 has risen and is off before
* n3 falls. Its load is C4 in series with n4 (MO's gate and junctions, about 0.15 pF) and 0.05 pF
* of wire.
* - Fall: the series pair MCp, MCn conducts while pu (clk1's PMOS gate, at about -0.8 Vin) is low
*   and pd (clk2's NMOS gate, at about 1.8 Vin) is high, from clk1's rise until pd falls at the end
*   of ph1, before pd1 pulls clk1 down. Both gates have about 2 Vin of drive, so clk4 reaches vss at
*   slow_cold, 0.55 V, where the NAND's pull-down with Vin of drive left it at 0.37 V.
* - Rise: early (NOT ph2, three stages late) turns MBp on, about two driver stages before clk1
*   falls. pd falls at about the same time (ph1 five stages late), so MBp and the pair overlap only
*   while pd falls; they would overlap for the whole dead time with pu alone (pu rises with pd1).
* - The NAND of clk1 and early (MAn, MBn, MAp) holds the same logic with Vin of drive, and so
*   sets clk4 while the bootstrapped gates are still rising with the supply.
.subckt lepvo_drv4 clk early pu pd out vin vss
XMAn out clk x vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: the NAND's pull-down, the falling edge only turns MO on and may lag
XMBn x early vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: series pair with XMAn
XMAp out clk vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 12 um: parallel pull-up, as XMBp
XMBp out early vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 12 um: lifts 0.2 pF by Vin in about 1.5 ns at tt (80 uA), inside the one-stage advance
XMCp out pu y vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um, Vsg up to 1.8 Vin: pairs of 5 and 10 um gave 14.7 and 14.6 mV of ripple at slow_cold, 0.55 V, and 10 um cost 0.17 points more at tt; 6 um matches MBp's finger
XMCn y pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 um at 1.8 Vin of drive: stronger than MCp, so MCp sets the edge; as small a load on pd2 as MCp is on pu1
.ends

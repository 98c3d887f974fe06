* Lepvo clk4 driver
* clk4 is low only inside clk1's high time, so MO turns on as n3 rises and is off before n3 falls.
* Its load is C4 in series with n4 (MO's gate and junctions, about 0.15 pF) and 0.05 pF of wire.
* - Fall: the series pair MCp, MCn conducts while pu (clk1's PMOS gate, at about -0.75 Vin) is low
*   and pd (clk2's NMOS gate, at about 1.65 Vin) is high: from pu's fall, which turns clk1's PMOS
*   on, until pd falls, ph1 five stages late. Both gates have about 2 Vin of drive, so clk4 reaches
*   vss at slow_cold, 0.55 V, where a pull-down with Vin of drive left it at 0.37 V. pd rises about a
*   stage before pu falls, and pu rises only with pd1, so neither gate alone times the window.
* - Rise: early (NOT ph2, three stages late) turns MBp on, about two driver stages before clk1
*   falls. pd falls a few ns after early (3 ns at tt, 10 ns at slow_cold), which is the only time
*   MBp and the pair conduct together.
* - MAn and MBn, the NAND of clk and early with Vin of drive, pull clk4 down as before, and so set
*   it while the bootstrapped gates are still rising with the supply. The NAND's pull-up on clk is
*   left out: it fought the pair from pu's fall until clk1 had risen (25 fC a cycle at tt), and
*   clk4 is held high by C4 between early's rise and pu's fall, while n3 is low and still.
.subckt lepvo_drv4 clk early pu pd out vin vss
XMAn out clk x vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: the NAND's pull-down, the falling edge only turns MO on and may lag
XMBn x early vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 10 um: series pair with XMAn
XMBp out early vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 12 um: lifts 0.2 pF by Vin in about 1.5 ns at tt (80 uA), inside the one-stage advance
XMCp out pu y vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um at up to 1.75 Vin of drive: 2, 3 and 6 um all give 14.5 to 14.8 mV of ripple at slow_cold, 0.55 V; each um loads pu1
XMCn y pd vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um at 1.65 Vin of drive: stronger than MCp, so MCp sets the edge; each um loads pd2
.ends

* Lepvo output stage, NMOS switch
.subckt lepvo_output_nmos n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw vss

* output switch
* diode-connected, at MO's 88 um, L and fingers, so that only the device type changes against lepvo_output
* p-well on out, its source: no body effect on the diode's threshold. n3 falls below out by at most
* about Vin less a threshold, short of the drain junction's turn-on. The p-well sits in the deep n-well,
* which dnw holds at the higher of n2 and out
XMO n3 n3 out out sky130_fd_pr__nfet_01v8_lvt L=0.35 W=88 nf=8 ad=19.1 as=19.1 pd=135.9 ps=135.9

* n-well select
* MWA 4 um: when clk4 pulls n4 down, MO's gate drags the n-well with it while n3 is high; 1 um let
* n3 stand 0.35 V over the n-well while the pump starts (stress bench, slow_cold, schematic).
* MWB 1 um: charges only MO's n-well
XMWA nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWB nwo n3 out nwo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate node n4
* p-well select of MD4 and MB4: the lower of n2 and n3. In steady state n3 never falls
* below n2, so this is n2; during start-up n3 is pumped below n2, and a p-well on n2
* forward biased MD4's drain by 0.88 V (stress bench, fast_hot, schematic).
* MWC 4 um: n3's rise drags the p-well up through MB4's long gate; 1 um let it stand 0.34 V over n2
* while vin rises (stress bench, slow_cold, schematic). MWD 1 um: charges only the small p-well
XMWC pwo n3 n2 pwo sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWD pwo n2 n3 pwo sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/0.5 um: V4 inside its window at 1 uA, with the p-well at n2 in steady state
XMD4 n3 n3 n4 pwo sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keep MB4 one device: a stacked pair's middle node is pumped below n2 by channel charge.
* 0.42/20 um, longest single device: about 1 uA while n3 is high, tt
XMB4 n4 n3 n2 pwo sky130_fd_pr__nfet_01v8_lvt L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2 pF: about ten times MO's gate; two units of 22.35 um, 999.0 um2 against 998.6 for one 31.6 um plate
XC4 n4 clk4 sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 m=2

* MP3 source pair
* 10 um: refreshes n5 after MS3's gate charge within clk1's high time, slow_cold
XMN5 n5 n6 out out sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 2 um: n6 feeds only MN5's gate
XMN6 n6 n5 out out sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF: ten times the gate charge of MS3 and MN5
XC5 n5 clk2 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC6 n6 clk1 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* deep n-well select
* Hold the deep n-well at the higher of n2 and out, the two p-wells it carries,
* because n2 is above out during start-up and out is above n2 afterwards.
* MDA 8 um, MDB 16 um: the extracted deep n-well carries 157 fF, and n2's first full swing stood over
* it by 0.52 V with 1 um devices, 0.44 V with 4 um, 0.39 V with 8 um and 0.38 V with MDB at 16 um
* (stress bench, slow_cold, extracted)
XMDA dnw out n2 dnw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMDB dnw n2 out dnw sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16

* output capacitor
* 30 pF in 20 units of 27.4 um, 15,015 um2 against 15,000 for six 50 um plates
XCOUT out vss sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20
.ends lepvo_output_nmos

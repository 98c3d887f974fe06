* Lepvo ph1 pre-driver
* While ph1 is high this cell turns clk1's PMOS on and clk2's NMOS on; lepvo_drv2 does the
* reverse on ph2. The two final devices of each clock (lepvo_fin1 and lepvo_fin2, in the core) are
* thus driven from the two non-overlapping phases, and the clock generator's dead time is the
* break-before-make at every corner. Both final gates are bootstrapped to 2 Vin of drive: at
* slow_cold, Vin of drive gave about 0.3 uA/um at 50 mV, and clk1 sagged to 0.4 V under the pump's
* transfer.
*   pu: the gate of clk1's PMOS, vin down to about -0.8 Vin, from y (CY pushed down by c, reset to vss)
*   pd: the gate of clk2's NMOS, vss up to about 1.8 Vin, from x (CX pushed up by a, reset to vin)
* kill (ph1 two stages late) feeds the kill clock clk3 of MS1 and MS3 through lepvo_kill; early
* (NOT ph1 three stages late) is not used.
.subckt lepvo_drv1 in pu pd kill early vin vss
* phase chain
XM1n i1 in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.2 um: the old first stage, so the load on the phase is unchanged
XM1p i1 in vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.6 um: about Wn/2 (PMOS about twice as strong per um at slow_cold)
XM2n kill i1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: drives i3, early and the kill buffer
XM2p kill i1 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: about Wn/2
XM3n i3 kill vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: delay stage, so the kill tap is two stages ahead of the bootstraps
XM3p i3 kill vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: about Wn/2
XM4an i4 i3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: delay stage, about 2x stage 3
XM4ap i4 i3 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: about Wn/2
XM5an i5 i4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um: drives both bootstraps, about 2x stage 4
XM5ap i5 i4 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: about Wn/2
* early: NOT the phase, three stages late, for the clk4 NAND
XM4n early kill vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: drives the clk4 NAND's 10 um NMOS and 12 um PMOS
XM4p early kill vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: as the NMOS
* i5 low turns the clk2 NMOS on through MPH, and a (one stage later) lifts its gate
XMHn a i5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: the fall of a only returns x to vin
XMHp a i5 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um: its rise pushes about 0.05 pC through CX into pd
XCX x a sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ 0.3 pF: about six times the load at pd, so pd reaches about 1.8 Vin
XCXB xb i5 sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7 $ 0.15 pF: about five times the gate of MRX
XMRX x xb vin pwx sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: returns x to vin while a is low, with Vin of drive from xb at 2 Vin; p-well pwx. Twice the 2 um that had the p-well on vin, whose forward bias had lowered its threshold
XMRXB xb x vin pwxb sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: returns xb to vin while a is high; moves only the MRX gate
* p-wells of MRX and MRXB, each over a deep n-well on vin, at the lower of the node and vin. While
* the supply rose, the chain swung only part way at slow_cold, and with both p-wells on vin x and xb
* fell 0.5 to 0.58 V below vin at the first full edges (stress bench, slow_cold, 0.75 V).
XSX1 pwx xb x pwx sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds pwx on x while xb is high and x is being reset
XSX2 pwx x vin pwx sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds pwx on vin while x is lifted
XSX3 pwx vin x pwx sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: pulls pwx after x when x falls while xb is still low, as at the first edges; the select pair alone left 0.34 to 0.43 V
XSXB1 pwxb x xb pwxb sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds pwxb on xb while x is high and xb is being reset
XSXB2 pwxb xb vin pwxb sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds pwxb on vin while xb is lifted
XSXB3 pwxb vin xb pwxb sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: pulls pwxb after xb when xb falls while x is still low
XMPH pd i5 x x sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: joins pd to x with 2 Vin of drive; n-well on x
XMNH pd i5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: pulls pd to vss to release the NMOS, with Vin of drive
* cb (ph1, six stages late) high turns the clk1 PMOS on, and c (one stage later) pushes its gate down
XMEn cb i5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: its fall releases the PMOS through MPG
XMEp cb i5 vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: drives MNG, MPG, the c stage and CYB
XMFn c cb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=4 ad=3.36 as=3.36 pd=24.64 ps=24.64 $ 16 um: its fall pushes about 0.15 pC through CY into pu
XMFp c cb vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: the rise of c only lifts y back to vss
XCY y c sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 $ 1 pF: about six times the load at pu, so pu reaches about -0.8 Vin
XCYB yb cb sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7 $ 0.15 pF: about five times the gate of MRY
XMRY y yb vss nwy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um: returns y to vss while c is high, with Vin of drive from yb at -Vin; n-well nwy. Twice the 4 um that had the n-well on vss, whose forward bias had lowered its threshold
XMRYB yb y vss nwyb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: returns yb to vss while c is low; moves only the MRY gate
* n-wells of MRY and MRYB at the higher of the node and vss (on vss, y and yb rose 0.44 to 0.53 V
* above vss at the first full edges, stress bench, slow_cold, 0.75 V)
XSY1 nwy yb y nwy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds nwy on y while yb is low and y is being reset
XSY2 nwy y vss nwy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds nwy on vss while y is pushed down
XSY3 nwy vss y nwy sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: pulls nwy after y when y rises while yb is still high
XSYB1 nwyb y yb nwyb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds nwyb on yb while y is low and yb is being reset
XSYB2 nwyb yb vss nwyb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: holds nwyb on vss while yb is pushed down
XSYB3 nwyb vss yb nwyb sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: pulls nwyb after yb when yb rises while y is still high
XMNG pu cb y y sky130_fd_pr__nfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um: joins pu to y with 2 Vin of drive; p-well on y over a deep n-well on vin
XMPG pu cb vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um: lifts pu to vin to release the PMOS, with Vin of drive
cjy y vin 20f $ estimate: p-well of MNG, 60 um2
cpwx pwx vin 10f $ estimate: p-well of MRX and its three well devices over the deep n-well, 30 um2
cpwxb pwxb vin 9f $ estimate: p-well of MRXB and its three well devices, 25 um2
cnwy nwy vss 14f $ estimate: n-well of MRY and its three well devices, 40 um2
cnwyb nwyb vss 9f $ estimate: n-well of MRYB and its three well devices, 25 um2
.ends

* Lepvo pump core
.include lepvo_fin1.spice
.include lepvo_fin2.spice
.include lepvo_killfin.spice
.include lepvo_drv4.spice
.include lepvo_stage.spice
.include lepvo_output.spice

.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss

* final clock stages
* pu1, pd1: bootstrapped gates of clk1's PMOS and NMOS; pu2, pd2 those of clk2 (lepvo_drv1, lepvo_drv2)
xf1 pu1 pd1 clk1 vin vss lepvo_fin1
xf2 pu2 pd2 clk2 vin vss lepvo_fin2
xd4 clk1 early2 clk4 vin vss lepvo_drv4 $ clk4: low inside clk1's high time; rises with NOT ph2, before pd1 pulls clk1 down; MO's gate through C4
xk3 ka1 clk3 vin vss lepvo_killfin $ clk3: ph1 through four stages, a stage before pd2 pulls clk2 down; kills MS1 and MS3
xk5 ka2 clk5 vin vss lepvo_killfin $ clk5: ph2 through four stages, a stage before pd1 pulls clk1 down; kills MS2

* pump stages
xs1 vin n1 n2 clk1 clk3 pw1 nwp1 vss lepvo_stage
xs2 n1 n2 n3 clk2 clk5 pw2 nwp2 vss lepvo_stage
xs3 n2 n3 n5 clk1 clk3 pw3 nwp3 vss lepvo_stage

* output stage
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnwo vss lepvo_output

* Estimates below stand in for the layout until the core is drawn and extracted.

* estimated wire loads
cw1 n1 vss 0.1p $ estimate: top-plate strap and switch wiring
cw2 n2 vss 0.1p $ estimate
cw3 n3 vss 0.1p $ estimate
cwo out vss 0.1p $ estimate: output strap to the pad
cwc1 clk1 vss 0.3p $ estimate: clk1 trunk to C1, C3, C6
cwc2 clk2 vss 0.2p $ estimate: clk2 trunk to C2, C5
cwc4 clk4 vss 0.05p $ estimate: short clk4 wire to C4

* estimated MIM bottom-plate parasitic
* The kit's MIM model has none; metal3 over field is taken at 0.0126 fF/um2 of plate.
cb1 clk1 vss 0.38p $ estimate: C1, C3, C6 plates, 30,500 um2
cb2 clk2 vss 0.2p $ estimate: C2, C5 plates, 15,500 um2
cb4 clk4 vss 0.006p $ estimate: C4 plate, 500 um2

* estimated well junctions
* The kit's junction diode (parasitic diode_ps2dn) carries a non-physical transient current near
* 0 V bias: in a run with it, out rose by about 14 uA worth of charge while MO was off. Every well
* junction is therefore its capacitance alone, at the kit diode's 0.35 fF/um2, named cj, anode first.
* The stress bench counts each of them in body_v. Stage 1's deep n-well is on vin and those of
* stages 2 and 3 on out, the highest steady levels above their p-wells. Wells that followed their
* node, or the higher of prev and node, cost 7 points of efficiency at tt and lagged each clock
* edge by up to 0.7 V.
cjp1 pw1 vin 0.21p $ estimate: stage p-well, 600 um2
cjp2 pw2 out 0.21p $ estimate
cjp3 pw3 out 0.21p $ estimate
cjd1 vss vin 0.4375p $ estimate: stage deep n-well, 1250 um2
cjd2 vss out 0.4375p $ estimate
cjd3 vss out 0.4375p $ estimate
cjn1 vss nwp1 28f $ estimate: n-well of MP1, 80 um2
cjn2 vss nwp2 28f $ estimate: n-well of MP2, 80 um2
cjn3 vss nwp3 28f $ estimate: n-well of MP3, 80 um2
cjo1 pwo dnwo 35f $ estimate: MD4, MB4 p-well, 100 um2
cjo2 out dnwo 35f $ estimate: n5, n6 pair p-well on out, 100 um2
cjo3 vss dnwo 0.28p $ estimate: output deep n-well, 800 um2
cjo4 vss nwo 52.5f $ estimate: MO n-well, 150 um2
cjv vss vin 0.14p $ estimate: driver n-wells on vin, 400 um2
.ends lepvo_core

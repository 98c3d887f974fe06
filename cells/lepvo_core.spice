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
xd4 clk1 early2 pu1 pd2 clk4 vin vss lepvo_drv4 $ clk4: low inside clk1's high time, pulled down by the bootstrapped gates pu1 and pd2; rises with NOT ph2, before pd1 pulls clk1 down; MO's gate through C4
xk3 ka1 clk3 vin vss lepvo_killfin $ clk3: ph1 through four stages, a stage before pd2 pulls clk2 down; kills MS1 and MS3
xk5 ka2 clk5 vin vss lepvo_killfin $ clk5: ph2 through four stages, a stage before pd1 pulls clk1 down; kills MS2

* pump stages
xs1 vin n1 n2 clk1 clk3 pw1 nwp1 vss lepvo_stage
xs2 n1 n2 n3 clk2 clk5 pw2 nwp2 vss lepvo_stage
xs3 n2 n3 n5 clk1 clk3 pw3 nwp3 vss lepvo_stage

* output stage
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnwo vss lepvo_output

.ends lepvo_core

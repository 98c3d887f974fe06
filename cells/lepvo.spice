* Lepvo charge-pump bias generator
.subckt lepvo clk out vin vss
xclk clk ph1 ph2 vin vss lepvo_clkgen
xd1 ph1 pu1 pd2 k1 early1 vin vss lepvo_drv1 $ on ph1: clk1's PMOS and clk2's NMOS on
xd2 ph2 pu2 pd1 k2 early2 vin vss lepvo_drv2 $ on ph2: clk2's PMOS and clk1's NMOS on
xa1 k1 ka1 vin vss lepvo_kill
xa2 k2 ka2 vin vss lepvo_kill
xcore pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss lepvo_core
.ends lepvo

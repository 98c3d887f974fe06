* Lepvo charge-pump bias generator
.subckt lepvo clk out vin vss
xclk clk ph1 ph2 vin vss lepvo_clkgen
xd1 ph1 e1 k1 early1 vin vss lepvo_drv1
xd2 ph2 e2 k2 vin vss lepvo_drv2
xa1 k1 ka1 vin vss lepvo_kill
xa2 k2 ka2 vin vss lepvo_kill
xcore e1 early1 ka1 e2 ka2 out vin vss lepvo_core
.ends lepvo

* Lepvo charge budget test case: a top cell with a block placed twice and one off the supply
.subckt lepvo clk out vin vss
xclk clk ph1 ph2 vin vss lepvo_clkgen
xd1 ph1 pu1 pd2 k1 early1 vin vss lepvo_drv1
xa1 k1 ka1 vin vss lepvo_kill
xa2 k2 ka2 vin vss lepvo_kill
xr ph2 k2 lepvo_delay
xcore pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss lepvo_core
.ends lepvo

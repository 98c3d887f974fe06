Lepvo pump, loaded, from 0 V
.include ../cells/lepvo.spice

.param vdd=0.6 iload=5u

* supply and clock
* The supply rises from 0 V in 1 us, with every other node at 0 V, and the clock swings to the
* supply as it rises.
vin vin 0 pwl(0 0 1u {vdd})
vclk clkn 0 pulse(0 1 100n 1n 1n 99n 200n)
bclk clkx 0 v=v(vin)*v(clkn)
rclk clkx clk 1k

* pump and sensor load
xdut clk out vin 0 lepvo
csensor out 0 20p
bsink out 0 i = {iload}*tanh(v(out)/0.1)

.control
set num_threads=1
* n4 is xo.n4 in the schematic and xo_n4 in the extracted core; the measurement takes the one present
save v(out) v(vin) i(vin) v(xdut.xcore.n3) v(xdut.xcore.xo.n4) v(xdut.xcore.xo_n4)
* Every node starts at 0 V.
tran 0.5n 30u 0 2n uic
write pump.raw
.endc
.end

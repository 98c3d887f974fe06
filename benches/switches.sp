Lepvo pump, loaded, from 0 V, with each transfer switch's current
.include ../cells/lepvo.spice

.param vdd=0.6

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
bsink out 0 i = 5u*tanh(v(out)/0.1)

* Device currents are read from the schematic's devices: run with signoff sim --schematic.
.control
set num_threads=1
save v(out) v(vin) i(vin) v(xdut.xcore.n1) v(xdut.xcore.n2) v(xdut.xcore.n3) v(xdut.xcore.xo.n4)
+ v(xdut.xcore.xs1.g) v(xdut.xcore.xs2.g) v(xdut.xcore.xs3.g)
+ @m.xdut.xcore.xs1.xms.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xs2.xms.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xcore.xs3.xms.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xo.xmo.msky130_fd_pr__pfet_01v8_lvt[id]
* Every node starts at 0 V.
tran 0.5n 30u 0 2n uic
write switches.raw
.endc
.end

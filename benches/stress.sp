Lepvo pump, unloaded, terminal and body stress from 0 V
.include ../cells/lepvo.spice

.param vdd=0.75

* supply and clock
* The supply rises from 0 V in 1 us, with every other node at 0 V, and the clock swings to the
* supply as it rises.
vin vin 0 pwl(0 0 1u {vdd})
vclk clkn 0 pulse(0 1 100n 1n 1n 99n 200n)
bclk clkx 0 v=v(vin)*v(clkn)
rclk clkx clk 1k

* pump and sensor, no DC load
xdut clk out vin 0 lepvo
csensor out 0 20p

.control
set num_threads=1
* Every node starts at 0 V; every node is kept, because each MOS terminal is checked.
tran 0.5n 30u 0 1n uic
write stress.raw
.endc
.end

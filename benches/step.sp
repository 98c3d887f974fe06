Lepvo pump, loaded, supply stepped down from 0.75 V to the corner's supply
.include ../cells/lepvo.spice

.param vdd=0.55
.param vhigh=0.75

* supply and clock
* The supply rises from 0 V to 0.75 V in 1 us, holds until the pump has settled, falls to vdd
* between 20 and 21 us, and the clock swings to the supply throughout. The output is read over
* the last 5 us of the 100 us run, once it has settled at the lower supply (at slow_cold it is
* still moving at 40 us, and its ripple grows as it settles).
vin vin 0 pwl(0 0 1u {vhigh} 20u {vhigh} 21u {vdd})
vclk clkn 0 pulse(0 1 100n 1n 1n 99n 200n)
bclk clkx 0 v=v(vin)*v(clkn)
rclk clkx clk 1k

* pump and sensor load
xdut clk out vin 0 lepvo
csensor out 0 20p
bsink out 0 i = 5u*tanh(v(out)/0.1)

.control
set num_threads=1
save v(out)
* Every node starts at 0 V.
tran 0.5n 100u 0 2n uic
write step.raw
.endc
.end

Lepvo pump core alone, loaded, from 0 V
.include ../cells/lepvo_core.spice

.param vdd=0.55

* supply
* The supply rises from 0 V in 1 us, with every other node at 0 V.
vin vin 0 pwl(0 0 1u {vdd})

* core inputs
* The pre-driver outputs at typical (pump bench, tt, 0.6 V): early1 and ka1 rise 12 ns after
* ph1 and e1 falls 4 ns later; phase 2 starts 99.3 ns after phase 1. Each input swings to the
* supply with 2 ns edges through the output resistance of a pre-driver stage.
vpe1 pe1 0 pulse(1 0 16n 2n 2n 90.2n 200n)
vpy1 py1 0 pulse(0 1 12n 2n 2n 91.5n 200n)
vpa1 pa1 0 pulse(0 1 11.6n 2n 2n 93.1n 200n)
vpe2 pe2 0 pulse(1 0 115.3n 2n 2n 91n 200n)
vpa2 pa2 0 pulse(0 1 111.5n 2n 2n 93.4n 200n)
be1 se1 0 v=v(vin)*v(pe1)
by1 sy1 0 v=v(vin)*v(py1)
ba1 sa1 0 v=v(vin)*v(pa1)
be2 se2 0 v=v(vin)*v(pe2)
ba2 sa2 0 v=v(vin)*v(pa2)
re1 se1 e1 500
ry1 sy1 early1 2k
ra1 sa1 ka1 2k
re2 se2 e2 500
ra2 sa2 ka2 2k

* core and sensor load
xdut e1 early1 ka1 e2 ka2 out vin 0 lepvo_core
csensor out 0 20p
bsink out 0 i = 5u*tanh(v(out)/0.1)

.control
set num_threads=1
save v(out) v(vin) i(vin)
* Every node starts at 0 V.
tran 0.5n 30u 0 2n uic
write core.raw
.endc
.end

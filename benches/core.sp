Lepvo pump core alone, loaded, from 0 V
.include ../cells/lepvo_core.spice

.param vdd=0.55

* supply
* The supply rises from 0 V in 1 us, with every other node at 0 V.
vin vin 0 pwl(0 0 1u {vdd})

* core inputs
* The pre-driver outputs at typical (pump bench, tt, 0.6 V, one cycle at 11 us), each with 2 ns
* edges and scaled by the supply as it rises: pu1 and pu2, the bootstrapped gates of the clocks'
* PMOS, swing from vin down to -0.85 vin; pd1 and pd2, those of the NMOS, from 0 up to 1.93 vin;
* early2, ka1 and ka2 swing from 0 to vin. Each is driven through the output resistance of a
* pre-driver stage (1 kOhm for the bootstrapped gates, 2 kOhm for the others).
vpu1 ppu1 0 pulse(0 1 125.1n 2n 2n 96.4n 200n)
vpd1 ppd1 0 pulse(0 1 22.7n 2n 2n 94.2n 200n)
vpu2 ppu2 0 pulse(0 1 24.9n 2n 2n 95.2n 200n)
vpd2 ppd2 0 pulse(0 1 122.2n 2n 2n 94.1n 200n)
vpy2 ppy2 0 pulse(0 1 110.9n 2n 2n 105n 200n)
vpa1 ppa1 0 pulse(0 1 12.1n 2n 2n 104.2n 200n)
vpa2 ppa2 0 pulse(0 1 111.8n 2n 2n 104.7n 200n)
bpu1 spu1 0 v=v(vin)*(1-1.85*v(ppu1))
bpd1 spd1 0 v=v(vin)*1.93*v(ppd1)
bpu2 spu2 0 v=v(vin)*(1-1.85*v(ppu2))
bpd2 spd2 0 v=v(vin)*1.93*v(ppd2)
bpy2 spy2 0 v=v(vin)*v(ppy2)
bpa1 spa1 0 v=v(vin)*v(ppa1)
bpa2 spa2 0 v=v(vin)*v(ppa2)
rpu1 spu1 pu1 1k
rpd1 spd1 pd1 1k
rpu2 spu2 pu2 1k
rpd2 spd2 pd2 1k
rpy2 spy2 early2 2k
rpa1 spa1 ka1 2k
rpa2 spa2 ka2 2k

* core and sensor load
xdut pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin 0 lepvo_core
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

* Lepvo clock generator and drivers bench
* Run at any corner with signoff sim (signoff/lepvo.toml, bench clock), which supplies the models,
* the temperature and vdd.
.param vdd=0.6
.param vin={vdd}
.include ../../cells/lepvo_clkgen.spice
.include ../../cells/lepvo_drv1.spice
.include ../../cells/lepvo_drv2.spice
.include ../../cells/lepvo_kill.spice
.include ../../cells/lepvo_core.spice

* supply, with a zero-volt source in each block's supply to read its current
Vvin vin 0 {vin}
Vcg vin vin_cg 0
Vd1 vin vin_d1 0
Vd2 vin vin_d2 0
Vd4 vin vin_d4 0

* external clock: 5 MHz, 1 ns edges, through 1 kOhm
Vck ext 0 PULSE(0 {vin} 10n 1n 1n 99n 200n)
Rck ext clk 1k

Xcg clk ph1 ph2 vin_cg 0 lepvo_clkgen
Xd1 ph1 pu1 pd2 k1 e1 vin_d1 0 lepvo_drv1
Xd2 ph2 pu2 pd1 k2 e2 vin_d2 0 lepvo_drv2
* final stages, as in the core, on the drivers' supply
Xf1 pu1 pd1 clk1d vin_d1 0 lepvo_fin1
Xf2 pu2 pd2 clk2d vin_d2 0 lepvo_fin2
Xd4 clk1 e2 clk4d vin_d4 0 lepvo_drv4
* kill clocks, each loaded by an estimated 0.3 pF for its kill capacitors' floating nodes
Xa1 k1 ka1 vin_d4 0 lepvo_kill
Xk3 ka1 clk3 vin_d4 0 lepvo_killfin
Xa2 k2 ka2 vin_d4 0 lepvo_kill
Xk5 ka2 clk5 vin_d4 0 lepvo_killfin
Ck5 clk5 0 0.3p
Ck3 clk3 0 0.3p
* zero-volt sources reading each driver's output current
Vo1 clk1d clk1 0
Vo2 clk2d clk2 0
Vo4 clk4d clk4 0

* pumping capacitors: cap_mim_m3_1, 122.4 um square = 30.0 pF, 22.2 um square = 1.00 pF, 31.6 um square = 2.0 pF
XC1 n1 clk1 sky130_fd_pr__cap_mim_m3_1 W=122.4 L=122.4
XC3 n3 clk1 sky130_fd_pr__cap_mim_m3_1 W=122.4 L=122.4
XC6 n6 clk1 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC2 n2 clk2 sky130_fd_pr__cap_mim_m3_1 W=122.4 L=122.4
XC5 n5 clk2 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
XC4 n4 clk4 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* bottom-plate parasitic estimate, 0.2 pF per 30 pF capacitor
Cb1 clk1 0 0.4p
Cb2 clk2 0 0.2p
* pump at each top plate: 0.4 pF to ground and 30 kOhm to 2 Vin (about 1 pC an edge);
* the 1 pF nodes feed gates only: 0.1 pF and 300 kOhm (about 0.1 pC an edge)
Vtop top 0 {2*vin}
Cp1 n1 0 0.4p
Rp1 n1 top 30k
Cp3 n3 0 0.4p
Rp3 n3 top 30k
Cp2 n2 0 0.4p
Rp2 n2 top 30k
Cp6 n6 0 0.1p
Rp6 n6 top 300k
Cp5 n5 0 0.1p
Rp5 n5 top 300k
Cp4 n4 0 0.1p
Rp4 n4 top 300k

.save v(vin) v(clk) v(ph1) v(ph2) v(clk1) v(clk2) v(clk4) i(vcg) i(vd1) i(vd2) i(vd4) i(vo1) i(vo2) i(vo4) i(vvin)
.tran 0.1n 3u 0 0.1n uic

.control
set num_threads=1
run
meas tran vsup avg v(vin) from=1u to=3u
let c1 = v(clk1)/vsup
let c2 = v(clk2)/vsup
let c4 = v(clk4)/vsup
let p1 = v(ph1)/vsup
let p2 = v(ph2)/vsup
* one steady cycle after 2 us: clk1 falls, clk2 rises, clk2 falls, clk1 rises
meas tran t1f when c1=0.5 fall=1 td=2u
meas tran t2r when c2=0.5 rise=1 td=$&t1f
meas tran t2f when c2=0.5 fall=1 td=$&t2r
meas tran t1r when c1=0.5 rise=1 td=$&t2f
let tdd = t1r - 95e-9
meas tran d1 when p1=0.5 rise=1 td=$&tdd
let drv1_delay_ns = (t1r - d1)*1e9
* clk4 falls after clk1 rises and rises before clk1 falls
meas tran t4f when c4=0.5 fall=1 td=$&t1r
meas tran t1f2 when c1=0.5 fall=1 td=$&t1r
meas tran t4r when c4=0.5 rise=1 td=$&t4f
let nonoverlap_12_ns = (t2r - t1f)*1e9
let nonoverlap_21_ns = (t1r - t2f)*1e9
let clk4_lag_fall_ns = (t4f - t1r)*1e9
let clk4_lead_rise_ns = (t1f2 - t4r)*1e9
* dead time at the clock generator (ph1 and ph2 at 50%)
meas tran p1f when p1=0.5 fall=1 td=2u
meas tran p2r when p2=0.5 rise=1 td=$&p1f
meas tran p2f when p2=0.5 fall=1 td=$&p2r
meas tran p1r when p1=0.5 rise=1 td=$&p2f
let dead_12_ns = (p2r - p1f)*1e9
let dead_21_ns = (p1r - p2f)*1e9
meas tran p1r0 when p1=0.5 rise=1 td=2u
meas tran p1f0 when p1=0.5 fall=1 td=$&p1r0
meas tran p2r0 when p2=0.5 rise=1 td=2u
meas tran p2f0 when p2=0.5 fall=1 td=$&p2r0
let ph1_width_ns = (p1f0 - p1r0)*1e9
let ph2_width_ns = (p2f0 - p2r0)*1e9
* 10-90% edges
meas tran a1 when c1=0.1 rise=1 td=2u
meas tran b1 when c1=0.9 rise=1 td=$&a1
meas tran a2 when c1=0.9 fall=1 td=2u
meas tran b2 when c1=0.1 fall=1 td=$&a2
meas tran a3 when c2=0.1 rise=1 td=2u
meas tran b3 when c2=0.9 rise=1 td=$&a3
meas tran a4 when c2=0.9 fall=1 td=2u
meas tran b4 when c2=0.1 fall=1 td=$&a4
meas tran a5 when c4=0.1 rise=1 td=2u
meas tran b5 when c4=0.9 rise=1 td=$&a5
meas tran a6 when c4=0.9 fall=1 td=2u
meas tran b6 when c4=0.1 fall=1 td=$&a6
let clk1_rise_ns = (b1 - a1)*1e9
let clk1_fall_ns = (b2 - a2)*1e9
let clk2_rise_ns = (b3 - a3)*1e9
let clk2_fall_ns = (b4 - a4)*1e9
let clk4_rise_ns = (b5 - a5)*1e9
let clk4_fall_ns = (b6 - a6)*1e9
* residual of each edge: distance from its rail when the other clock starts
* to move (10% of its swing); for a rising edge, the closest approach to vin
* before the clock falls again
meas tran s2r when c2=0.1 rise=1 td=$&t1f
meas tran s1r when c1=0.1 rise=1 td=$&t2f
meas tran r1f find c1 at=$&s2r
meas tran r2f find c2 at=$&s1r
meas tran t2f2 when c2=0.5 fall=1 td=$&t2r
meas tran r1r max c1 from=$&t1r to=$&t1f2
meas tran r2r max c2 from=$&t2r to=$&t2f2
let clk1_fall_residual_mv = r1f*vsup*1e3
let clk2_fall_residual_mv = r2f*vsup*1e3
let clk1_rise_residual_mv = (1 - r1r)*vsup*1e3
let clk2_rise_residual_mv = (1 - r2r)*vsup*1e3
* mean supply currents over 1 to 3 us
meas tran icg avg i(vcg) from=1u to=3u
meas tran id1 avg i(vd1) from=1u to=3u
meas tran id2 avg i(vd2) from=1u to=3u
meas tran id4 avg i(vd4) from=1u to=3u
* charge that each driver passes from vin into its load (PMOS conducting)
let l1 = i(vo1) * (i(vo1) gt 0)
let l2 = i(vo2) * (i(vo2) gt 0)
let l4 = i(vo4) * (i(vo4) gt 0)
meas tran il1 avg l1 from=1u to=3u
meas tran il2 avg l2 from=1u to=3u
meas tran il4 avg l4 from=1u to=3u
let iclkgen_ua = icg*1e6
let idrv1_ua = id1*1e6
let idrv2_ua = id2*1e6
let idrv4_ua = id4*1e6
let idrivers_ua = (id1 + id2 + id4)*1e6
let iload_ua = (il1 + il2 + il4)*1e6
let idrivers_switching_ua = (id1 + id2 + id4 - il1 - il2 - il4)*1e6
let itotal_ua = (icg + id1 + id2 + id4)*1e6
echo
let vin_v = vsup
print vin_v
print dead_12_ns
print dead_21_ns
print ph1_width_ns
print ph2_width_ns
print nonoverlap_12_ns
print nonoverlap_21_ns
print clk1_rise_ns
print clk1_fall_ns
print clk2_rise_ns
print clk2_fall_ns
print clk4_rise_ns
print clk4_fall_ns
print drv1_delay_ns
print clk4_lag_fall_ns
print clk4_lead_rise_ns
print clk1_fall_residual_mv
print clk2_fall_residual_mv
print clk1_rise_residual_mv
print clk2_rise_residual_mv
print iclkgen_ua
print idrv1_ua
print idrv2_ua
print idrv4_ua
print idrivers_ua
print iload_ua
print idrivers_switching_ua
print itotal_ua
.endc
.end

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
Xd4 clk1 e2 pu1 pd2 clk4d vin_d4 0 lepvo_drv4
* kill clocks, each loaded as in the core: clk3 by the kill capacitors CU of stages 1 and 3,
* clk5 by that of stage 2
Xa1 k1 ka1 vin_d4 0 lepvo_kill
Xk3 ka1 clk3 vin_d4 0 lepvo_killfin
Xa2 k2 ka2 vin_d4 0 lepvo_kill
Xk5 ka2 clk5 vin_d4 0 lepvo_killfin
* zero-volt sources reading each driver's output current
Vo1 clk1d clk1 0
Vo2 clk2d clk2 0
Vo4 clk4d clk4 0

* The driver loads are lepvo_stage's and lepvo_output's capacitors with the cells' geometry; their
* top plates are modelled below, because the stages' own nodes need the whole pump to settle.
* pumping capacitors: 20 units of 27.4 um, 30 pF (lepvo_stage XC)
XC1 n1 clk1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20
XC3 n3 clk1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20
XC2 n2 clk2 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20
* MP3 source pair: 22.4 um, 1 pF (lepvo_output XC5, XC6)
XC6 n6 clk1 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XC5 n5 clk2 sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
* MO's gate: two units of 22.35 um, 2 pF (lepvo_output XC4)
XC4 n4 clk4 sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 m=2
* kill capacitors: 25 um, 1.25 pF (lepvo_stage XCU), each on its u node, which carries the gates of
* MN (30 um), MP (1 um) and MWd (2 um), about 0.14 pF (the cell's estimate)
XCU1 u1 clk3 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCU3 u3 clk3 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCU2 u2 clk5 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
Cu1 u1 0 0.14p
Cu3 u3 0 0.14p
Cu2 u2 0 0.14p
* bottom-plate parasitic estimate, 0.2 pF per 30 pF capacitor
Cb1 clk1 0 0.4p
Cb2 clk2 0 0.2p
* pump at each top plate: 0.4 pF to ground, and a clamp on each side of a window that the plate
* swings through (its clock's swing less qpump/C), so the plate gives up about qpump on each edge as
* its clock drives it past the window, as the transfer switches take it: 1 pC for the 30 pF
* capacitors (the sink's 5 uA at 5 MHz) through 1 kOhm, and qgate for the gate-drive capacitors
* through 10 kOhm. Inside the window, in the dead times, a floating clock is not pulled: a resistor
* to a fixed level pulled each clock halfway across in the slow_cold dead time, which the killed
* switches do not do.
.param qpump=1p qgate=0.1p
Vmid mid 0 {2*vin}
Cp1 n1 0 0.4p
Bh1 n1 mid I=max(v(n1)-v(mid)-vin/2+qpump/60p,0)/1k
Bl1 mid n1 I=max(v(mid)-v(n1)-vin/2+qpump/60p,0)/1k
Cp3 n3 0 0.4p
Bh3 n3 mid I=max(v(n3)-v(mid)-vin/2+qpump/60p,0)/1k
Bl3 mid n3 I=max(v(mid)-v(n3)-vin/2+qpump/60p,0)/1k
Cp2 n2 0 0.4p
Bh2 n2 mid I=max(v(n2)-v(mid)-vin/2+qpump/60p,0)/1k
Bl2 mid n2 I=max(v(mid)-v(n2)-vin/2+qpump/60p,0)/1k
Cp6 n6 0 0.1p
Bh6 n6 mid I=max(v(n6)-v(mid)-vin/2+qgate/2p,0)/10k
Bl6 mid n6 I=max(v(mid)-v(n6)-vin/2+qgate/2p,0)/10k
Cp5 n5 0 0.1p
Bh5 n5 mid I=max(v(n5)-v(mid)-vin/2+qgate/2p,0)/10k
Bl5 mid n5 I=max(v(mid)-v(n5)-vin/2+qgate/2p,0)/10k
Cp4 n4 0 0.1p
Bh4 n4 mid I=max(v(n4)-v(mid)-vin/2+qgate/4p,0)/10k
Bl4 mid n4 I=max(v(mid)-v(n4)-vin/2+qgate/4p,0)/10k
* the u nodes are held near their nodes by MU: 1 MOhm to 2 Vin
Ru1 u1 mid 1meg
Ru3 u3 mid 1meg
Ru2 u2 mid 1meg

.save v(vin) v(ph1) v(ph2) v(clk1) v(clk2) v(clk4) v(clk3) v(clk5) i(vcg) i(vd1) i(vd2) i(vd4) i(vo1) i(vo2) i(vo4) i(vvin)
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
* One steady cycle after 2 us, anchored on clk1's fall at 50%. Each other edge is searched from a
* time where its clock surely sits at its rail, so an edge that comes before the one it should
* follow (an overlap) is still found: clk2's rise from 100 ns before clk1's fall, clk1's rise
* from 100 ns before clk2's fall.
meas tran t1f when c1=0.5 fall=1 td=2u
let ta = t1f - 100e-9
meas tran t2r when c2=0.5 rise=1 td=$&ta
meas tran t2f when c2=0.5 fall=1 td=$&t2r
let ta = t2f - 100e-9
meas tran t1r when c1=0.5 rise=1 td=$&ta
meas tran t1f2 when c1=0.5 fall=1 td=$&t1r
let nonoverlap_12_ns = (t2r - t1f)*1e9
let nonoverlap_21_ns = (t1r - t2f)*1e9
* driver delay: ph1's rise to clk1's rise (ph1 searched from 150 ns before)
let ta = t1r - 150e-9
meas tran d1 when p1=0.5 rise=1 td=$&ta
let drv1_delay_ns = (t1r - d1)*1e9
* clk4 falls after clk1 rises and rises before clk1 falls (searched from 60 ns before clk1's rise)
let ta = t1r - 60e-9
meas tran t4f when c4=0.5 fall=1 td=$&ta
meas tran t4r when c4=0.5 rise=1 td=$&t4f
let clk4_lag_fall_ns = (t4f - t1r)*1e9
let clk4_lead_rise_ns = (t1f2 - t4r)*1e9
* 10% of the swing: each clock's rise starts (searched from 60 ns before its 50% crossing), and each
* fall ends
let ta = t2r - 60e-9
meas tran s2r when c2=0.1 rise=1 td=$&ta
let ta = t1r - 60e-9
meas tran s1r when c1=0.1 rise=1 td=$&ta
meas tran u1f when c1=0.1 fall=1 td=$&t1f
meas tran u2f when c2=0.1 fall=1 td=$&t2f
* non-overlap at 10%: the rising clock's 10% less the falling clock's 10% (negative: the rising
* clock starts to move before the falling one has gone)
let nonoverlap10_12_ns = (s2r - u1f)*1e9
let nonoverlap10_21_ns = (s1r - u2f)*1e9
* kill clocks at 50%: clk5 (MS2) must rise before clk1 falls and before clk2 starts to rise; clk3
* (MS1, MS3) before clk2 falls and before clk1 starts to rise (searched from 60 ns before)
let c3 = v(clk3)/vsup
let c5 = v(clk5)/vsup
let ta = t1f - 60e-9
meas tran t5r when c5=0.5 rise=1 td=$&ta
let ta = t2f - 60e-9
meas tran t3r when c3=0.5 rise=1 td=$&ta
let kill5_advance_ns = (t1f - t5r)*1e9
let kill3_advance_ns = (t2f - t3r)*1e9
let kill5_lead_clk2_rise10_ns = (s2r - t5r)*1e9
let kill3_lead_clk1_rise10_ns = (s1r - t3r)*1e9
* each kill clock's fall releases its stages' MP, which then charges MS's gate from next: clk5 (one
* stage before clk1 rises) must fall after clk2 has fallen (10%), or MS2 turns on while n2 is still
* high; clk3 (one stage before clk2 rises) after clk1 has fallen (10%), for MS1 and MS3 (each
* searched from the clock's fall that it kills, when it is surely high)
meas tran t5f when c5=0.5 fall=1 td=$&t1f
meas tran t3f when c3=0.5 fall=1 td=$&t2f
let kill5_release_after_clk2_fall_ns = (t5f - u2f)*1e9
* (clk3's fall searched from clk2's fall is the one before the next cycle's clk1 fall and clk2 rise)
let kill3_release_after_clk1_fall_ns = (t3f - u1f - 200e-9)*1e9
let kill5_release_lead_ns = (t1r - t5f)*1e9
let kill3_release_lead_ns = (t2r + 200e-9 - t3f)*1e9
* dead time at the clock generator (ph1 and ph2 at 50%)
* (each rise searched from 40 ns before the other phase's fall, so an overlap reads negative)
meas tran p1f when p1=0.5 fall=1 td=2u
let ta = p1f - 40e-9
meas tran p2r when p2=0.5 rise=1 td=$&ta
meas tran p2f when p2=0.5 fall=1 td=$&p2r
let ta = p2f - 40e-9
meas tran p1r when p1=0.5 rise=1 td=$&ta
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
* residual of each edge: distance from its rail when the other clock starts to move (10% of its
* swing); for a rising edge, the closest approach to vin before the clock falls again
meas tran r1f find c1 at=$&s2r
meas tran r2f find c2 at=$&s1r
meas tran r1r max c1 from=$&t1r to=$&t1f2
meas tran r2r max c2 from=$&t2r to=$&t2f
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
print nonoverlap10_12_ns
print nonoverlap10_21_ns
print clk1_rise_ns
print clk1_fall_ns
print clk2_rise_ns
print clk2_fall_ns
print clk4_rise_ns
print clk4_fall_ns
print drv1_delay_ns
print clk4_lag_fall_ns
print clk4_lead_rise_ns
print kill3_advance_ns
print kill5_advance_ns
print kill3_lead_clk1_rise10_ns
print kill5_lead_clk2_rise10_ns
print kill3_release_after_clk1_fall_ns
print kill5_release_after_clk2_fall_ns
print kill3_release_lead_ns
print kill5_release_lead_ns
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

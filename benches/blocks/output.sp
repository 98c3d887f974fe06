* Lepvo output stage bench
* Run at any corner with signoff sim (signoff/lepvo.toml, bench output, --schematic), which supplies
* the models, the temperature and vdd. Stages 2 and 3 are the real lepvo_stage cells, with their
* pumping capacitors; stage 1 is an ideal node, and the clocks are ideal.
.param vdd=0.6
.csparam vin={vdd}
.include ../../cells/lepvo_stage.spice
.include ../../cells/lepvo_output.spice

* Use gear: trapezoidal stalls on the first clk2 edge with the well diodes in
.options method=gear

* clocks
* clk1 and clk2 have 2 ns between edges (7 ns at mid-swing); clk4 is low 5 ns
* after clk1 is fully high until 8 ns before clk1 starts to fall
vclk1 clk1s 0 PULSE(0 {vdd} 5n 5n 5n 88n 200n)
rclk1 clk1s clk1 20
vclk2 clk2s 0 PULSE(0 {vdd} 105n 5n 5n 88n 200n)
rclk2 clk2s clk2 20
vclk4 clk4s 0 PULSE({vdd} 0 15n 5n 5n 65n 200n)
rclk4 clk4s clk4 100
* kill clocks, each the complement of a clock, starting each edge one driver stage (3 ns) before
* that clock's edge starts, with 2 ns edges: clk3 kills MS3 before clk2 falls, clk5 kills MS2 before
* clk1 falls
vclk3 clk3s 0 PULSE({vdd} 0 102n 2n 2n 91n 200n)
rclk3 clk3s clk3 100
vclk5 clk5s 0 PULSE({vdd} 0 2n 2n 2n 91n 200n)
rclk5 clk5s clk5 100

* stage 1 as an ideal node: n1 is vin below clk1's swing, its level ramping up over 5 us as the
* pump starts (vin low, 2 vin high in steady state)
vramp ramp 0 PWL(0 0 5u {vdd})
bn1 n1s 0 V=v(ramp)+v(clk1)
rn1 n1s n1 20

* stages 2 and 3, as in lepvo_core
x2 n1 n2 n3 clk2 clk5 pw2 nwp2 0 lepvo_stage
x3 n2 n3 n5 clk1 clk3 pw3 nwp3 0 lepvo_stage

* well junctions, estimated, as their capacitance at the kit diode's 0.35 fF/um2 (the kit's
* junction diode carries a non-physical transient current near 0 V bias and stalls the time step)
cjdnwo 0 nwo 0.105p $ 300 um2
cjddnw 0 dnw 0.14p $ 400 um2
cjpw2 pwo dnw 21f $ 60 um2
cjpwo out dnw 28f $ 80 um2
* stages 2 and 3: p-wells over a deep n-well on out, and MP's n-well
cjp2 pw2 out 0.21p $ 600 um2
cjp3 pw3 out 0.21p $ 600 um2
cjn2 0 nwp2 28f $ 80 um2
cjn3 0 nwp3 28f $ 80 um2

* device under test
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw 0 lepvo_output

* sensor and 5 uA sink
csens out 0 20p
bsink out 0 I=5u*tanh(v(out)/0.1)

* threshold probes at |Vds| = 0.1 V: a pfet of MO's length and an nfet of MS3's
vgp gp 0 0
vdp dp 0 -0.1
xprobe dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vgn gn 0 0
vdn dn 0 0.1
xprobn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(out) v(n2) v(n3) v(n5) v(xo.n4) v(xo.n6) v(nwo) v(pwo) v(dnw) v(x3.g)
.save @m.xo.xmo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xmb4.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.x3.xms.msky130_fd_pr__nfet_01v8_lvt[id]
.save v(gp) i(vdp) v(gn) i(vdn)

.control
set num_threads=1

* find |Vthp| and Vthn at 0.1 uA x W/L
dc vgp 0 -1.2 -0.002
meas dc vgp_th find v(gp) when i(vdp)=2.857e-7
let vthp = -vgp_th
print vthp
dc vgn 0 1.2 0.002
meas dc vgn_th find v(gn) when i(vdn)=-2e-7
let vthn = vgn_th
print vthn

tran 1n 30u 0 1n
let vthp = dc1.vthp
let vthn = dc2.vthn

* output and V4 = n3 high - n4 low, in the first and last cycles of the last 5 us
meas tran vout avg v(out) from=25u to=30u
meas tran n3_hi_a max v(n3) from=25u to=25.2u
meas tran n4_lo_a min v(xo.n4) from=25u to=25.2u
meas tran n3_hi_b max v(n3) from=29.8u to=30u
meas tran n4_lo_b min v(xo.n4) from=29.8u to=30u
let v4_start = n3_hi_a-n4_lo_a
let v4 = n3_hi_b-n4_lo_b
let v4_slope_mv_per_us = 1000*(v4-v4_start)/4.8
print v4 v4_slope_mv_per_us
let v4_low = vthp+0.1+5u/(5e6*30p)
let v4_high = vin+vthp-0.2
let v4_margin_low = v4-v4_low
let v4_margin_high = v4_high-v4
print v4_low v4_high v4_margin_low v4_margin_high

* least overdrive of MO and MS3 while each conducts forwards (over 10% of its largest forward
* current in the last 5 us). The kit's [id] does not change sign when source and drain swap, so
* the direction is taken from the node voltages.
let late = time ge 25u
let vd4 = v(n3)-v(xo.n4)
let imo = abs(@m.xo.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
let backward = v(n3) lt v(out)
let irev = imo*backward
let ifwd = imo*(1-backward)
let ilate = ifwd*late
let onmo = ilate gt 0.1*vecmax(ilate)
let vgsmo = vd4 + 10*(1-onmo)
let mo_overdrive = vecmin(vgsmo)-vthp
print mo_overdrive
let ims3 = abs(@m.x3.xms.msky130_fd_pr__nfet_01v8_lvt[id])
let back3 = v(n2) lt v(n3)
let irev3 = ims3*back3
let ilate3 = ims3*(1-back3)*late
let onms3 = ilate3 gt 0.1*vecmax(ilate3)
let vgs3 = v(x3.g)-v(n3) + 10*(1-onms3)
let ms3_drive = vecmin(vgs3)
let ms3_overdrive = ms3_drive-vthn
print ms3_drive ms3_overdrive

* charge through MO a cycle, forward (n3 to out) and reverse, and that returned through MS3
meas tran qrev_total integ irev from=25u to=30u
meas tran qfwd_total integ ifwd from=25u to=30u
meas tran qrev3_total integ irev3 from=25u to=30u
let mo_reverse_fc = qrev_total/25*1e15
let mo_forward_fc = qfwd_total/25*1e15
let ms3_reverse_fc = qrev3_total/25*1e15
print mo_reverse_fc mo_forward_fc ms3_reverse_fc
meas tran imb4 avg @m.xo.xmb4.msky130_fd_pr__nfet_01v8_lvt[id] from=25u to=30u
let mb4_ua = imb4*1e6
print mb4_ua

* largest forward body bias of the cell's devices, whole run: MD4 and MB4 in pwo, MN5 and MN6
* on out, MO and its select pair in nwo, the deep n-well select pair in dnw, and the p-wells on dnw
let nbody = v(pwo)-v(n3)
let d = v(pwo)-v(xo.n4)
let nbody = (nbody+d+abs(nbody-d))/2
let d = v(pwo)-v(n2)
let nbody = (nbody+d+abs(nbody-d))/2
let d = v(out)-v(n5)
let nbody = (nbody+d+abs(nbody-d))/2
let d = v(out)-v(xo.n6)
let nbody = (nbody+d+abs(nbody-d))/2
let pbody = v(n3)-v(nwo)
let d = v(out)-v(nwo)
let pbody = (pbody+d+abs(pbody-d))/2
let d = v(n2)-v(dnw)
let pbody = (pbody+d+abs(pbody-d))/2
let d = v(out)-v(dnw)
let pbody = (pbody+d+abs(pbody-d))/2
let dnwell = v(pwo)-v(dnw)
let d = v(out)-v(dnw)
let dnwell = (dnwell+d+abs(dnwell-d))/2
let body_nmos_v = vecmax(nbody)
let body_pmos_v = vecmax(pbody)
let pwell_dnw_v = vecmax(dnwell)
let body_v = vecmax(nbody)
if body_pmos_v > body_v
  let body_v = body_pmos_v
end
if pwell_dnw_v > body_v
  let body_v = pwell_dnw_v
end
print body_nmos_v body_pmos_v pwell_dnw_v body_v

* the same over the last 5 us
let steady = 10*(1-late)
let body_steady_v = vecmax(nbody-steady)
if vecmax(pbody-steady) > body_steady_v
  let body_steady_v = vecmax(pbody-steady)
end
if vecmax(dnwell-steady) > body_steady_v
  let body_steady_v = vecmax(dnwell-steady)
end
print body_steady_v

* largest terminal pair of any MOS in the output cell, whole run
let tp = abs(v(out)-v(xo.n4))
let d = abs(v(out)-v(n3))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(out)-v(nwo))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(xo.n4)-v(n3))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(xo.n4)-v(nwo))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(n3)-v(nwo))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(n3)-v(n2))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(xo.n4)-v(n2))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(n5)-v(xo.n6))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(n5)-v(out))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(xo.n6)-v(out))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(dnw)-v(out))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(dnw)-v(n2))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(out)-v(n2))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(n3)-v(pwo))
let tp = (tp+d+abs(tp-d))/2
let d = abs(v(xo.n4)-v(pwo))
let tp = (tp+d+abs(tp-d))/2
let terminal_v = vecmax(tp)
print terminal_v
.endc
.end

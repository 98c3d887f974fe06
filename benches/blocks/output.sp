* Lepvo output stage bench
* Run at any corner with signoff sim (signoff/lepvo.toml, bench output), which supplies the models,
* the temperature and vdd.
.param vdd=0.6
.csparam vin={vdd}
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

* pump behind n2 and n3
* The n1 level ramps up over 5 us as the stages below would, and 3 kOhm
* switches stand in for MS2 and MS3 while their clock is high.
vn1 n1 0 PWL(0 0 5u {2*vdd})
bms2 n1 n2 I=(v(n1)-v(n2))/3k*0.5*(1+tanh((v(clk1)-0.25)/0.02))
bms3 n2 n3 I=(v(n2)-v(n3))/3k*0.5*(1+tanh((v(clk2)-0.25)/0.02))
xc2 n2 clk2 sky130_fd_pr__cap_mim_m3_1 W=122 L=122
xc3 n3 clk1 sky130_fd_pr__cap_mim_m3_1 W=122 L=122

* stage 3 gate driver on n5
xmp3 g3 n3 n5 n5 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 g3 n3 n2 n2 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xms3 n3 g3 n3 n2 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=30 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16

* well junctions, estimated, as their capacitance at the kit diode's 0.35 fF/um2 (the kit's
* junction diode carries a non-physical transient current near 0 V bias and stalls the time step)
cjdnwo 0 nwo 0.105p $ 300 um2
cjddnw 0 dnw 0.14p $ 400 um2
cjpw2 pwo dnw 21f $ 60 um2
cjpwo out dnw 28f $ 80 um2

* device under test
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw 0 lepvo_output

* sensor and 5 uA sink
csens out 0 20p
bsink out 0 I=5u*tanh(v(out)/0.1)

* threshold probe, pfet of MO's length at |Vds| = 0.1 V
vgp gp 0 0
vdp dp 0 -0.1
xprobe dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(out) v(n2) v(n3) v(n5) v(xo.n4) v(xo.n6) v(nwo) v(dnw) v(clk2) v(clk4)
.save @m.xo.xmo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xo.xmb4.msky130_fd_pr__nfet_01v8_lvt[id]
.save v(gp) i(vdp)

.control
set num_threads=1

* find |Vthp| at 0.1 uA x W/L
dc vgp 0 -1.2 -0.002
meas dc vgp_th find v(gp) when i(vdp)=2.857e-7
let vthp = -vgp_th
print vthp

tran 1n 30u 0 1n
let vthp = dc1.vthp

* output and n4
meas tran vout avg v(out) from=25u to=30u
let vd4 = v(n3)-v(xo.n4)
meas tran v4_start find vd4 at=25.022u
meas tran v4 find vd4 at=29.822u
let v4_slope_mv_per_us = 1000*(v4-v4_start)/4.8
print v4_slope_mv_per_us
let v4_low = vthp+0.1+5u/(5e6*30p)
let v4_high = vin+vthp-0.2
let v4_margin_low = v4-v4_low
let v4_margin_high = v4_high-v4
print v4_low v4_high v4_margin_low v4_margin_high

* least overdrive of MO inside clk4's low time
let late = time ge 25u
let inside4 = (v(clk4) lt 0.1*vin) and late
let vgsmo = vd4 + 10*(1-inside4)
let mo_overdrive = vecmin(vgsmo)-vthp
print mo_overdrive

* MS3 drive from n5 while clk2 is high
let inside2 = (v(clk2) gt 0.9*vin) and late
let vgs3 = v(n5)-v(n3) + 10*(1-inside2)
let ms3_drive = vecmin(vgs3)
print ms3_drive

* charge through MO a cycle, forward (n3 to out) and reverse
* The kit's [id] does not change sign when source and drain swap, so the
* direction is taken from v(n3) against v(out).
let imo = abs(@m.xo.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
let backward = v(n3) lt v(out)
let irev = imo*backward
let ifwd = imo*(1-backward)
meas tran qrev_total integ irev from=25u to=30u
meas tran qfwd_total integ ifwd from=25u to=30u
let mo_reverse_fc = qrev_total/25*1e15
let mo_forward_fc = qfwd_total/25*1e15
print mo_reverse_fc mo_forward_fc
meas tran imb4 avg @m.xo.xmb4.msky130_fd_pr__nfet_01v8_lvt[id] from=25u to=30u
let mb4_ua = imb4*1e6
print mb4_ua

* largest forward body bias, whole run
let nbody = v(n2)-v(n3)
let d = v(n2)-v(xo.n4)
let nbody = (nbody+d+abs(nbody-d))/2
let d = v(out)-v(n5)
let nbody = (nbody+d+abs(nbody-d))/2
let d = v(out)-v(xo.n6)
let nbody = (nbody+d+abs(nbody-d))/2
let pbody = v(n3)-v(nwo)
let d = v(out)-v(nwo)
let pbody = (pbody+d+abs(pbody-d))/2
let dnwell = v(n2)-v(dnw)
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

* largest terminal pair of any MOS in the cell, whole run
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
let terminal_v = vecmax(tp)
print terminal_v
.endc
.end

* Lepvo pump stage bench
* Run at any corner with signoff sim (signoff/lepvo.toml, bench stage), which supplies the models,
* the temperature and vdd. The ideal clocks keep the drivers' edges and dead time at typical
* (edge 2 ns, dead 3 ns) at every corner; the drivers' own timing is the clock bench's, and
* the whole pump's the pump bench's. make crossings runs it also at the drivers' own timing at each
* crossing, setting edge, dead, advance and release from the clock bench there (signoff sim --at edge=...).
.param vdd=0.6
.param vin={vdd} edge=2n dead=3n
.include ../../cells/lepvo_stage.spice

* clocks: 5 MHz, linear edges (10-90% in 0.8 edge), both low for dead at each change
.param period=200n width={period/2-2*edge-dead}
* the edge and dead time for the measures' windows
.csparam tr={edge} dt={dead}
Vvin vin 0 {vin}
V1 c1s 0 PULSE(0 {vin} 0 {edge} {edge} {width} {period})
V2 c2s 0 PULSE(0 {vin} {period/2} {edge} {edge} {width} {period})
R1 c1s clk1 10
R2 c2s clk2 10
* kill clocks clk3 (MS1, MS3) and clk5 (MS2), as in lepvo_core: each the complement of a clock,
* moving by advance before it, as the drivers'
* early taps give (one driver stage: about 3 ns at tt)
* A kill clock's fall releases MP, which then charges MS's gate from next: release3 and release5 are
* how long clk3 falls before clk2 rises and clk5 before clk1 rises. The drivers take that edge from
* the phase, so it can precede the other clock's fall (clock bench).
.param advance=3n release3={advance} release5={advance}
V3 c3s 0 PULSE({vin} 0 {period/2-release3} {edge} {edge} {width+release3-advance} {period})
V5 c5s 0 PULSE({vin} 0 {period-release5} {edge} {edge} {width+release5-advance} {period})
R3 c3s clk3 10
R5 c5s clk5 10

* three stages
X1 vin n1 n2 clk1 clk3 pw1 nwp1 0 lepvo_stage
X2 n1 n2 n3 clk2 clk5 pw2 nwp2 0 lepvo_stage
X3 n2 n3 n5 clk1 clk3 pw3 nwp3 0 lepvo_stage

* p-well to deep n-well junctions, 300 um2 estimates: a plain diode with the kit's
* pw2dn capacitance, because the kit's diode stalls the time step here
.model dpw d is=1e-17 n=1.08 cjo=0.12p m=0.34 vj=0.59
* deep n-wells on vin (stage 1) and out (stages 2 and 3), as in the core
Dj1 pw1 vin dpw
Dj2 pw2 out dpw
Dj3 pw3 out dpw
* deep n-well to substrate as its reverse-biased capacitance, 0.15 pF: the kit's
* ps2dn diode beside pw2dn stalls the time step
Cs1 vin 0 0.15p
Cs2 out 0 0.15p
Cs3 out 0 0.15p
* top-plate parasitic, 0.4 pF a node
Cp1 n1 0 0.4p
Cp2 n2 0 0.4p
Cp3 n3 0 0.4p

* output stage: a diode from n3 into out, 100 pF and the 5 uA sink
XMO n3 n3 out out sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4 ad=4.35 as=4.35 pd=31.74 ps=31.74
Cout out 0 100p
Bload out 0 I=5u*tanh(v(out)/0.1)
* n5: out to out + Vin in phase with clk2, 1 pF through 1 kOhm
Bn5 n5s 0 V=v(out)+v(clk2)
Rn5 n5s n5 1k
Cn5 n5 0 1p

.ic v(n1)={vin} v(n2)={2*vin} v(n3)={3*vin} v(out)={3.4*vin}
.save v(vin) v(n1) v(n2) v(n3) v(n5) v(out)
.save v(pw1) v(pw2) v(pw3) v(nwp1) v(nwp2) v(nwp3) v(x1.g) v(x2.g) v(x3.g)
.save @m.x1.xms.msky130_fd_pr__nfet_01v8_lvt[id] @m.x2.xms.msky130_fd_pr__nfet_01v8_lvt[id] @m.x3.xms.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 0.1n 6u 0 0.5n
let per = 200n
let tend = 6u
let t1 = tend - 2*per
let v0 = vecmax(v(vin))
echo "vin_v = $&v0"

* node levels over the last two cycles
meas tran n1_high max v(n1) from=t1 to=tend
meas tran n1_low min v(n1) from=t1 to=tend
meas tran n2_high max v(n2) from=t1 to=tend
meas tran n2_low min v(n2) from=t1 to=tend
meas tran n3_high max v(n3) from=t1 to=tend
meas tran n3_low min v(n3) from=t1 to=tend
meas tran out_v avg v(out) from=t1 to=tend
let tb = t1 + per - 1n
meas tran n2_before_clk1 find v(n2) at=tb
let ta = t1 + tr + 40n
meas tran n1_mid_clk1 find v(n1) at=ta
meas tran n2_mid_clk1 find v(n2) at=ta

* charge returned through each switch, per cycle
let i1 = @m.x1.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let i2 = @m.x2.xms.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = @m.x3.xms.msky130_fd_pr__nfet_01v8_lvt[id]
* the kit model reports the channel current unsigned: take the sign from prev - node
let d1 = v(vin) - v(n1)
let d2 = v(n1) - v(n2)
let d3 = v(n2) - v(n3)
let r1 = abs(i1)*(abs(d1) - d1)/(2*abs(d1) + 1e-9)
let r2 = abs(i2)*(abs(d2) - d2)/(2*abs(d2) + 1e-9)
let r3 = abs(i3)*(abs(d3) - d3)/(2*abs(d3) + 1e-9)
let f2 = abs(i2)*d2/(abs(d2) + 1e-9)
meas tran qr1 integ r1 from=t1 to=tend
meas tran qr2 integ r2 from=t1 to=tend
meas tran qr3 integ r3 from=t1 to=tend
meas tran qf2 integ f2 from=t1 to=tend
meas tran qr2_first integ r2 from=0 to=per
meas tran qr3_first integ r3 from=0 to=per
meas tran qr1_first integ r1 from=0 to=per
let qret_ms1_first_pc = qr1_first*1e12
let qret_ms2_first_pc = qr2_first*1e12
let qret_ms3_first_pc = qr3_first*1e12
print qret_ms1_first_pc qret_ms2_first_pc qret_ms3_first_pc
let qret_ms1_pc = qr1/2*1e12
let qret_ms2_pc = qr2/2*1e12
let qret_ms3_pc = qr3/2*1e12
let qnet_ms2_pc = qf2/2*1e12
print qret_ms1_pc qret_ms2_pc qret_ms3_pc qnet_ms2_pc

* MS1 gate over vin at the end of each dead time
let g1 = v(x1.g) - v(vin)
let te21 = t1 + per
let te12 = t1 + per/2
meas tran ms1_gate_end_dead21 find g1 at=te21
meas tran ms1_gate_end_dead12 find g1 at=te12
let te1r = t1 + tr + 10n
meas tran ms1_gate_clk1_rise_10ns find g1 at=te1r

* p-well to node while MS2 conducts
let pwn2 = v(pw2) - v(n2)
let tc1 = t1 + tr
let tc2 = t1 + tr + per/2 - 2*tr - dt
meas tran pw2_node_min min pwn2 from=tc1 to=tc2
meas tran pw2_node_max max pwn2 from=tc1 to=tc2

* forward bias of body junctions and terminal-pair stress, whole run
let fb = 0*v(n1) - 10
let vt = 0*v(n1)
let pwdn = 0*v(n1) - 10
let pv = v(vin)
let nv = v(n1)
let xv = v(n2)
let gv = v(x1.g)
let wv = v(pw1)
let dv = v(vin)
let qv = v(nwp1)
let k = 1
repeat 3
  if k = 2
    let pv = v(n1)
    let nv = v(n2)
    let xv = v(n3)
    let gv = v(x2.g)
    let wv = v(pw2)
    let dv = v(out)
    let qv = v(nwp2)
  end
  if k = 3
    let pv = v(n2)
    let nv = v(n3)
    let xv = v(n5)
    let gv = v(x3.g)
    let wv = v(pw3)
    let dv = v(out)
    let qv = v(nwp3)
  end
  let fb = (fb + (wv-pv) + abs(fb - (wv-pv)))/2
  let fb = (fb + (wv-nv) + abs(fb - (wv-nv)))/2
  let fb = (fb + (wv-gv) + abs(fb - (wv-gv)))/2
  let fb = (fb + (gv-qv) + abs(fb - (gv-qv)))/2
  let fb = (fb + (xv-qv) + abs(fb - (xv-qv)))/2
  let fb = (fb + (pv-qv) + abs(fb - (pv-qv)))/2
  let pwdn = (pwdn + (wv-dv) + abs(pwdn - (wv-dv)))/2
  let vt = (vt + abs(pv-nv) + abs(vt - abs(pv-nv)))/2
  let vt = (vt + abs(pv-gv) + abs(vt - abs(pv-gv)))/2
  let vt = (vt + abs(pv-wv) + abs(vt - abs(pv-wv)))/2
  let vt = (vt + abs(nv-gv) + abs(vt - abs(nv-gv)))/2
  let vt = (vt + abs(nv-wv) + abs(vt - abs(nv-wv)))/2
  let vt = (vt + abs(gv-wv) + abs(vt - abs(gv-wv)))/2
  let vt = (vt + abs(gv-xv) + abs(vt - abs(gv-xv)))/2
  let vt = (vt + abs(nv-xv) + abs(vt - abs(nv-xv)))/2
  let vt = (vt + abs(dv-nv) + abs(vt - abs(dv-nv)))/2
  let vt = (vt + abs(dv-pv) + abs(vt - abs(dv-pv)))/2
  let k = k + 1
end
let body_fb_v = vecmax(fb)
let pw_dnw_fb_v = vecmax(pwdn)
let terminal_v = vecmax(vt)
print body_fb_v pw_dnw_fb_v terminal_v

.endc
.end

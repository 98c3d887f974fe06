# Lepvo

Lepvo is a charge-pump bias generator for SKY130. From a 0.6 V rail it gives a capacitive
sensor 2.0 V at 5 uA. It is a three-stage dynamic charge-transfer-switch pump with a PMOS
output switch, clocked at 5 MHz by an on-chip NOR-latch clock generator and tapered drivers,
and it uses only low-threshold 1.8 V devices (nfet_01v8_lvt, pfet_01v8_lvt) and
cap_mim_m3_1 capacitors.

```
 clk ─1k─> lepvo_clkgen ─ph1─> lepvo_drv1 ─pu1 (clk1 PMOS gate, to -0.8 Vin)──> lepvo_fin1 ─clk1─ C1, C3, C6
          (NOR latch)    │        │       ─pd2 (clk2 NMOS gate, to 1.8 Vin)──> lepvo_fin2 ─clk2─ C2, C5
                         │        └─kill─> lepvo_kill ─ka1─> lepvo_killfin ─clk3 (kills MS1, MS3)
                         └─ph2─> lepvo_drv2 ─pu2 (clk2 PMOS gate)────────────> lepvo_fin2
                                  │       ─pd1 (clk1 NMOS gate)────────────> lepvo_fin1
                                  ├─kill─> lepvo_kill ─ka2─> lepvo_killfin ─clk5 (kills MS2)
                                  └─early2─> lepvo_drv4 (pull-up on early2; pull-down while pu1 is low
                                             and pd2 high, and NAND of clk1, early2) ─clk4─ C4 (n4: MO's gate)
           vin ──> stage 1 ──n1──> stage 2 ──n2──> stage 3 ──n3──> lepvo_output ──> out
                                                            <── n5 ──   (MO, Cout)     20 pF + 5 uA
 lepvo_core (drawn) = final clock stages (lepvo_fin1, lepvo_fin2), kill final stages, lepvo_drv4,
                      three stages, output stage and every capacitor
 outside it (schematic) = lepvo_clkgen, the pre-drivers lepvo_drv1, lepvo_drv2 and lepvo_kill
```

Each clock's final PMOS and NMOS have their own gates, each pushed beyond the rails by a
bootstrap capacitor in a pre-driver, so every final device has about 2 Vin of gate drive, and
the clock generator's dead time is their break-before-make. Each stage (lepvo_stage) holds a
Dickson diode MD, the charge-transfer switch MS, and the MN/MP pair that drives MS's gate. MN
and MP take their gates from a copy of the stage's prev node that a kill clock lifts one driver
stage before the transfer phase ends, so MS is off before the stage below moves. The stage NMOS
sit in p-wells held at the lower of their two nodes, over deep n-wells on vin (stage 1) and out
(stages 2 and 3).

## Results

Every figure below is from the extracted core: lepvo_core drawn by layout/lepvo_core.py and
extracted by signoff (wiring capacitance), with the clock generator, the pre-drivers and the kill
pre-drivers as schematics around it. The whole-pump figures are from `signoff run
signoff/lepvo.toml` on commit 72b8633 (a clean tree, SIGNOFF OPEN; `make datasheet-run`, record
build/datasheet/signoff.run), read from its report (the start-up at 0.5 V against the final output
is read by `make datasheet` from that run's 60 us yield-bench pump); the core-alone row is from `signoff run
signoff/lepvo_core.toml` on commit 551d559 (`make pex`; SIGNOFF PASS: DRC clean, LVS matched; the same circuit and drawing as 72b8633). signoff's table says "on the schematic" for the whole-pump rows because the cells around
the core have no layout; the core in them is the extracted one. The specification's limits are in
signoff/lepvo.limits.toml and signoff/lepvo_core.limits.toml, and a figure that misses its limit is
listed in signoff/pending.

| figure | tt, 27 C | slow_cold, ss, 0 C | fast_hot, ff, 70 C | limit |
|---|---|---|---|---|
| output at 0.6 V, 5 uA | 2.228 V | | | at least 2.0 V |
| output at 0.55 V, 5 uA | 2.030 V | 0.105 V (missed) | 1.976 V | at least 1.6 V |
| output at the corner's supply, 5 uA | 2.228 V | 0.105 V (missed) | 2.762 V | at least 1.6 V |
| start-up at 0.55 V | 9.0 us | not reached (missed) | 6.9 us | at most 20 us |
| start-up at 0.55 V, 10 mismatch seeds | | none starts (missed) | | at most 20 us |
| start-up at 0.5 V (stretch) | 23.1 us (missed), to 90 % of the 25 to 30 us mean while the output still rises; 23.6 us to 90 % of the final 1.788 V (yield bench, 60 us) | not reached (missed) | 9.4 us | at most 20 us |
| ripple at the corner's supply | 15.7 mV | 11.7 mV, from a pump that did not start; the running pump meets the row after the supply step (15.0 mV, the supply-step ripple row) | 24.9 mV | at most 30 mV |
| efficiency at 0.6 V | 40.5 % | | | at least 40 % |
| input current at 0.6 V | 45.8 uA | | | at most 80 uA |
| unloaded output at 0.75 V | 2.910 V | 2.913 V | 2.854 V | at most 3.0 V |
| largest terminal voltage at 0.75 V | 1.585 V | 1.617 V | 1.529 V | at most 1.95 V |
| largest forward body bias at 0.75 V | 0.359 V (missed) | 0.364 V (missed) | 0.327 V (missed) | at most 0.3 V |
| output after the supply steps from 0.75 V to 0.55 V (the project's own row) | | 1.883 V | | at least 1.6 V |
| ripple after the supply steps from 0.75 V to 0.55 V, pump running (the project's own row) | | 15.0 mV | | at most 30 mV |
| the core alone at 0.55 V, pre-drivers' typical edges (core bench) | 2.015 V | 1.823 V | 1.976 V | at least 1.6 V |

The efficiency row reads 40.5 % with the pump bench's time step capped at 2 ns. With the step
capped at 0.25 ns the same deck gives 40.92 % (debug copy of that run's tt folder, signoff's
.spiceinit included), against 41.03 % before clk4's bootstrapped pull-down was added.

The drawn core is 581.21 um by 191.25 um, 111,155 um2 (make layout); doc/layout.png is its picture,
written by `make layout-png` from the same script.

At slow_cold the whole pump with the extracted core does not start at 0.55 V: it rests in a low
state where every node swings with its clock and little charge reaches the load (0.105 V at
30 us). The lowest supply at which slow_cold meets its rows is 0.57 V (2.064 V with a 17.8 us start-up),
and 0.58 V gives 2.117 V in 13.6 us; at 0.56 V the pump starts but reaches 90 % of 1.854 V only at
24.9 us, over the 20 us limit, with 31.4 mV of ripple (pump bench, slow_cold, extracted core,
`signoff sim` on commit 72b8633 into build/lowest/). With the core's schematic in place of its extraction, slow_cold at 0.55 V
gives 1.920 V in 18.3 us (the same run, `--schematic`, into build/lowest_schematic/). Runs with one element of the extracted core replaced by an ideal driver showed
what holds it down: each transfer switch's gate is driven only from next's high level, which the
load drags below vin while the pump starts, and clk4's pull-down had only Vin of gate drive, so MO
starved the output; the kill clocks' timing is not the cause. clk4's pull-down now has about 2 Vin
of gate drive from the pre-drivers' bootstraps (a series pair on pu1 and pd2 in lepvo_drv4), which
mends the running pump's ripple at slow_cold (15.0 mV after the supply step, 53.8 mV before) and
lifts the output at 30 us from 0.042 V to 0.105 V, but does not start the pump. With ideal 2 Vin
kicks of 0.2 pF on the transfer switches' gates and an ideal 2 Vin gate on clk4's pull-down the
extracted pump started in 22.7 us. Nine real circuits for the kicks were tried; the best starts in
25.1 us but costs 5 points of efficiency at tt (36.9 %), so none is built (design notes, entries
What holds the extracted pump down at slow_cold and Start-up drive for MO and the transfer
switches). The strongest lever found is MP3's source: with C5 driven by an ideal 2 Vin copy of clk2
the extracted pump started in 17.5 us at slow_cold, 0.55 V, but left on it costs about 5 points at
tt and overstresses MS3 at 0.75 V, so it needs a start-up mode (design notes, entry MP3's source
swing is the lever for the start-up). The slow_cold rows and the forward body bias stay open.

`make corners VIN=0.55` on commit 72b8633 (build/corners/; the target exits 1 because rows are
missed): tt 2.030 V in 9.0 us, fast_hot 1.976 V in 6.9 us, slow_cold 0.105 V (not started); the 10
seeds at slow_cold give 0.067 to 0.980 V and none starts within 30 us. At fast_hot and 0.55 V the
ripple is 31.9 mV, over the 30 mV that the ripple row holds at each corner's own supply (24.9 mV at
0.75 V); it is listed with the crossings.

### Charge budget

Where the input charge goes at tt, 0.6 V and 5 uA, from `make budget` on commit 72b8633 (a clean
tree; run record build/budget/budget.run): the
budget bench (benches/budget.py, no row judges it) runs the pump bench's deck with each block of the
top cell on its own zero-volt supply branch and, inside the core, stage 1's input devices (MD1,
MS1), each final clock stage's PMOS and every other PMOS on vin (by the clock that it drives) on
branches of their own, found by their terminals. Mean currents over 25 to 30 us, first with the
extracted core, then with the core's schematic (`--schematic`, the core flattened):

| branch | extracted core | schematic core |
|---|---|---|
| supply, mean | 45.92 uA | 37.10 uA |
| ideal, (N+1) times the load | 20.00 uA | 20.00 uA |
| lepvo_clkgen | 0.27 uA | 0.28 uA |
| lepvo_drv1 | 3.15 uA | 2.58 uA |
| lepvo_drv2 | 3.00 uA | 2.47 uA |
| lepvo_kill (xa1, clk3's) | 0.16 uA | 0.14 uA |
| lepvo_kill (xa2, clk5's) | 0.16 uA | 0.14 uA |
| lepvo_core | 39.18 uA | 31.50 uA |
| in the core: stage 1's input devices | 5.54 uA | 5.39 uA |
| in the core: clk1's final PMOS | 18.77 uA | 15.26 uA |
| in the core: clk2's final PMOS | 12.01 uA | 8.89 uA |
| in the core: clk3's final PMOS (kill of MS1, MS3) | 1.58 uA | 1.04 uA |
| in the core: the clk4 driver's PMOS | 0.86 uA | 0.59 uA |
| in the core: clk5's final PMOS (kill of MS2) | 0.95 uA | 0.71 uA |
| in the core: the rest | -0.53 uA | -0.39 uA |
| sum of the block branches | 45.93 uA | 37.10 uA |

Charge a cycle (200 ns), by node and by cause. A switch's forward and returned charge are its
channel current's ([id]) two directions, the direction taken from its terminal voltages; a clock's
charge is what its final PMOS takes from vin, the load's share is the load's 5 uA for each pumping
node on that clock (clk1: n1 and n3; clk2: n2), and the crowbar is the integral of the lesser of the
final PMOS's and NMOS's currents while both conduct through:

| node, cause | extracted core | schematic core |
|---|---|---|
| MS1 (vin to n1), forward / returned | 1394 / 287 fC | 1103 / 26 fC |
| MS2 (n1 to n2), forward / returned | 1357 / 13 fC | 1257 / 1.4 fC |
| MS3 (n2 to n3), forward / returned | 1606 / 119 fC | 1386 / 0.0 fC |
| MO (n3 to out), forward / returned | 1200 / 38 fC | 1166 / 29 fC |
| clk1: charge, load's share, excess | 3754, 2000, 1754 fC | 3053, 2000, 1053 fC |
| clk1: crowbar, in the excess | 62 fC | 361 fC |
| clk2: charge, load's share, excess | 2403, 1000, 1403 fC | 1779, 1000, 779 fC |
| clk2: crowbar, in the excess | 14 fC | 152 fC |

With the extracted core the 25.9 uA beyond (N+1)I is: the two clocks' excess 15.8 uA (8.8 and 7.0
uA, of which 0.4 uA is crowbar), the ph1 and ph2 pre-drivers 6.2 uA, the kill clocks (their
pre-drivers and final PMOS) and the clk4 driver's PMOS 3.7 uA, stage 1 beyond the load 0.5 uA, the
clock generator 0.3 uA, and the rest of the core -0.5 uA. The extraction adds 8.8 uA to the
schematic's supply current, 6.6 uA of it in the two clocks' final PMOS, and raises MS1's returned
charge from 26 to 287 fC a cycle and MS3's from 0 to 119 fC; the schematic's clock stages
cross-conduct more (361 against 62 fC on clk1). The block branches add up to the supply current
within 0.006 uA in both runs. The extracted run's supply current is 0.10 uA above the pump bench's
(45.82 uA, 40.52 % against 40.43 % here; signoff run on commit 72b8633), most likely because the
branches' extra nodes change ngspice's time steps.

What the bench does not split: a clock's excess beyond its crowbar (the pumping capacitors' bottom
plates and the clock net's wiring, its coupling to the other clock, the final devices' junctions,
the gates and capacitors on the clock besides the pumping ones, such as C5, C6 and the clk4
driver's gates, and the extra transfers that returned charge costs); which clock pays for a
switch's returned charge; the switches' gate and junction charge, which is not in [id]; the
inside of the pre-drivers, the clock generator and the kill pre-drivers, each one figure; and the
rest of the core, one figure for stage 1's gate drive and well devices and the wiring on vin. That
rest is negative, so those devices give back to vin more than they take from it, which fits MN1
discharging into vin the gate charge of MS1 that MP1 took from n2. The load's share is the sink's
mean current; what the output capacitors and the n5, n6 pair draw through MO is not taken from it,
so MO's net forward charge is 1162 fC, not 1000 fC.

## Model

lepvo/model.py is a model of the loaded output: equation (7) of the published design ("An
Improved Highly Efficient Low Input Voltage Charge Pump Circuit", section 2.2) with each pumping
node's parasitic Cs, and the ripple of its equation (9). It adds three drops that equation (7)
leaves out: the charge that each node loses each cycle besides the load (returned in the dead times
and spent on its switches' gates and wells), the transfer that a switch's on-resistance leaves
unfinished in its window, and the output stage's own draw. At each corner the model bench (`make
model`) takes its parameters from block benches of the core as signoff gives it (extracted): C and
Cs from the core's small-signal currents with every net at one level, the transfer and output
switches' on-resistance and threshold from the kit's devices at their gate drive, and each node's
loss from the core on ideal clocks with no load. It then runs the whole transistor pump at 0.6 V
and 5 uA in the same command.

| at 0.6 V, 5 uA | tt | slow_cold | fast_hot | limit |
|---|---|---|---|---|
| model output | 2.224 V | 2.243 V | 2.144 V | |
| transistor pump, extracted core | 2.228 V | 2.218 V | 2.175 V | |
| model against the transistor pump | 3.8 mV | 25.1 mV | 31.5 mV | at most 60 mV |
| equation (7) alone, with the core's C and Cs | 2.292 V | 2.303 V | 2.276 V | |
| each node's loss besides the load (n1, n2, n3) | 0.37, 0.81, 0.63 pC | 0.40, 0.84, 0.56 pC | 0.45, 1.02, 1.73 pC | |
| ripple, equation (9) with the output's capacitance | 19.2 mV | 17.9 mV | 20.5 mV | |
| ripple, transistor pump | 15.7 mV | 12.2 mV | 29.6 mV | |

`make yield VIN=0.5` draws 10,000 sets of threshold (per switch) and capacitance (per pumping
capacitor) mismatch from a fixed seed, with spreads from the kit's mismatch models over 100
instances of each device at the corner (threshold sigma 2.5 mV for the transfer switches and
2.0 mV for the output switch, 0.004 % for a pumping capacitor of 20 drawn units). Every draw gives
1.4 V or more at 0.5 V and 5 uA (yield 100 % at each corner): the model's output is 1.813 V (tt),
1.755 V (slow_cold) and 1.752 V (fast_hot), with a sigma under 10 uV, because every transfer
finishes well inside its window and a few millivolts of threshold barely move it. The model gives
the steady output of a pump that runs on clocks of typical timing; it does not judge start-up. The
transistor pump run to 60 us beside it (extracted core) gives 1.768 V at fast_hot and 1.788 V at tt
over 55 to 60 us, both settled (drift under 0.05 mV/us), and does not start at slow_cold, as the
start-up rows report.

Output noise is an estimate, because ngspice has no periodic noise analysis: .noise of the output
network (the ladder as its equivalent output resistance, the output switch held on, the output
capacitor, the sensor) gives 9.1 uV rms at tt (8.4 uV at slow_cold, 10.0 uV at fast_hot), and the
transistor pump's output spectrum gives a 5 MHz line of 5.35 mV and 4.18 mV rms over its first ten
harmonics at tt (11.90 mV and 9.25 mV rms at fast_hot, 0.6 V), so the ripple dominates the output's
noise.

These figures are from the model and yield benches of `signoff run signoff/lepvo.toml` on commit
72b8633, with the drawn core extracted; doc/datasheet.md gives them again beside every row.

Two planted circuit faults are run by signoff: C4 clocked from clk2 (tests/faults/c4_on_clk2.patch)
and the output capacitor at half its size in schematic and layout alike
(tests/faults/cout_half.patch). Both are caught by the ripple row (that run: 62.0 mV at tt
for the first, 33.6 mV at fast_hot, 0.75 V for the second, against 24.9 mV without a fault). The
second moves the model's ripple from 19.2 to 27.5 mV at tt, where the model bench measured 16.3 pF
on the output (signoff sim of the model bench on a clone of commit 54ba626 with the patch applied
and the core redrawn, extracted).

## Use

The project needs ngspice, the SKY130 kit under PDK_ROOT, and signoff, the project's sign-off
command (`signoff help`), on the path; signoff's last line is its verdict, and only SIGNOFF PASS
is signed off. Each target installs the Python packages that it needs where they are missing
(numpy, pytest and matplotlib for python3, KLayout's module for the Python that draws the layout:
$PYTHON_EXE where it is set, else python3). Run these from the project's root:

| command | what it does |
|---|---|
| `make typ` | draws the core, then runs the pump for 30 us at tt and 0.6 V with the extracted core and prints its figures |
| `make corners VIN=0.55` | runs the pump at every corner, then at 10 mismatch seeds at slow_cold |
| `make block BENCH=stage CORNER=slow_cold VIN=0.55` | runs one block bench (clock, stage or output) at one corner on the schematic |
| `make crossings` | runs each block bench at the crossings of the specification's ranges (signoff/crossings/), outside CI |
| `make model` | runs the model bench at every corner at 0.6 V: block benches give the model its parameters, and the whole pump runs beside it with the extracted core (build/model/) |
| `make yield VIN=0.5` | runs the model's mismatch Monte Carlo at every corner, 10,000 draws from a fixed seed (build/yield/) |
| `make compare` | runs the pump with the PMOS output switch and with an NMOS diode in its place (cells/lepvo_output_nmos.spice) at tt and 0.6 V, on the core's schematic and extracted, into build/compare/, and prints both pumps' loss against (N+1)Vin |
| `make budget` | runs the charge budget bench at tt and 0.6 V on the extracted core, then on the core's schematic, into build/budget/: each block's and each supply device group's mean current, the transfer switches' forward and returned charge and the final clock stages' crowbar |
| `make layout` | draws the core into build/gds/lepvo_core.gds; `make layout-png` redraws doc/layout.png |
| `make pex` | DRC, LVS and extraction of the core, and its own bench at every corner (signoff/lepvo_core.toml) |
| `make datasheet-run` | runs `signoff run signoff/lepvo.toml -j 2` (DATASHEET_JOBS=N for more cores) and records its commit in build/datasheet/signoff.run |
| `make datasheet` | runs the load and supply sweeps at tt into build/datasheet/, then writes doc/datasheet.md and its plots from them and from the run above |
| `make check` | runs the measurement tests, draws the core, then `signoff run` on every configuration in signoff/ |

`make check` is the test command that CI runs (.ci/run installs what it needs first). It
passes when signoff ends with SIGNOFF PASS, or with SIGNOFF OPEN, which means that every
check that failed is listed in signoff/pending. Only SIGNOFF PASS is signed off: the core's
configuration passes, and the whole pump's is open, so the design is not signed off yet. One
30 us pump run with the extracted core takes about 26 s of CPU time on one thread, and the step
bench's 100 us run about 3 minutes at slow_cold. The whole of .ci/run on a clean clone of commit
6b8b797 with an empty HOME took 9 minutes 18 s (46 minutes of CPU) on 8 cores: 169 tests passed,
then SIGNOFF OPEN for the pump (9 of 14 rows met, every miss listed in signoff/pending) and
SIGNOFF PASS for the core; its figures are those of the tables above.

## Documents

- doc/datasheet.md: the datasheet, generated by `make datasheet`: pins, operating conditions, every
  row with its figure and margin, the charge budget from `make budget`, the plots, the area and the
  changes from the published design.
- doc/design_review.rst: the review table of the plan and of later changes, each case with its
  fix and the run that covers it.
- doc/architecture_changes.rst: where the circuit departs from the plan, and why.
- doc/design_notes.rst: each design failure met so far, with its cause and fix.

"""Block benches of the pump core for the model: capacitances, switches and the core on ideal clocks.

Each writes a small deck on signoff's models and the core's netlist (extracted or schematic), runs it
and returns what it measured."""

import re
from dataclasses import dataclass
from pathlib import Path

from lepvo import deck, rawfile

ROOT = deck.ROOT
STAGES = 3
PERIOD = 200e-9
NODES = ("n1", "n2", "n3")
CLOCKS = ("clk1", "clk2", "clk3", "clk4", "clk5")
# the core's gate-drive inputs, and clk1, which gates only the clk4 driver
DRIVER_GATES = {"pu1", "pd1", "pu2", "pd2", "ka1", "ka2", "early2", "clk1"}
DRIVER_INSTANCES = {"xf1", "xf2", "xd4", "xk3", "xk5"}
# ideal clock timing: the edges, dead time and kill advance of the stage bench (the drivers' at typical)
EDGE = 2e-9
DEAD = 3e-9
ADVANCE = 3e-9
CLK4_DELAY = 5e-9      # clk4 falls this long after clk1 is fully high
CLK4_EARLY = 8e-9      # and is back up this long before clk1 starts to fall
SOURCE_OHMS = 20
LADDER_STOP = 20e-6
LADDER_WINDOW = 2e-6   # drift is judged over the last two windows of this length


@dataclass
class Capacitances:
    c: list            # each pumping node's capacitance to its own clock, F
    cs: list           # the rest of each pumping node's capacitance, F
    c_out: float       # the output node's capacitance, F


@dataclass
class Switch:
    r: float           # on-resistance at Vds near 0, ohm
    vth: float         # threshold at that bias, V (magnitude)
    vgs: float         # gate drive of the measurement, V (magnitude)


@dataclass
class Ladder:
    tops: list         # each node's level at the end of its high phase, V
    vout: float        # mean output, V
    out_drive: float   # output switch's gate drive, n3's top less n4's lowest, V
    drift_mv_per_us: float


def mos_lines(text):
    """Kit MOS instance lines of a flat subcircuit body: (fields, line)."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and "fet_" in fields[5]:
            yield fields, line


def core_on_ideal_clocks(netlist_text, name="lepvo_ladder"):
    """lepvo_core without its final clock stages, with the pumping nodes and the five clocks as ports.

    The extracted core is flat: its final stages are the MOS whose gates are the core's drive
    inputs (and clk1, which gates only the clk4 driver). The schematic core instantiates them."""
    body = deck.subckt(netlist_text, "lepvo_core")
    first, rest = body.split("\n", 1)
    kept, dropped = [], 0
    for line in rest.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in DRIVER_INSTANCES:
            dropped += 1
            continue
        if len(fields) > 5 and fields[0][0] in "Xx" and "fet_" in fields[5] and fields[2] in DRIVER_GATES:
            dropped += 1
            continue
        kept.append(line)
    if dropped == 0:
        raise deck.DeckError("lepvo_core has no final clock stages to take out")
    for mos_fields, line in mos_lines("\n".join(kept)):
        if mos_fields[2] in DRIVER_GATES:
            raise deck.DeckError(f"a final-stage device is left: {line}")
    text = "\n".join(kept)
    for net in NODES + CLOCKS:
        if not re.search(rf"(?<![\w.]){net}(?![\w.])", text):
            raise deck.DeckError(f"lepvo_core has no net {net}")
    ports = first.split()[2:]
    kept_ports = [port for port in ports if port not in DRIVER_GATES]
    header = f".subckt {name} {' '.join(kept_ports + list(NODES) + list(CLOCKS))}"
    return header + "\n" + text + "\n", kept_ports, dropped


def n4_name(netlist_text):
    """MO's gate net as a probe of the ladder instance: xo_n4 in the extracted core, xo.n4 in the schematic."""
    return "x1.xo_n4" if re.search(r"(?<![\w.])xo_n4(?![\w.])", netlist_text) else "x1.xo.n4"


def _instance(ports):
    nets = {"out": "out", "vin": "vin", "vss": "0"}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise deck.DeckError(f"the core has ports that the block benches don't drive: {', '.join(missing)}")
    return "x1 " + " ".join([nets[port] for port in ports] + list(NODES) + list(CLOCKS)) + " lepvo_ladder"


def capacitances(signoff, folder):
    """C, Cs and the output's capacitance, from the core's small-signal currents at 5 MHz.

    Every net is held at one level, so that no MOS conducts and no floating gate moves: each pumping
    node in turn is driven, and the current into its own clock is C, the rest Cs."""
    text = signoff.netlist_text()
    ladder, ports, _ = core_on_ideal_clocks(text)
    level = signoff.vdd
    lines = ["Lepvo core capacitances", f".include {signoff.header}", text, ladder, _instance(ports)]
    for net in ("vin", "out") + NODES + CLOCKS:
        lines.append(f"v{net} {net} 0 {level:.6g}")
    lines += [".control", "set num_threads=1", f"let w = 2*pi*{1 / PERIOD:.6g}"]
    own_clock = {"n1": "clk1", "n2": "clk2", "n3": "clk1"}
    for index, net in enumerate(NODES + ("out",)):
        lines.append(f"alter v{net} acmag=1")
        lines.append(f"ac lin 1 {1 / PERIOD:.6g} {1 / PERIOD:.6g}")
        lines.append(f"let total_{net} = imag(-i(v{net}))/w")
        lines.append(f"print total_{net}")
        if net in own_clock:
            lines.append(f"let clock_{net} = imag(i(v{own_clock[net]}))/w")
            lines.append(f"print clock_{net}")
        lines.append(f"alter v{net} acmag=0")
    lines += [".endc", ".end"]
    log = deck.run("\n".join(lines) + "\n", folder, "capacitances")
    names = [f"total_{net}" for net in NODES + ("out",)] + [f"clock_{net}" for net in NODES]
    values = deck.printed(log, names)
    c = [values[f"clock_{net}"] for net in NODES]
    cs = [values[f"total_{net}"] - values[f"clock_{net}"] for net in NODES]
    for net, value in zip(NODES, c):
        if not 1e-12 < value < 1e-9:
            raise deck.DeckError(f"{net}: pumping capacitance of {value:.3g} F")
    for net, value in zip(NODES, cs):
        if value < 0:
            raise deck.DeckError(f"{net}: negative parasitic capacitance {value:.3g} F")
    return Capacitances(c, cs, values["total_out"])


def device_line(cell, device):
    """The instance line of one device in a cell's schematic (sizes that LVS holds the layout to)."""
    path = ROOT / "cells" / f"{cell}.spice"
    for line in path.read_text().splitlines():
        if line.split() and line.split()[0] == device:
            return line.split("$")[0].strip()
    raise deck.DeckError(f"{path.name} has no {device}")


def switch(signoff, folder, cell, device, vgs, polarity):
    """On-resistance and threshold of one device at a gate drive vgs, Vds 5 mV, body on its source."""
    fields = device_line(cell, device).split()
    model = fields[5]
    sizes = " ".join(fields[6:])
    sign = 1 if polarity == "n" else -1
    lines = [f"Lepvo switch {device} of {cell}", f".include {signoff.header}",
             f"xsw d g 0 0 {model} {sizes}",
             f"vd d 0 {sign * 0.005:.6g}", f"vg g 0 {sign * vgs:.6g}",
             ".control", "set num_threads=1", "op",
             f"let vth = abs(@m.xsw.m{model}[vth])", f"let idrain = abs(i(vd))",
             "print vth idrain", ".endc", ".end"]
    log = deck.run("\n".join(lines) + "\n", folder, f"switch_{cell}_{device}")
    values = deck.printed(log, ["vth", "idrain"])
    if values["idrain"] <= 0:
        raise deck.DeckError(f"{device} carries no current at {vgs:.3g} V of drive")
    return Switch(0.005 / values["idrain"], values["vth"], vgs)


def clock_sources(vin):
    """The five clocks as ideal pulses, each through SOURCE_OHMS."""
    width = PERIOD / 2 - 2 * EDGE - DEAD
    low4 = width - CLK4_DELAY - CLK4_EARLY - EDGE
    return [
        f"v1 c1s 0 pulse(0 {vin:.6g} 0 {EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})",
        f"v2 c2s 0 pulse(0 {vin:.6g} {PERIOD / 2:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})",
        # kill clocks: each the complement of a clock, ADVANCE ahead of it
        f"v3 c3s 0 pulse({vin:.6g} 0 {PERIOD / 2 - ADVANCE:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})",
        f"v5 c5s 0 pulse({vin:.6g} 0 {PERIOD - ADVANCE:.6g} {EDGE:.6g} {EDGE:.6g} {width:.6g} {PERIOD:.6g})",
        # clk4: low inside clk1's high time
        f"v4 c4s 0 pulse({vin:.6g} 0 {EDGE + CLK4_DELAY:.6g} {EDGE:.6g} {EDGE:.6g} {low4:.6g} {PERIOD:.6g})",
    ] + [f"r{k} c{k}s clk{k} {SOURCE_OHMS}" for k in (1, 2, 3, 4, 5)]


def windows():
    """Conduction windows of the transfer switches and of the output switch, from the ideal timing."""
    width = PERIOD / 2 - 2 * EDGE - DEAD
    return width - ADVANCE, width - CLK4_DELAY - CLK4_EARLY - EDGE


def ladder(signoff, folder, vdd, iload=0.0, stop=LADDER_STOP, name="ladder"):
    """The core on ideal clocks, with the sensor and a load, from levels near its own; node tops at the end."""
    text = signoff.netlist_text()
    core, ports, _ = core_on_ideal_clocks(text)
    n4 = n4_name(text)
    width = PERIOD / 2 - 2 * EDGE - DEAD
    start = stop - LADDER_WINDOW
    end1 = EDGE + width           # clk1 starts to fall: the end of n1's and n3's high phase
    end2 = PERIOD / 2 + end1      # clk2 starts to fall: the end of n2's
    lines = ["Lepvo core on ideal clocks", f".include {signoff.header}", text, core, _instance(ports),
             f"vvin vin 0 {vdd:.6g}"] + clock_sources(vdd) + [
             "csensor out 0 20p", f"bsink out 0 i={iload:.6g}*tanh(v(out)/0.1)",
             f".ic v(n1)={vdd:.6g} v(n2)={2.9 * vdd:.6g} v(n3)={2.9 * vdd:.6g} v(out)={3.8 * vdd:.6g}",
             ".control", "set num_threads=1",
             f"save v(n1) v(n2) v(n3) v(out) v({n4})",
             f"tran 0.2n {stop:.6g} {start - LADDER_WINDOW:.6g} 0.5n",
             f"write {name}.raw", ".endc", ".end"]
    deck.run("\n".join(lines) + "\n", folder, name)
    waves = rawfile.read(Path(folder) / f"{name}.raw")
    return ladder_figures(waves, n4, stop, (end1, end2, end1))


def _at(time, values, when):
    import numpy as np
    if not time[0] <= when <= time[-1]:
        raise rawfile.WaveformError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, values))


def ladder_figures(waves, n4, stop, ends):
    """Node tops at the last phase ends before stop, the mean output over the last window, the output
    switch's drive and the output's drift between the last two windows."""
    import numpy as np
    time = np.asarray(waves["time"], float)
    start = stop - LADDER_WINDOW
    cycle = start + PERIOD * round((LADDER_WINDOW / 2) / PERIOD)
    tops = [_at(time, np.asarray(waves[f"v({node})"], float), cycle + end) for node, end in zip(NODES, ends)]
    out = np.asarray(waves["v(out)"], float)
    last = (time >= start) & (time <= stop)
    earlier = (time >= start - LADDER_WINDOW) & (time < start)
    if np.count_nonzero(last) < 10 or np.count_nonzero(earlier) < 10:
        raise rawfile.WaveformError("too few samples in the ladder's windows")
    vout = float(np.mean(out[last]))
    drift = (vout - float(np.mean(out[earlier]))) / (LADDER_WINDOW * 1e6) * 1e3
    gate = np.asarray(waves[f"v({n4})"], float)
    n3 = np.asarray(waves["v(n3)"], float)
    drive = float(np.max(n3[last]) - np.min(gate[last]))
    return Ladder(tops, vout, drive, drift)


@dataclass
class Spread:
    sigma: float       # standard deviation over the instances
    mean: float
    count: int


def mismatch_header(signoff, folder):
    """signoff's model header with the kit's mismatch switched on, for spreads over many instances."""
    text = signoff.header.read_text()
    switched, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M | re.I)
    if count != 1:
        raise deck.DeckError(f"{signoff.header} sets MC_MM_SWITCH {count} times, not once")
    path = Path(folder) / "header_mismatch.spice"
    path.write_text(switched)
    return path


def _spread(values, what):
    import numpy as np
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise deck.DeckError(f"{what}: too few or unreadable values")
    return Spread(float(np.std(values, ddof=1)), float(np.mean(values)), int(values.size))


def threshold_spread(signoff, folder, cell, device, vgs, polarity, count):
    """Threshold over count instances of one device, each its own draw of the kit's mismatch."""
    header = mismatch_header(signoff, folder)
    fields = device_line(cell, device).split()
    model, sizes = fields[5], " ".join(fields[6:])
    sign = 1 if polarity == "n" else -1
    lines = [f"Lepvo threshold spread of {device} in {cell}", f".include {header}",
             f"vd d 0 {sign * 0.005:.6g}", f"vg g 0 {sign * vgs:.6g}"]
    lines += [f"xm{k} d g 0 0 {model} {sizes}" for k in range(count)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let vth{k} = abs(@m.xm{k}.m{model}[vth])" for k in range(count)]
    lines += [f"print vth{k}" for k in range(count)] + [".endc", ".end"]
    log = deck.run("\n".join(lines) + "\n", folder, f"spread_{cell}_{device}")
    values = deck.printed(log, [f"vth{k}" for k in range(count)])
    return _spread(list(values.values()), f"{device} threshold")


def capacitor_spread(signoff, folder, cell, device, count):
    """One unit of a capacitor array over count instances, each its own draw of the kit's mismatch.

    The cell's m= copies share one draw in the schematic, while the drawn array's units are separate
    devices, so a unit is measured alone (m=1)."""
    header = mismatch_header(signoff, folder)
    fields = device_line(cell, device).split()
    model = fields[3]
    sizes = " ".join(field for field in fields[4:] if not field.lower().startswith("m="))
    units = [int(field.split("=")[1]) for field in fields[4:] if field.lower().startswith("m=")]
    lines = [f"Lepvo capacitor spread of {device} in {cell}", f".include {header}"]
    for k in range(count):
        lines += [f"v{k} a{k} 0 0 ac 1", f"xc{k} a{k} 0 {model} {sizes}"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {1 / PERIOD:.6g} {1 / PERIOD:.6g}",
              f"let w = 2*pi*{1 / PERIOD:.6g}"]
    lines += [f"let c{k} = imag(-i(v{k}))/w" for k in range(count)]
    lines += [f"print c{k}" for k in range(count)] + [".endc", ".end"]
    log = deck.run("\n".join(lines) + "\n", folder, f"spread_{cell}_{device}")
    values = deck.printed(log, [f"c{k}" for k in range(count)])
    return _spread(list(values.values()), f"{device} capacitance"), (units[0] if units else 1)


def output_noise(signoff, folder, top, r_ladder, drive, iload, sensor=20e-12):
    """Output noise of the pump's output network, from .noise: an estimate.

    ngspice has no periodic noise analysis, so the switched ladder stands as its equivalent output
    resistance r_ladder (a resistor's thermal noise) from a source at the last node's top, through
    the output switch held on at its gate drive, into the output capacitor, the sensor and the load."""
    mo = device_line("lepvo_output", "XMO").split()
    cout = device_line("lepvo_output", "XCOUT").split()
    lines = ["Lepvo output network noise", f".include {signoff.header}",
             f"vtop top 0 dc {top:.6g} ac 1", f"rladder top n3 {r_ladder:.6g}",
             f"xmo out g n3 n3 {mo[5]} {' '.join(mo[6:])}",
             f"vg g 0 {top - drive:.6g}",
             f"xcout out 0 {cout[3]} {' '.join(cout[4:])}",
             f"csensor out 0 {sensor:.6g}", f"iload out 0 {iload:.6g}",
             ".control", "set num_threads=1",
             "noise v(out) vtop dec 20 1k 1g", "setplot noise2", "let noise_uv = onoise_total*1e6",
             "print noise_uv", ".endc", ".end"]
    log = deck.run("\n".join(lines) + "\n", folder, "noise")
    return deck.printed(log, ["noise_uv"])["noise_uv"]

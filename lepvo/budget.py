"""Lepvo charge budget: supply branches and charge integrals.

The charge budget bench puts each top-level block, and inside the core each device group that draws
from vin, on its own zero-volt branch, and splits the clocks' excess by transfer switch and by cause.
This module rewrites the netlists, names the vectors to save, and turns the waveforms into figures;
benches/budget.py runs it."""

import re
from dataclasses import dataclass, field

import numpy as np

from lepvo import deck, measure
from lepvo.blocks import NODES
from lepvo.netlist import logical_lines
from lepvo.rawfile import WaveformError

KIT_PREFIX = "sky130_fd_pr__"
TOP = "lepvo"
CORE = "lepvo_core"
SUPPLY = "vin"
GROUND = "vss"
OUTPUT = "out"
# each final clock stage: the gate of its PMOS (from vin to the clock) and of its NMOS (the clock to vss)
FINAL_STAGES = (("pu1", "pd1"), ("pu2", "pd2"))
BRANCH_NET = "vin_b_{}"
BRANCH_SOURCE = "vb_{}"
TWO_TERMINAL = "rcldvi"


class BudgetError(Exception):
    """A netlist that the budget bench can't split into its branches."""


@dataclass(frozen=True)
class Mos:
    """One kit MOS of the flat core, with its nets as the netlist names them (lower case)."""

    name: str
    kind: str
    model: str
    d: str
    g: str
    s: str
    b: str

    @property
    def channel(self):
        return frozenset((self.d, self.s))

    def current(self, path):
        """The vector of its channel current, in ngspice's own orientation of the device."""
        return f"@m.{path}.{self.name}.m{self.model}[id]"


def _words(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def _positional(words):
    return [word for word in words if "=" not in word]


def mos_of(line):
    """The Mos of an instance line of a kit nfet or pfet, else None."""
    words = _words(line)
    if words[0][0].lower() != "x":
        return None
    positional = [word.lower() for word in _positional(words)]
    model = positional[-1]
    if not model.startswith(KIT_PREFIX) or ("nfet" not in model and "pfet" not in model):
        return None
    if len(positional) != 6:
        raise BudgetError(f"'{line}': a MOS with {len(positional) - 2} nodes, not 4")
    kind = "nmos" if "nfet" in model else "pmos"
    return Mos(positional[0], kind, model, *positional[1:5])


def subcircuits(text):
    """{name: (ports, logical lines of its body)} of every subcircuit in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = _words(line)
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise BudgetError(f"subcircuit {words[1]} is defined inside {current}")
            if len(words) < 2:
                raise BudgetError(f"'{line}': a subcircuit with no name")
            current = words[1].lower()
            parameters = [word for word in words[2:] if "=" in word or word.lower() == "params:"]
            found[current] = ([word.lower() for word in words[2:] if word not in parameters], [],
                              bool(parameters))
        elif first == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return {name: (ports, body, parameters) for name, (ports, body, parameters) in found.items()}


def flatten_core(netlist_text, cell=CORE):
    """The core as one flat subcircuit, and whether it had to be flattened.

    The extracted core is flat already (Magic names its devices X0, X1 ... and an instance's inner
    nets INSTANCE_NET). The schematic core instantiates its blocks: each is expanded in place, its
    inner nets named INSTANCE_NET as Magic names them and its devices INSTANCE_DEVICE."""
    cells = subcircuits(netlist_text)
    if cell not in cells:
        raise BudgetError(f"the netlist has no subcircuit {cell}")
    ports, body, parameters = cells[cell]
    if parameters:
        raise BudgetError(f"{cell} takes parameters, which the budget bench does not expand")
    lines, expanded = [], []
    outer_nets, inner_nets = set(), set()

    def walk(body, prefix, mapping, depth):
        if depth > 10:
            raise BudgetError(f"{cell}'s hierarchy is deeper than 10 levels")

        def net(name):
            name = name.lower()
            if name == "0" or not prefix:
                outer_nets.add(name)
                return name
            if name in mapping:
                return mapping[name]
            inner_nets.add(f"{prefix}{name}")
            return f"{prefix}{name}"

        for line in body:
            words = _words(line)
            name, letter = words[0].lower(), words[0][0].lower()
            if letter == "x":
                positional = _positional(words)
                model = positional[-1].lower()
                nodes = positional[1:-1]
                values = [word for word in words[1:] if "=" in word]
                if model.startswith(KIT_PREFIX):
                    lines.append(" ".join([f"{prefix}{name}"] + [net(node) for node in nodes] + [model] + values))
                    continue
                if model not in cells:
                    raise BudgetError(f"{prefix}{name}: no subcircuit {model} in the netlist")
                sub_ports, sub_body, sub_parameters = cells[model]
                if values or sub_parameters:
                    raise BudgetError(f"{prefix}{name}: {model} with parameters, which the budget bench does "
                                      "not expand")
                if len(sub_ports) != len(nodes):
                    raise BudgetError(f"{prefix}{name}: {len(nodes)} nodes for the {len(sub_ports)} ports of {model}")
                expanded.append(f"{prefix}{name}")
                walk(sub_body, f"{prefix}{name}_",
                     {port: net(node) for port, node in zip(sub_ports, nodes)}, depth + 1)
            elif letter in TWO_TERMINAL and len(words) >= 4:
                lines.append(" ".join([f"{letter}{prefix}{name[1:]}" if prefix else name,
                                       net(words[1]), net(words[2])] + words[3:]))
            else:
                raise BudgetError(f"{cell}: '{line}' is not an instance or a two-terminal element")

    walk(body, "", {}, 0)
    clashes = sorted(outer_nets & inner_nets)
    if clashes:
        raise BudgetError(f"{cell}: the flattened inner net {clashes[0]} is also a net of {cell} itself")
    seen = set()
    for line in lines:
        if line.split()[0] in seen:
            raise BudgetError(f"{cell} holds two elements named {line.split()[0]} once flattened")
        seen.add(line.split()[0])
    text = "\n".join([f".subckt {cell} {' '.join(ports)}"] + lines + [f".ends {cell}"]) + "\n"
    return text, bool(expanded)


def _nets(lines):
    found = set()
    for line in lines:
        words = _words(line)
        if words[0][0].lower() == "x":
            found.update(word.lower() for word in _positional(words)[1:-1])
        elif len(words) >= 3:
            found.update(word.lower() for word in words[1:3])
    return found


def _on_branch(lines, branches):
    """Lines with each branch device's vin terminals on its branch net, and the branch sources."""
    owner = {name: branch for branch, devices in branches.items() for name in devices}
    out = []
    for line in lines:
        words = _words(line)
        branch = owner.get(words[0].lower())
        if branch is None:
            out.append(line)
            continue
        positional = _positional(words)
        nodes = set(range(1, len(positional) - 1))
        index = 0
        rewritten = []
        for word in words:
            if "=" not in word:
                if index in nodes and word.lower() == SUPPLY:
                    word = BRANCH_NET.format(branch)
                index += 1
            rewritten.append(word)
        out.append(" ".join(rewritten))
    sources = [f"{BRANCH_SOURCE.format(branch)} {SUPPLY} {BRANCH_NET.format(branch)} 0" for branch in branches]
    return out, sources


def _check_free(nets, branches, where):
    taken = [BRANCH_NET.format(branch) for branch in branches if BRANCH_NET.format(branch) in nets]
    if taken:
        raise BudgetError(f"{where} already has a net {taken[0]}")


@dataclass
class Switch:
    """A transfer switch: its fingers, and the nets that it passes charge from and to."""

    source: str
    drain: str
    fingers: list


@dataclass
class FinalStage:
    """A final clock stage: its PMOS fingers from vin to the clock and NMOS fingers from the clock to vss."""

    clock: str
    pmos: list
    nmos: list


@dataclass
class Core:
    text: str                                      # the flat core with its branches
    flattened: bool                                # the netlist's core was hierarchical (schematic)
    ports: list
    branches: dict = field(default_factory=dict)   # branch name: [device names]
    switches: dict = field(default_factory=dict)   # "ms1" ... "mo": Switch
    finals: dict = field(default_factory=dict)     # clock net: FinalStage
    pumping: dict = field(default_factory=dict)    # clock net: [pumping nodes on its capacitors]


def _one_net(devices, what):
    outputs = {net for mos in devices for net in mos.channel - {SUPPLY}}
    if len(outputs) != 1:
        raise BudgetError(f"{what} drives {len(outputs)} nets ({' '.join(sorted(outputs)) or 'none'}), not one")
    return outputs.pop()


def core_budget(netlist_text, cell=CORE, nodes=NODES):
    """The core with its supply branches, and the devices that the charge figures read.

    Devices are found by their terminals, not their names, so that the extracted core's X0, X1 ...
    and the schematic's hierarchy both serve:
    - stage1: each MOS with one channel terminal on vin and the other on the first pumping node;
    - final_CLOCK: each PMOS with gate pu1 (pu2) and a channel terminal on vin, the final clock
      stage's pull-up; its NMOS has gate pd1 (pd2) and its channel between that clock and vss;
    - pmos_NET: every other PMOS on vin, one branch for each net that it drives (the kill clocks'
      final stages and the clk4 driver).
    Every terminal on vin of a branch's device moves to the branch (gate and body too), so a branch
    carries all that its devices draw from vin. Any branch that finds no device fails."""
    flat, flattened = flatten_core(netlist_text, cell)
    lines = logical_lines(flat)
    header, body = lines[0], lines[1:-1]
    ports = [word.lower() for word in header.split()[2:]]
    for port in (SUPPLY, GROUND, OUTPUT):
        if port not in ports:
            raise BudgetError(f"{cell} has no port {port}")
    devices = [mos for mos in map(mos_of, body) if mos is not None]
    if not devices:
        raise BudgetError(f"{cell} holds no MOS")
    nets = _nets(body)
    core = Core(text="", flattened=flattened, ports=ports)

    # find stage 1's input devices
    stage1 = [mos for mos in devices if mos.channel == {SUPPLY, nodes[0]}]
    if not stage1:
        raise BudgetError(f"no MOS between {SUPPLY} and {nodes[0]} (stage 1's input devices)")
    core.branches["stage1"] = stage1

    # find each final clock stage's PMOS, and its NMOS
    for pull_up, pull_down in FINAL_STAGES:
        pmos = [mos for mos in devices if mos.kind == "pmos" and mos.g == pull_up and SUPPLY in mos.channel]
        if not pmos:
            raise BudgetError(f"no PMOS with gate {pull_up} on {SUPPLY} (a final clock stage's pull-up)")
        clock = _one_net(pmos, f"the PMOS with gate {pull_up}")
        nmos = [mos for mos in devices if mos.kind == "nmos" and mos.g == pull_down and mos.channel == {clock, GROUND}]
        if not nmos:
            raise BudgetError(f"no NMOS with gate {pull_down} between {clock} and {GROUND} "
                              "(a final clock stage's pull-down)")
        core.branches[f"final_{clock}"] = pmos
        core.finals[clock] = FinalStage(clock, pmos, nmos)

    # group the remaining PMOS on vin by the net that each drives
    taken = {mos.name for group in core.branches.values() for mos in group}
    rest = {}
    for mos in devices:
        if mos.kind == "pmos" and SUPPLY in mos.channel and mos.name not in taken:
            outputs = sorted(mos.channel - {SUPPLY})
            if not outputs:
                continue
            rest.setdefault(f"pmos_{outputs[0]}", []).append(mos)
    if not rest:
        raise BudgetError(f"no PMOS on {SUPPLY} besides the final clock stages (the kill clocks' and clk4's drivers)")
    core.branches.update(sorted(rest.items()))

    # find the transfer switches: each stage's MS, then the output stage's MO
    chain = (SUPPLY,) + tuple(nodes)
    for k, (prev, node) in enumerate(zip(chain, chain[1:]), 1):
        fingers = [mos for mos in devices if mos.kind == "nmos" and mos.channel == {prev, node}
                   and mos.g not in (prev, node)]
        if not fingers:
            raise BudgetError(f"no NMOS between {prev} and {node} with its own gate (MS of stage {k})")
        core.switches[f"ms{k}"] = Switch(prev, node, fingers)
    fingers = [mos for mos in devices if mos.kind == "pmos" and mos.channel == {nodes[-1], OUTPUT}
               and mos.g not in (nodes[-1], OUTPUT)]
    if not fingers:
        raise BudgetError(f"no PMOS between {nodes[-1]} and {OUTPUT} with its own gate (the output switch MO)")
    core.switches["mo"] = Switch(nodes[-1], OUTPUT, fingers)

    # find each pumping node's clock from the kit capacitors between the node and a final clock
    for line in body:
        words = _positional(_words(line.lower()))
        if words[0][0] != "x" or not words[-1].startswith(KIT_PREFIX + "cap"):
            continue
        plates = set(words[1:-1])
        for node in nodes:
            for clock in core.finals:
                if plates == {node, clock} and node not in core.pumping.get(clock, []):
                    core.pumping.setdefault(clock, []).append(node)
    for node in nodes:
        clocks = [clock for clock, found in core.pumping.items() if node in found]
        if len(clocks) != 1:
            raise BudgetError(f"{node} has pumping capacitors on {len(clocks)} final clocks, not one")

    # move the branches' devices onto their own supply branches
    _check_free(nets, core.branches, cell)
    rewritten, sources = _on_branch(body, {name: [mos.name for mos in group] for name, group in core.branches.items()})
    core.text = "\n".join([header] + rewritten + sources + [lines[-1]]) + "\n"
    return core


def with_core(netlist_text, core, cell=CORE):
    """The netlist with its core replaced by the budget's flat core."""
    original = deck.subckt(netlist_text, cell)
    return netlist_text.replace(original, core.text, 1)


@dataclass
class Top:
    text: str                                    # the top cell with its branches
    branches: dict                               # figure name: instance
    cells: dict                                  # instance: cell
    ports: list
    nets: dict                                   # instance: its nets before the branches
    unbranched: list                             # instances with no vin pin


def top_budget(top_text, cell=TOP, core=CORE):
    """The top cell with each block instance's vin pin on its own branch.

    A branch is named after its cell without the lepvo_ prefix, and after the instance too where the
    cell is placed more than once (kill_xa1, kill_xa2)."""
    lines = logical_lines(deck.subckt(top_text, cell))
    header, body = lines[0], lines[1:-1]
    ports = [word.lower() for word in header.split()[2:]]
    cells, nets, branched = {}, {}, []
    for line in body:
        words = _words(line)
        if words[0][0].lower() != "x":
            raise BudgetError(f"{cell}: '{line}' is not a block instance")
        positional = [word.lower() for word in _positional(words)]
        cells[positional[0]] = positional[-1]
        nets[positional[0]] = positional[1:-1]
        if SUPPLY in positional[1:-1]:
            branched.append(positional[0])
    if core not in cells.values():
        raise BudgetError(f"{cell} places no {core}")
    counts = {}
    for instance in branched:
        counts[cells[instance]] = counts.get(cells[instance], 0) + 1
    branches = {}
    for instance in branched:
        name = re.sub(r"^lepvo_", "", cells[instance])
        branches[f"{name}_{instance}" if counts[cells[instance]] > 1 else name] = instance
    _check_free(_nets(body), branched, cell)
    rewritten, sources = _on_branch(body, {instance: [instance] for instance in branched})
    return Top("\n".join([header] + rewritten + sources + [lines[-1]]) + "\n", branches, cells, ports, nets,
               [instance for instance in cells if instance not in branched])


def dut_nets(bench_text, cell=TOP):
    """(instance name, its nets) of the top cell's instance in a bench."""
    found = []
    for line in logical_lines(bench_text):
        words = [word.lower() for word in _positional(_words(line))]
        if words[0][0] == "x" and words[-1] == cell:
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise BudgetError(f"the bench places {cell} {len(found)} times, not once")
    return found[0]


class Plan:
    """The vectors that the budget reads, and where each comes from in the bench's deck."""

    def __init__(self, top, core, bench_text):
        self.top, self.core = top, core
        self.dut, dut_nets_ = dut_nets(bench_text)
        self.dut_map = dict(zip(top.ports, dut_nets_))
        instances = [name for name, cell in top.cells.items() if cell == CORE]
        if len(instances) != 1:
            raise BudgetError(f"the top cell places {CORE} {len(instances)} times, not once")
        self.core_instance = instances[0]
        self.core_map = dict(zip(core.ports, top.nets[self.core_instance]))
        self.core_path = f"{self.dut}.{self.core_instance}"

    def node(self, net):
        """The voltage vector of a core net, or None for ground."""
        if net not in self.core_map:
            return f"v({self.core_path}.{net})"
        outer = self.core_map[net]
        if outer in self.dut_map:
            outer = self.dut_map[outer]
            return None if outer == "0" else f"v({outer})"
        return f"v({self.dut}.{outer})"

    def block_branch(self, instance):
        return f"i(v.{self.dut}.{BRANCH_SOURCE.format(instance)})"

    def core_branch(self, name):
        return f"i(v.{self.core_path}.{BRANCH_SOURCE.format(name)})"

    def device(self, mos):
        return mos.current(self.core_path)

    def saves(self):
        """Every vector that the figures need, and no other."""
        vectors = ["v(out)", "v(vin)", "i(vin)"]
        vectors += [self.block_branch(instance) for instance in self.top.branches.values()]
        vectors += [self.core_branch(name) for name in self.core.branches]
        nets = set()
        for switch in self.core.switches.values():
            nets.update((switch.source, switch.drain))
            vectors += [self.device(mos) for mos in switch.fingers]
        for stage in self.core.finals.values():
            nets.update((SUPPLY, stage.clock, GROUND))
            vectors += [self.device(mos) for mos in stage.pmos + stage.nmos]
        vectors += [probe for probe in map(self.node, sorted(nets)) if probe is not None]
        unique = []
        for vector in vectors:
            if vector not in unique:
                unique.append(vector)
        return unique


# charge integrals

def _checked(time, window, period):
    time = np.asarray(time, float)
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise WaveformError("time is not increasing")
    if time[0] > window[0] or time[-1] < window[1] * (1 - 1e-6):
        raise WaveformError(f"the run ({time[0]:.3g} to {time[-1]:.3g} s) does not cover "
                            f"{window[0]:.3g} to {window[1]:.3g} s")
    cycles = (window[1] - window[0]) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise WaveformError(f"the window of {window[1] - window[0]:.3g} s is not a whole number of periods")
    return time, int(round(cycles))


def _span(time, values, window):
    """Samples within the window, with its ends interpolated."""
    values = np.asarray(values, float)
    if values.shape != time.shape:
        raise WaveformError("vectors of different lengths")
    keep = (time > window[0]) & (time < window[1])
    ends = np.interp(window, time, values)
    return np.concatenate(([window[0]], time[keep], [window[1]])), np.concatenate(([ends[0]], values[keep], [ends[1]]))


def _with_crossings(time, values, others=()):
    """A piecewise-linear signal with its zero crossings added as samples, and others interpolated there."""
    change = np.nonzero(values[:-1] * values[1:] < 0)[0]
    if change.size == 0:
        return time, values, list(others)
    fraction = values[change] / (values[change] - values[change + 1])
    at = time[change] + fraction * (time[change + 1] - time[change])
    order = np.argsort(np.concatenate((time, at)), kind="stable")
    merged = np.concatenate((time, at))[order]
    signal = np.concatenate((values, np.zeros_like(at)))[order]
    rest = [np.concatenate((other, other[change] + fraction * (other[change + 1] - other[change])))[order]
            for other in others]
    return merged, signal, rest


def _positive_area(time, values):
    """The integral of a piecewise-linear signal's positive part, exact at its zero crossings."""
    time, values, _ = _with_crossings(time, values)
    return float(np.trapezoid(np.clip(values, 0, None), time))


def mean_current(time, current, window, period):
    """The mean of a current over the window."""
    time, _ = _checked(time, window, period)
    span, values = _span(time, current, window)
    return float(np.trapezoid(values, span) / (window[1] - window[0]))


def channel_current(magnitude, v_from, v_to):
    """A channel current of known size, positive where it flows from the 'from' net to the 'to' net.

    A MOS channel carries current from the higher of its drain and source to the lower, so the
    direction comes from the terminal voltages and only the size from the device's own [id]."""
    return np.abs(np.asarray(magnitude, float)) * np.sign(np.asarray(v_from, float) - np.asarray(v_to, float))


def switch_charges(time, forward, window, period):
    """(forward, returned) charge a cycle of a switch current taken positive in the pumping direction."""
    time, cycles = _checked(time, window, period)
    span, current = _span(time, forward, window)
    return _positive_area(span, current) / cycles, _positive_area(span, -current) / cycles


def crowbar_charge(time, pmos, nmos, window, period):
    """Charge a cycle that a final stage passes from vin to vss through both devices at once.

    pmos is the PMOS current from vin to the clock and nmos the NMOS current from the clock to vss;
    what both carry at once is the lesser of the two, and none where either is reversed."""
    time, cycles = _checked(time, window, period)
    span, p = _span(time, pmos, window)
    _, n = _span(time, nmos, window)
    span, _, (p, n) = _with_crossings(span, p - n, (p, n))
    return _positive_area(span, np.minimum(p, n)) / cycles


def lookup(waves, name):
    """A saved vector by the name that the deck saved it under, as ngspice may name it in the raw file."""
    bare = re.fullmatch(r"i\((.*)\)", name)
    for candidate in [name, f"i({name})"] + ([f"{bare.group(1)}#branch"] if bare else []):
        if candidate in waves:
            return waves[candidate]
    return None


def _vector(waves, name):
    if name is None:
        return np.zeros_like(waves["time"])
    found = lookup(waves, name)
    if found is None:
        raise WaveformError(f"no vector {name} in the waveform")
    return found


def device_current(waves, plan, mos, v_from, v_to):
    """A device's channel current from one net to the other (their voltage vectors)."""
    return channel_current(_vector(waves, plan.device(mos)), v_from, v_to)


def figures(waves, plan, sink_a, window, period):
    """The budget's figures from the run's waveforms: currents in uA, charges a cycle in fC.

    sink_a is the load's amplitude; the load's share of a clock's charge is the sink's mean current
    over the window, a period long, for each pumping node on that clock."""
    if "time" not in waves:
        raise WaveformError("no vector time in the waveform")
    time = waves["time"]
    top, core = plan.top, plan.core

    def mean(vector):
        return mean_current(time, vector, window, period)

    def volts(net):
        return _vector(waves, plan.node(net))

    # take the pump's own figures, and the load's mean current
    vout = _vector(waves, "v(out)")
    pump = measure.pump_figures(time, vout, _vector(waves, "v(vin)"), _vector(waves, "i(vin)"),
                                window=window, period=period, sink_a=sink_a)
    load_a = mean(measure.sink_current(vout, sink_a))
    found = {"vout_v": pump["vout_v"], "efficiency_pct": pump["efficiency_pct"], "iin_ua": pump["iin_ua"],
             "load_ua": load_a * 1e6,
             # (N+1) I: the load's current through each transfer switch, the output switch too
             "ideal_iin_ua": len(core.switches) * load_a * 1e6}

    # average each block's branch, and set their sum against the supply
    for name, instance in top.branches.items():
        found[f"{name}_ua"] = mean(_vector(waves, plan.block_branch(instance))) * 1e6
    found["branch_sum_ua"] = sum(found[f"{name}_ua"] for name in top.branches)
    found["branch_mismatch_ua"] = found["iin_ua"] - found["branch_sum_ua"]

    # average the core's own branches, and take what the rest of the core draws
    core_name = next(name for name, instance in top.branches.items() if instance == plan.core_instance)
    for name in core.branches:
        found[f"core_{name}_ua"] = mean(_vector(waves, plan.core_branch(name))) * 1e6
    found["core_rest_ua"] = found[f"{core_name}_ua"] - sum(found[f"core_{name}_ua"] for name in core.branches)

    # integrate each transfer switch's forward and returned charge
    for name, switch in core.switches.items():
        v_from, v_to = volts(switch.source), volts(switch.drain)
        current = sum(device_current(waves, plan, mos, v_from, v_to) for mos in switch.fingers)
        forward, returned = switch_charges(time, current, window, period)
        found[f"{name}_forward_fc"] = forward * 1e15
        found[f"{name}_returned_fc"] = returned * 1e15

    # take each clock's charge, the load's share, what remains, and the crowbar in it
    for clock, stage in core.finals.items():
        v_supply, v_clock, v_ground = volts(SUPPLY), volts(clock), volts(GROUND)
        pmos = sum(device_current(waves, plan, mos, v_supply, v_clock) for mos in stage.pmos)
        nmos = sum(device_current(waves, plan, mos, v_clock, v_ground) for mos in stage.nmos)
        charge = found[f"core_final_{clock}_ua"] * 1e-6 * period
        share = len(core.pumping[clock]) * load_a * period
        found[f"{clock}_charge_fc"] = charge * 1e15
        found[f"{clock}_load_share_fc"] = share * 1e15
        found[f"{clock}_excess_fc"] = (charge - share) * 1e15
        found[f"{clock}_crowbar_fc"] = crowbar_charge(time, pmos, nmos, window, period) * 1e15
    return found

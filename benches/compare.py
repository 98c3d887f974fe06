"""Lepvo output switch: PMOS against an NMOS diode"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lepvo import deck, measure, rawfile  # noqa: E402
from lepvo.deck import DeckError  # noqa: E402
from lepvo.netlist import logical_lines  # noqa: E402
from lepvo.rawfile import WaveformError  # noqa: E402

STAGES = 3
# Run to 50 us and measure over the last 5 us, past the pump bench's 30 us: with the extracted core the
# NMOS diode's output was still rising by 34 mV/us at 30 us, and settled by 40 us.
STOP = 50e-6
WINDOW = (45e-6, 50e-6)
SETTLED_MV_PER_US = 1.0
PMOS_CELL = ROOT / "cells" / "lepvo_output.spice"
NMOS_CELL = ROOT / "cells" / "lepvo_output_nmos.spice"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8_lvt"

# MO's nets in the extracted core (Magic names a net inside the output instance xo_NET)
EXTRACTED_GATE = "xo_n4"
EXTRACTED_INPUT = "n3"
EXTRACTED_OUTPUT = "out"


def device(line):
    """(name, nodes, model, parameters) of one instance line; names and values in lower case."""
    fields = line.lower().split()
    positional = [field for field in fields if "=" not in field]
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    return positional[0], positional[1:-1], positional[-1], parameters


def devices(subckt_text):
    """{name: (nodes, model, parameters)} of a subcircuit's instance lines."""
    found = {}
    for line in logical_lines(subckt_text)[1:]:
        if line.startswith("."):
            continue
        name, nodes, model, parameters = device(line)
        found[name] = (nodes, model, parameters)
    return found


def number(value):
    return float(re.sub(r"u$", "", value))


def mo_size(cell_text):
    """W, L and nf of XMO in a cell's text."""
    found = devices(deck.subckt(cell_text, "lepvo_output")).get("xmo")
    if found is None:
        raise DeckError("lepvo_output has no XMO")
    parameters = found[2]
    return number(parameters["w"]), number(parameters["l"]), int(parameters.get("nf", "1"))


def check_nmos_cell(pmos_subckt, nmos_subckt):
    """The NMOS cell must be the PMOS cell with XMO a diode-connected nfet of MO's size on n3 and out."""
    if deck.ports(pmos_subckt, "lepvo_output") != deck.ports(nmos_subckt, "lepvo_output_nmos"):
        raise DeckError("lepvo_output_nmos's ports differ from lepvo_output's")
    pmos, nmos = devices(pmos_subckt), devices(nmos_subckt)
    if set(pmos) != set(nmos):
        raise DeckError(f"lepvo_output_nmos's devices differ from lepvo_output's: "
                        f"{' '.join(sorted(set(pmos) ^ set(nmos)))}")
    changed = [name for name in pmos if pmos[name] != nmos[name] and name != "xmo"]
    if changed:
        raise DeckError(f"lepvo_output_nmos differs from lepvo_output at {' '.join(changed)}, not only at XMO")
    pmos_nodes, pmos_model, pmos_parameters = pmos["xmo"]
    nmos_nodes, nmos_model, nmos_parameters = nmos["xmo"]
    if pmos_model != PFET or nmos_model != NFET:
        raise DeckError(f"XMO is {pmos_model} and {nmos_model}, not {PFET} and {NFET}")
    if nmos_nodes[:3] != ["n3", "n3", "out"]:
        raise DeckError(f"the NMOS XMO is on {' '.join(nmos_nodes[:3])}, not a diode from n3 to out")
    for key in ("w", "l", "nf"):
        if pmos_parameters.get(key) != nmos_parameters.get(key):
            raise DeckError(f"the NMOS XMO's {key} differs from MO's")


def swap_schematic(netlist_text, nmos_cell_text):
    """The schematic netlist with lepvo_output's body replaced by lepvo_output_nmos's."""
    count = len(re.findall(r"^\.subckt\s+lepvo_output\s", netlist_text, re.M | re.I))
    if count != 1:
        raise DeckError(f"the netlist holds lepvo_output {count} times, not once")
    pmos = deck.subckt(netlist_text, "lepvo_output")
    nmos = deck.subckt(nmos_cell_text, "lepvo_output_nmos")
    check_nmos_cell(pmos, nmos)
    header, body = nmos.split("\n", 1)
    body = re.sub(r"^\.ends\s+lepvo_output_nmos\b", ".ends lepvo_output", body, flags=re.M | re.I)
    swapped = pmos.split("\n", 1)[0] + "\n" + body
    if not swapped.endswith("\n"):
        swapped += "\n"
    return netlist_text.replace(pmos, swapped, 1)


def is_mo_finger(line):
    name, nodes, model, _ = device(line)
    return (model == PFET and len(nodes) == 4 and nodes[1] == EXTRACTED_GATE
            and sorted((nodes[0], nodes[2])) == sorted((EXTRACTED_INPUT, EXTRACTED_OUTPUT)))


def nmos_finger(line):
    """An nfet diode from n3 to out in place of one of MO's extracted pfet lines, with the same W and L.

    Drain and source areas stay with their nets: the pfet's n3 side becomes the nfet's drain."""
    _, nodes, _, parameters = device(line)
    name = line.split()[0]
    if nodes[0] != EXTRACTED_INPUT:
        for drain, source in (("ad", "as"), ("pd", "ps")):
            if drain in parameters or source in parameters:
                parameters[drain], parameters[source] = parameters.get(source), parameters.get(drain)
    values = " ".join(f"{key}={value}" for key, value in parameters.items() if value is not None)
    return f"{name} {EXTRACTED_INPUT} {EXTRACTED_INPUT} {EXTRACTED_OUTPUT} {EXTRACTED_OUTPUT} {NFET} {values}"


def swap_extracted(netlist_text, width, length):
    """The extracted netlist with each of MO's pfet lines replaced by an nfet diode line.

    MO's lines are the pfets with gate xo_n4 between n3 and out; their widths must add up to XMO's W.
    Returns (netlist text, number of lines replaced)."""
    core = deck.subckt(netlist_text, "lepvo_core")
    lines, replaced, total = [], 0, 0.0
    for line in logical_lines(core):
        if line[0] in "xXmM" and is_mo_finger(line):
            parameters = device(line)[3]
            if abs(number(parameters["l"]) - length) > 1e-9:
                raise DeckError(f"an MO device in the extracted core has L={parameters['l']}, not {length:g}")
            total += number(parameters["w"])
            replaced += 1
            lines.append(nmos_finger(line))
        else:
            lines.append(line)
    if replaced == 0:
        raise DeckError(f"the extracted core has no pfet with gate {EXTRACTED_GATE} between n3 and out (MO)")
    if abs(total - width) > 1e-6 * width:
        raise DeckError(f"MO's {replaced} extracted devices add up to {total:g} um, not XMO's {width:g} um")
    return netlist_text.replace(core, "\n".join(lines) + "\n", 1), replaced


def loss(vin, vout, stages=STAGES):
    """(N+1) Vin less the output."""
    return (stages + 1) * vin - vout


def mean(time, values, start, stop):
    grid = np.linspace(start, stop, int(round((stop - start) / 0.1e-9)) + 1)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def drift(time, vout, window=WINDOW, period=measure.PERIOD):
    """The output's change over a window in mV/us, between the means of its first and last whole
    clock periods of a half window each, so that the ripple does not count."""
    span = int((window[1] - window[0]) / period / 2 + 1e-9) * period
    if span <= 0:
        raise WaveformError("the window holds no whole clock period")
    change = mean(time, vout, window[1] - span, window[1]) - mean(time, vout, window[0], window[0] + span)
    return change * 1e3 / ((window[1] - window[0] - span) * 1e6)


def run_pump(signoff, name, netlist_text):
    text = deck.pump_deck(signoff, signoff.vdd, netlist_text=netlist_text, tstop=STOP, raw=f"{name}.raw")
    deck.run(text, signoff.folder, name)
    waves = rawfile.read(signoff.folder / f"{name}.raw")
    missing = [vector for vector in ("time", "v(out)", "v(vin)") if vector not in waves]
    supply = waves.get("i(vin)", waves.get("vin#branch"))
    if missing or supply is None:
        raise WaveformError(f"{name}.raw lacks {' '.join(missing) or 'i(vin)'}")
    figures = measure.pump_figures(waves["time"], waves["v(out)"], waves["v(vin)"], supply, window=WINDOW)
    figures["drift_mv_per_us"] = drift(waves["time"], waves["v(out)"])
    return figures


def main():
    signoff = deck.Signoff.from_environment()
    netlist_text = signoff.netlist_text()

    # swap the output switch
    if re.search(r"^\.subckt\s+lepvo_output\s", netlist_text, re.M | re.I):
        nmos_text = swap_schematic(netlist_text, NMOS_CELL.read_text())
        print("nmos: the schematic core with lepvo_output's body replaced by lepvo_output_nmos's")
    else:
        width, length, _ = mo_size(PMOS_CELL.read_text())
        nmos_text, replaced = swap_extracted(netlist_text, width, length)
        # The NMOS variant is the PMOS core's extraction with MO's devices replaced: MO's wiring
        # capacitance stays and the diode's own p-well is not drawn.
        print(f"nmos: the PMOS core's extraction with MO's {replaced} devices ({width:g} um) replaced by nfet "
              "diodes of the same W and L; its wiring capacitance kept, its own well not drawn")

    # run both pumps, two ngspice at once
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_pump, signoff, name, text)
                for name, text in (("pmos", netlist_text), ("nmos", nmos_text))}
        figures = {name: future.result() for name, future in runs.items()}

    # print each pump's loss against (N+1) Vin
    print(f"loss against (N+1) Vin, for {STAGES} stages {(STAGES + 1) * signoff.vdd:.4g} V; figures over "
          f"{WINDOW[0] * 1e6:g} to {WINDOW[1] * 1e6:g} us")
    for name, found in figures.items():
        if not found["started"]:
            print(f"{name}: the output settles at {found['vout_v']:.3f} V, below {measure.START_FLOOR_VIN} times "
                  "the supply, so this pump did not start; its figures are those of the low state")
        print(f"{name}_vout_v = {found['vout_v']:.6g}")
        print(f"{name}_loss_v = {loss(signoff.vdd, found['vout_v']):.6g}")
        print(f"{name}_ripple_mv = {found['ripple_mv']:.6g}")
        print(f"{name}_efficiency_pct = {found['efficiency_pct']:.6g}")
        print(f"{name}_iin_ua = {found['iin_ua']:.6g}")
        print(f"{name}_drift_mv_per_us = {found['drift_mv_per_us']:.6g}")
        if abs(found["drift_mv_per_us"]) > SETTLED_MV_PER_US:
            print(f"{name}: the output still moves by more than {SETTLED_MV_PER_US:g} mV/us over "
                  f"{WINDOW[0] * 1e6:g} to {WINDOW[1] * 1e6:g} us, so its figures are not settled")
    difference = loss(signoff.vdd, figures["nmos"]["vout_v"]) - loss(signoff.vdd, figures["pmos"]["vout_v"])
    print(f"loss_difference_v = {difference:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, WaveformError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

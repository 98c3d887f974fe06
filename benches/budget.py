#!/usr/bin/env python3
"""Lepvo charge budget bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lepvo import budget, deck, measure, rawfile  # noqa: E402
from lepvo.budget import BudgetError  # noqa: E402
from lepvo.deck import DeckError  # noqa: E402
from lepvo.rawfile import WaveformError  # noqa: E402

NAME = "budget"
STOP = 30e-6
MISMATCH_FRACTION = 0.01


def branched_deck(signoff, plan, netlist_text):
    """The pump bench's deck with the budget's top cell and core, saving only what the figures read."""
    text = deck.pump_deck(signoff, signoff.vdd, saves=plan.saves(), tstop=STOP, netlist_text=netlist_text,
                          raw=f"{NAME}.raw")
    top = deck.TOP_CELL.read_text()
    if text.count(top) != 1:
        raise DeckError(f"the pump deck holds the top cell {text.count(top)} times, not once")
    return text.replace(top, plan.top.text, 1)


def read_waves(path, vectors):
    """The run's waveforms, failing where the file or any vector that the figures read is missing."""
    waves = rawfile.read(path)
    missing = [vector for vector in vectors if budget.lookup(waves, vector) is None]
    if "time" not in waves:
        missing.insert(0, "time")
    if missing:
        raise WaveformError(f"{path.name} lacks {len(missing)} vectors: {' '.join(missing[:4])}")
    return waves


def main():
    signoff = deck.Signoff.from_environment()
    folder = signoff.folder
    print(f"budget: pump at {signoff.corner}, {signoff.vdd:.3g} V, in {folder}", flush=True)

    # put the blocks, and the core's devices on vin, on their own branches
    netlist_text = signoff.netlist_text()
    core = budget.core_budget(netlist_text)
    top = budget.top_budget(deck.TOP_CELL.read_text())
    plan = budget.Plan(top, core, deck.PUMP_BENCH.read_text())
    print(f"budget: the core is {'the schematic, flattened' if core.flattened else 'flat (extracted)'}; "
          f"blocks on their own branches: {', '.join(f'{name} ({instance})' for name, instance in top.branches.items())}")
    for instance in top.unbranched:
        print(f"budget: {instance} ({top.cells[instance]}) has no {budget.SUPPLY} pin, so no branch")
    for name, devices in core.branches.items():
        print(f"budget: core branch {name}: {' '.join(mos.name for mos in devices)}")
    for name, switch in core.switches.items():
        print(f"budget: switch {name} from {switch.source} to {switch.drain}: "
              f"{' '.join(mos.name for mos in switch.fingers)}")
    for clock, stage in core.finals.items():
        print(f"budget: final stage of {clock}: PMOS {' '.join(mos.name for mos in stage.pmos)}, "
              f"NMOS {' '.join(mos.name for mos in stage.nmos)}; pumping nodes {' '.join(core.pumping[clock])}")

    # run the pump bench's deck
    text = branched_deck(signoff, plan, budget.with_core(netlist_text, core))
    print(f"budget: ngspice, {STOP * 1e6:g} us, saving {len(plan.saves())} vectors", flush=True)
    deck.run(text, folder, NAME)
    waves = read_waves(folder / f"{NAME}.raw", plan.saves())

    # take the figures over the pump bench's window
    sink_a = measure.load_current(folder / f"{NAME}.sp")
    found = budget.figures(waves, plan, sink_a, measure.WINDOW, measure.PERIOD)
    print(f"budget: mean currents in uA and charges a cycle in fC over {measure.WINDOW[0] * 1e6:g} to "
          f"{measure.WINDOW[1] * 1e6:g} us; the block branches add up to {found['branch_sum_ua']:.4g} uA "
          f"against the supply's {found['iin_ua']:.4g} uA")
    if abs(found["branch_mismatch_ua"]) > MISMATCH_FRACTION * found["iin_ua"]:
        print(f"budget: the block branches miss the supply current by {found['branch_mismatch_ua']:.3g} uA, "
              f"over {MISMATCH_FRACTION:.0%} of it")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, DeckError, WaveformError, ValueError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        sys.exit(1)

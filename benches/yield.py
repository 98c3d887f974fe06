#!/usr/bin/env python3
"""Lepvo model yield bench"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from lepvo import blocks, deck, model, rawfile  # noqa: E402
from lepvo.fit import parameters, transistor_pump  # noqa: E402

DRAWS = 10000
SEED = 20261225
FLOOR = 1.4
INSTANCES = 100
# the pump starts slowly at 0.5 V (24 us to 90 % at tt), so its check runs past the pump bench's 30 us
TRANSISTOR_STOP = 60e-6


def spreads(signoff, folder, vdd, mo_drive):
    """Threshold spreads of the transfer and output switches, and the pumping capacitor's, from
    the kit's mismatch models over many instances."""
    print(f"yield: mismatch spreads at {signoff.corner} over {INSTANCES} instances each", flush=True)
    ms = blocks.threshold_spread(signoff, folder, "lepvo_stage", "XMS", 2 * vdd, "n", INSTANCES)
    mo = blocks.threshold_spread(signoff, folder, "lepvo_output", "XMO", mo_drive, "p", INSTANCES)
    unit, units = blocks.capacitor_spread(signoff, folder, "lepvo_stage", "XC", INSTANCES)
    # the drawn capacitor is units separate devices, each its own draw
    sigma_c = unit.sigma / unit.mean / math.sqrt(units)
    return ms, mo, sigma_c


def main():
    signoff = deck.Signoff.from_environment()
    folder, vdd = signoff.folder, signoff.vdd
    pump, figures = parameters(signoff, folder, vdd)
    ms, mo, sigma_c = spreads(signoff, folder, vdd, figures["mo_drive_v"])
    sigma_vth = [ms.sigma] * blocks.STAGES + [mo.sigma]
    print(f"yield: {DRAWS} draws from seed {SEED}", flush=True)
    outputs = model.monte_carlo(pump, sigma_vth, [sigma_c] * blocks.STAGES, DRAWS, SEED)
    finite = outputs[np.isfinite(outputs)]
    result = {"yield_pct": model.yield_pct(outputs, FLOOR), "draws": DRAWS,
              "vout_nominal_v": model.vout(pump),
              "vout_mean_v": float(np.mean(finite)) if finite.size else float("nan"),
              "vout_sigma_mv": float(np.std(finite, ddof=1)) * 1e3 if finite.size > 1 else float("nan"),
              "vout_lowest_v": float(np.min(outputs)),
              "ms_sigma_vth_mv": ms.sigma * 1e3, "mo_sigma_vth_mv": mo.sigma * 1e3,
              "c_sigma_pct": sigma_c * 100}
    transistors, _ = transistor_pump(signoff, folder, vdd, stop=TRANSISTOR_STOP)
    started = transistors.pop("started")
    result["transistor_vout_v"] = transistors["vout_v"]
    result["transistor_drift_mv_per_us"] = transistors["drift_mv_per_us"]
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    print("yield: the model gives the steady output of a pump that runs on clocks of its typical timing; "
          "it does not judge start-up or the drivers' timing at the corner. The transistor pump at the same "
          f"supply and 5 uA, extracted core, gives {transistors['vout_v']:.3f} V over {TRANSISTOR_STOP * 1e6 - 5:.3g} "
          f"to {TRANSISTOR_STOP * 1e6:.3g} us" + ("" if started else ", and did not start"))


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, rawfile.WaveformError, ValueError) as error:
        print(f"yield: error: {error}", file=sys.stderr)
        sys.exit(1)

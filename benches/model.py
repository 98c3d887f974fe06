#!/usr/bin/env python3
"""Lepvo model bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lepvo import blocks, deck, model, rawfile  # noqa: E402
from lepvo.fit import FREQUENCY, LOAD, parameters, transistor_pump  # noqa: E402

MODEL_VDD = 0.6


def noise(signoff, folder, pump, drive):
    """Output noise from .noise of the output network: an estimate."""
    tops, _ = model.node_tops(pump)
    r_ladder = sum(1 / ((stage.c + stage.cs) * pump.f) for stage in pump.stages)
    return blocks.output_noise(signoff, folder, tops[-1], r_ladder, drive, pump.i_load)


def main():
    signoff = deck.Signoff.from_environment()
    folder = signoff.folder
    vdd = signoff.vdd
    if abs(vdd - MODEL_VDD) > 1e-9:
        print(f"model: note: run at {vdd:.3g} V; the agreement row is specified at {MODEL_VDD} V")
    pump, figures = parameters(signoff, folder, vdd)
    predicted = model.vout(pump)
    transistors, spectrum = transistor_pump(signoff, folder, vdd)
    noise_uv = noise(signoff, folder, pump, figures["mo_drive_v"])
    if not transistors.pop("started"):
        print(f"model: the transistor pump did not start ({transistors['vout_v']:.3f} V)")
    figures.update({"vout_v": predicted, "ripple_mv": model.ripple(pump) * 1e3,
                    "equation7_v": model.equation7(vdd, blocks.STAGES, figures["c_pf"] * 1e-12,
                                                   sum(s.cs for s in pump.stages) / blocks.STAGES,
                                                   LOAD, FREQUENCY),
                    "transistor_vout_v": transistors["vout_v"],
                    "transistor_ripple_mv": transistors["ripple_mv"],
                    "transistor_drift_mv_per_us": transistors["drift_mv_per_us"],
                    "error_mv": abs(predicted - transistors["vout_v"]) * 1e3,
                    "noise_estimate_uv": noise_uv,
                    "ripple_line_estimate_mv": spectrum["fundamental_mv"],
                    "ripple_rms_estimate_mv": spectrum["rms_mv"]})
    print("model: noise_estimate_uv is an estimate from .noise of the output network (the ladder as its "
          "output resistance); ripple_line_estimate_mv and ripple_rms_estimate_mv are estimates from the "
          "transistor pump's output spectrum (clock line and its first ten harmonics)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, rawfile.WaveformError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)

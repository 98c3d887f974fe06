"""Lepvo datasheet plots."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lepvo import datasheet, fit, measure, model, rawfile  # noqa: E402
from lepvo.datasheet import DatasheetError  # noqa: E402
from lepvo.rawfile import WaveformError  # noqa: E402

DOC = datasheet.ROOT / "doc"
PUMP_RUNS = datasheet.RUN / "spec" / "pump"
SIZE = (8, 5)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
RIPPLE_PERIODS = 5


def pump_wave(folder):
    try:
        waves = rawfile.read(PUMP_RUNS / folder / "pump.raw")
    except WaveformError as error:
        raise DatasheetError(f"{error}: run make datasheet-run") from error
    return waves["time"], waves["v(out)"]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name} ({(DOC / name).stat().st_size // 1024} kB)")


def startup_plot(corners, record):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        time, vout = pump_wave(f"{corner}_vdd_0.55")
        axes.plot(time * 1e6, vout, color=COLOURS.get(corner), label=f"{corner}, 0.55 V")
    time, vout = pump_wave("tt_vdd_0.6")
    axes.plot(time * 1e6, vout, color=COLOURS["tt"], linestyle="--", label="tt, 0.6 V")
    axes.axvline(20, color="grey", linestyle=":", label="start-up limit, 20 us")
    axes.axhline(1.6, color="grey", linestyle="-.", linewidth=0.8, label="1.6 V, the 0.55 V output limit")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("v(out) (V)")
    axes.set_xlim(0, 30)
    axes.set_title(f"Start-up from 0 V at 5 uA, extracted core (pump bench, sign-off run, commit {record['commit']})",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="center right", fontsize=9)
    save(figure, "startup.png")


def marked(axes, x, y, points, colour, marker="o", label=None):
    """A curve whose points still rising in the steady window are hollow."""
    late = np.array([point["startup_us"] > datasheet.SETTLED_US for point in points])
    x, y = np.asarray(x), np.asarray(y)
    axes.plot(x, y, "-", color=colour, label=label)
    axes.plot(x[~late], y[~late], marker, color=colour, linestyle="none")
    if late.any():
        axes.plot(x[late], y[late], marker, color=colour, markerfacecolor="white", linestyle="none")


def load_plot(points, record, model_figures=None):
    load = np.array([point["iload"] for point in points]) * 1e6
    figure, (output, efficiency) = plt.subplots(1, 2, figsize=SIZE)
    marked(output, load, [point["vout_v"] for point in points], points, "tab:blue", label="transistor pump")
    if model_figures is not None:
        currents = np.linspace(load.min(), load.max(), 50)
        predicted = [model.vout(fit.pump_from_printed(model_figures, current * 1e-6)) for current in currents]
        output.plot(currents, predicted, "--", color="tab:purple", label="model, parameters of the model bench at tt")
    output.axhline(2.0, color="grey", linestyle=":", label="2.0 V at 5 uA, the typical output limit")
    output.set_xlabel("load current (uA)")
    output.set_ylabel("output (V)")
    output.legend(fontsize=8)
    marked(efficiency, load, [point["efficiency_pct"] for point in points], points, "tab:green")
    efficiency.axhline(40, color="grey", linestyle=":", label="40 % at 5 uA, the efficiency limit")
    efficiency.set_xlabel("load current (uA)")
    efficiency.set_ylabel("efficiency (%)")
    efficiency.legend(fontsize=8)
    for axes in (output, efficiency):
        axes.grid(alpha=0.3)
    figure.suptitle(f"tt, 0.6 V, extracted core (pump bench, load sweep, commit {record['commit']})", fontsize=10)
    save(figure, "load.png")


def supply_plot(points, record):
    supply = [point["vdd"] for point in points]
    figure, (output, current) = plt.subplots(1, 2, figsize=SIZE)
    marked(output, supply, [point["vout_v"] for point in points], points, "tab:blue", label="output at 5 uA")
    output.plot(supply, [4 * vdd for vdd in supply], color="grey", linestyle="--", linewidth=0.8,
                label="4 Vin, the unloaded ideal")
    output.axvspan(0.55, 0.75, color="tab:blue", alpha=0.06, label="supply range")
    output.set_xlabel("supply (V)")
    output.set_ylabel("output (V)")
    output.legend(fontsize=8)
    marked(current, supply, [point["iin_ua"] for point in points], points, "tab:purple", label="input current")
    current.set_xlabel("supply (V)")
    current.set_ylabel("input current (uA)")
    share = current.twinx()
    marked(share, supply, [point["efficiency_pct"] for point in points], points, "tab:green", marker="s",
           label="efficiency")
    share.set_ylabel("efficiency (%)")
    lines = current.get_lines()[:1] + share.get_lines()[:1]
    current.legend(lines, [line.get_label() for line in lines], loc="upper center", fontsize=8)
    for axes in (output, current):
        axes.grid(alpha=0.3)
    figure.suptitle(f"tt, 5 uA, extracted core (pump bench, supply sweep, commit {record['commit']})", fontsize=10)
    save(figure, "supply.png")


def ripple_plot(runs, record, ripple):
    figure, axes = plt.subplots(figsize=SIZE)
    low, high = 0.0, 0.0
    start = measure.WINDOW[0]
    stop = start + RIPPLE_PERIODS * measure.PERIOD
    for folder, label, colour in runs:
        time, vout = pump_wave(folder)
        mean = np.mean(vout[(time >= measure.WINDOW[0]) & (time <= measure.WINDOW[1])])
        keep = (time >= start) & (time <= stop)
        shown = (vout[keep] - mean) * 1e3
        low, high = min(low, shown.min()), max(high, shown.max())
        axes.plot((time[keep] - start) * 1e9, shown, color=colour,
                  label=f"{label}: ripple row {ripple[folder]:.1f} mV over 25 to 30 us")
    axes.set_ylim(low - 2, high + 0.45 * (high - low))
    axes.set_xlabel(f"time from {start * 1e6:g} us (ns)")
    axes.set_ylabel("v(out) less its mean (mV)")
    axes.set_title(f"Output ripple at 5 uA, extracted core (pump bench, sign-off run, commit {record['commit']})",
                   fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    save(figure, "ripple.png")


def main():
    try:
        rows, corners = datasheet.read_rows()
        record, _ = datasheet.check_signoff_run()
        names = [corner["name"] for corner in corners]
        startup_plot(names, record)
        load, load_record, _ = datasheet.sweep_points("load")
        load_plot(load, load_record, datasheet.model_at("tt"))
        supply, supply_record, _ = datasheet.sweep_points("supply")
        supply_plot(supply, supply_record)
        values = datasheet.read_values(datasheet.RUN / "spec" / "values.csv")
        ripple = {value.where: value.value for value in values.get("ripple", [])}
        runs = [("tt", "tt, 0.6 V", COLOURS["tt"]), ("fast_hot", "fast_hot, 0.75 V", COLOURS["fast_hot"])]
        missing = [folder for folder, _, _ in runs if folder not in ripple]
        if missing:
            raise DatasheetError(f"the sign-off run's values.csv has no ripple at {', '.join(missing)}: run make datasheet-run")
        ripple_plot(runs, record, ripple)
    except (DatasheetError, ValueError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

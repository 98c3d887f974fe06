"""Figures of the pump and stress benches, from the raw files that their decks write."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from lepvo import netlist, rawfile
from lepvo.rawfile import WaveformError

PERIOD = 200e-9
WINDOW = (25e-6, 30e-6)
STEP_WINDOW = (95e-6, 100e-6)
SINK_A = 5e-6
SINK_KNEE_V = 0.1
START_FRACTION = 0.9
START_FLOOR_VIN = 2.5
CONDUCTING = 0.1


def _vector(waves, *names):
    for name in names:
        if name in waves:
            return waves[name]
    raise WaveformError(f"no vector {' or '.join(names)} in the waveform")


def _checked_time(time, window):
    if time.size < 3 or np.any(np.diff(time) < 0):
        raise WaveformError("time is not increasing")
    if time[0] > window[0] or time[-1] < window[1] * (1 - 1e-6):
        raise WaveformError(f"the run ({time[0]:.3g} to {time[-1]:.3g} s) does not cover {window[0]:.3g} to {window[1]:.3g} s")
    return time


def _mean(time, values, start, stop):
    grid = np.linspace(start, stop, max(2, int(round((stop - start) / 0.1e-9)) + 1))
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def _cycles(window, period):
    count = int(round((window[1] - window[0]) / period))
    if count < 1:
        raise WaveformError("the window holds no whole clock period")
    return [(window[0] + index * period, window[0] + (index + 1) * period) for index in range(count)]


def _inside(time, values, start, stop):
    """Samples within [start, stop], with the ends interpolated."""
    keep = (time > start) & (time < stop)
    edge_time = np.array([start, stop])
    return (np.concatenate(([start], time[keep], [stop])),
            np.concatenate(([np.interp(start, time, values)], values[keep], [np.interp(stop, time, values)])))


def sink_current(vout, sink_a=SINK_A):
    return sink_a * np.tanh(np.asarray(vout) / SINK_KNEE_V)


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", re.IGNORECASE)
SINK_LINE = re.compile(r"^bsink\s+out\s+0\s+i\s*=\s*(\S+?)\s*\*\s*tanh\(\s*v\(out\)\s*/\s*(\S+?)\s*\)\s*$",
                       re.IGNORECASE)


def spice_number(text):
    """A SPICE number with its scale suffix (2.5u, 1e-6, 10meg)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise WaveformError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def load_current(deck):
    """The sink's amplitude in the deck that the run simulated (run.sp), in A.

    The sink line is 'bsink out 0 i = AMPLITUDE*tanh(v(out)/0.1)'; an amplitude written {name} is
    taken from the last .param line that sets name, since signoff repeats its own values there after
    the bench's."""
    try:
        lines = Path(deck).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read the deck {deck}: {error.strerror}") from error
    sinks = [match for match in map(SINK_LINE.match, (line.strip() for line in lines)) if match]
    if len(sinks) != 1:
        raise WaveformError(f"{deck} has {len(sinks)} sink lines 'bsink out 0 i = I*tanh(v(out)/{SINK_KNEE_V})', not one")
    amplitude, knee = sinks[0].groups()
    if spice_number(knee) != SINK_KNEE_V:
        raise WaveformError(f"the sink's knee in {deck} is {knee}, not {SINK_KNEE_V} V")
    name = re.fullmatch(r"\{\s*(\w+)\s*\}", amplitude)
    if name:
        values = []
        for line in lines:
            if line.strip().lower().startswith(".param"):
                values += re.findall(rf"(?:^|\s){name.group(1)}\s*=\s*(\S+)", line.strip()[6:], re.IGNORECASE)
        if not values:
            raise WaveformError(f"no .param line in {deck} sets {name.group(1)}, the sink's amplitude")
        amplitude = values[-1]
    sink_a = spice_number(amplitude)
    if not 0 < sink_a < 1e-3:
        raise WaveformError(f"a sink of {sink_a:.3g} A in {deck} is outside 0 to 1 mA")
    return sink_a


def pump_figures(time, vout, vin, iin_source, window=WINDOW, period=PERIOD, sink_a=SINK_A):
    """vout_v, ripple_mv, startup_us, iin_ua, efficiency_pct.

    iin_source is ngspice's current through the supply source, positive into its + terminal, so a
    supply that delivers power has a negative one. sink_a is the load's amplitude."""
    time = _checked_time(np.asarray(time, float), window)
    vout, vin, iin_source = (np.asarray(vector, float) for vector in (vout, vin, iin_source))
    if not (time.size == vout.size == vin.size == iin_source.size):
        raise WaveformError("vectors of different lengths")
    supply = _mean(time, vin, *window)
    if supply <= 0:
        raise WaveformError(f"supply of {supply:.3g} V")
    vout_v = _mean(time, vout, *window)
    ripple = peak_to_peak(time, vout, window, period)
    iin = -_mean(time, iin_source, *window)
    if iin <= 0:
        raise WaveformError(f"the supply takes in {-iin:.3g} A on average: a pump draws current, so the sign is wrong")
    power_out = _mean(time, vout * sink_current(vout, sink_a), *window)
    figures = {"vout_v": vout_v, "ripple_mv": ripple * 1e3, "iin_ua": iin * 1e6,
               "efficiency_pct": 100 * power_out / (supply * iin)}
    figures["startup_us"], figures["started"] = startup(time, vout, vout_v, supply)
    return figures


def peak_to_peak(time, vout, window=WINDOW, period=PERIOD):
    """The largest peak-to-peak of the output within one clock period over the window."""
    return max(np.ptp(_inside(time, vout, start, stop)[1]) for start, stop in _cycles(window, period))


def ripple_spectrum(time, vout, window=WINDOW, period=PERIOD, harmonics=10, points_per_period=200):
    """Amplitude of the output's clock line and the rms of its first harmonics, over whole periods.

    The run's uneven steps are resampled onto an even grid before the transform."""
    time = _checked_time(np.asarray(time, float), window)
    vout = np.asarray(vout, float)
    if time.size != vout.size:
        raise WaveformError("vectors of different lengths")
    periods = int(round((window[1] - window[0]) / period))
    if periods < 2:
        raise WaveformError(f"a window of {window[1] - window[0]:.3g} s holds fewer than two periods")
    count = periods * points_per_period
    grid = window[0] + np.arange(count) * (period / points_per_period)
    values = np.interp(grid, time, vout)
    spectrum = np.fft.rfft(values - values.mean()) / count
    lines = [2 * abs(spectrum[k * periods]) for k in range(1, harmonics + 1) if k * periods < spectrum.size]
    return {"fundamental_mv": float(lines[0]) * 1e3, "rms_mv": math.sqrt(sum(a * a / 2 for a in lines)) * 1e3}


def startup(time, vout, vout_v, supply):
    """Time to 90% of the run's own output, or the run's length where the output settles below the floor."""
    if vout_v < START_FLOOR_VIN * supply:
        return time[-1] * 1e6, False
    reached = np.nonzero(vout >= START_FRACTION * vout_v)[0]
    if reached.size == 0:
        return time[-1] * 1e6, False
    index = reached[0]
    if index == 0:
        return time[0] * 1e6, True
    level = START_FRACTION * vout_v
    before, after = index - 1, index
    crossing = time[before] + (level - vout[before]) * (time[after] - time[before]) / (vout[after] - vout[before])
    return crossing * 1e6, True


def switch_figures(time, forward, gate_drive, window=WINDOW, period=PERIOD):
    """Charge a switch returns a cycle, and its least gate drive while it conducts forwards.

    forward is the switch current taken positive in the pumping direction; gate_drive is the voltage
    that turns it on (Vgs of an NMOS from its lower terminal, source to gate of a PMOS)."""
    time = _checked_time(np.asarray(time, float), window)
    forward, gate_drive = np.asarray(forward, float), np.asarray(gate_drive, float)
    cycles = _cycles(window, period)
    start, stop = cycles[0][0], cycles[-1][1]
    span, current = _inside(time, forward, start, stop)
    returned = np.trapezoid(np.clip(-current, 0, None), span) / len(cycles)
    moved = np.trapezoid(np.clip(current, 0, None), span) / len(cycles)
    if moved <= 0:
        raise WaveformError("the switch moves no charge forwards")
    window_mask = (time >= start) & (time <= stop)
    on = window_mask & (forward > CONDUCTING * forward[window_mask].max())
    return {"returned_fc": returned * 1e15, "forward_pc": moved * 1e12, "drive_min_v": float(gate_drive[on].min())}


def gate_window(time, high_node, low_node, window=WINDOW, period=PERIOD):
    """Per cycle, the high of one node less the low of another (V4 = n3 high - n4 low), and its drift."""
    time = _checked_time(np.asarray(time, float), window)
    values = []
    for start, stop in _cycles(window, period):
        values.append(_inside(time, high_node, start, stop)[1].max() - _inside(time, low_node, start, stop)[1].min())
    values = np.array(values)
    half = len(values) // 2
    if half < 1:
        raise WaveformError("too few cycles for a drift")
    drift = (values[half:].mean() - values[:half].mean()) / ((window[1] - window[0]) / 2) * 1e-6
    return {"v": float(values.mean()), "drift_mv_per_us": float(drift * 1e3)}


def stress_figures(waves, devices):
    """vout_v (mean over the last window), terminal_v and body_v over the whole run.

    devices is a list of netlist.Device with flattened node names."""
    time = _checked_time(_vector(waves, "time"), WINDOW)
    def node(name):
        if name in ("0", "gnd"):
            return np.zeros_like(time)
        return _vector(waves, f"v({name})", name)
    terminal, body = 0.0, -math.inf
    worst_terminal, worst_body = "", ""
    for device in devices:
        volts = {role: node(name) for role, name in device.nodes.items()}
        if device.kind in ("nmos", "pmos"):
            roles = list(volts)
            for first in range(len(roles)):
                for second in range(first + 1, len(roles)):
                    value = np.abs(volts[roles[first]] - volts[roles[second]]).max()
                    if value > terminal:
                        terminal, worst_terminal = float(value), f"{device.name} {roles[first]}-{roles[second]}"
            sign = 1 if device.kind == "nmos" else -1
            value = max((sign * (volts["b"] - volts["s"])).max(), (sign * (volts["b"] - volts["d"])).max())
        elif device.kind == "diode":
            value = (volts["a"] - volts["c"]).max()
        else:
            continue
        if value > body:
            body, worst_body = float(value), device.name
    if body == -math.inf:
        raise WaveformError("no MOS or junction in the netlist")
    return {"vout_v": _mean(time, node("out"), *WINDOW), "terminal_v": terminal, "body_v": body,
            "terminal_worst": worst_terminal, "body_worst": worst_body}


def step_figures(time, vout, window=STEP_WINDOW, period=PERIOD):
    """vout_min_v, vout_v and ripple_mv of the output over the window after the supply has stepped down."""
    time = _checked_time(np.asarray(time, float), window)
    vout = np.asarray(vout, float)
    if time.size != vout.size:
        raise WaveformError("vectors of different lengths")
    inside = _inside(time, vout, *window)[1]
    return {"vout_min_v": float(inside.min()), "vout_v": _mean(time, vout, *window),
            "ripple_mv": peak_to_peak(time, vout, window, period) * 1e3}


def _print(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")


PUMP_SWITCHES = {
    # name: (device, gate node, from node, to node); ngspice gives a kit MOS's [id] without its sign,
    # so the current is taken as flowing from the higher of the two channel nodes to the lower
    "ms1": ("xdut.xcore.xs1.xms.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.xs1.g", "vin", "xdut.xcore.n1"),
    "ms2": ("xdut.xcore.xs2.xms.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.xs2.g", "xdut.xcore.n1", "xdut.xcore.n2"),
    "ms3": ("xdut.xcore.xs3.xms.msky130_fd_pr__nfet_01v8_lvt", "xdut.xcore.xs3.g", "xdut.xcore.n2", "xdut.xcore.n3"),
    "mo": ("xdut.xcore.xo.xmo.msky130_fd_pr__pfet_01v8_lvt", "xdut.xcore.xo.n4", "xdut.xcore.n3", "out"),
}


def signed_current(magnitude, from_volts, to_volts):
    """A channel current of known size, positive where it flows from the 'from' node to the 'to' node."""
    return np.abs(magnitude) * np.sign(np.asarray(from_volts) - np.asarray(to_volts))


def pump_switches(time, waves, started):
    """Each switch's figures, and notes on those not taken.

    Where the pump did not start, a switch that moves no charge forwards is noted rather than failed:
    its figures have no meaning there, and the output figures still stand."""
    found, notes = {}, []
    for name, (device, gate, source, drain) in PUMP_SWITCHES.items():
        volts = {node: _vector(waves, f"v({node})") for node in (gate, source, drain)}
        current = _vector(waves, f"i(@m.{device}[id])", f"@m.{device}[id]")
        forward = signed_current(current, volts[source], volts[drain])
        if name == "mo":
            drive = volts[source] - volts[gate]
        else:
            drive = volts[gate] - np.minimum(volts[source], volts[drain])
        try:
            figures = switch_figures(time, forward, drive)
        except WaveformError as error:
            if started:
                raise
            notes.append(f"{name}: {error}; the pump did not start, so its switch figures are not taken")
            continue
        found.update({f"{name}_{key}": value for key, value in figures.items()})
    return found, notes


def pump_main(folder):
    waves = rawfile.read(Path(folder) / "pump.raw")
    time = _vector(waves, "time")
    vout, vin, iin = _vector(waves, "v(out)"), _vector(waves, "v(vin)"), _vector(waves, "i(vin)", "vin#branch")
    n3, n4 = _vector(waves, "v(xdut.xcore.n3)"), _vector(waves, "v(xdut.xcore.xo.n4)", "v(xdut.xcore.xo_n4)")

    # take the load from the deck that ran, since a sweep sets its own
    sink_a = load_current(Path(folder) / "run.sp")
    print(f"load: {sink_a * 1e6:.4g} uA sink, from run.sp")
    figures = pump_figures(time, vout, vin, iin, sink_a=sink_a)
    if not figures.pop("started"):
        print(f"startup: the output settles at {figures['vout_v']:.3f} V, below {START_FLOOR_VIN} times the supply, "
              "so start-up is not reached; startup_us is the run's length")
    _print(figures)
    v4 = gate_window(time, n3, n4)
    _print({"v4_v": v4["v"], "v4_drift_mv_per_us": v4["drift_mv_per_us"]})


def switches_main(folder):
    """The transfer switches' figures, from the pump run with device currents (switches bench)."""
    waves = rawfile.read(Path(folder) / "switches.raw")
    time = _vector(waves, "time")
    started = pump_figures(time, _vector(waves, "v(out)"), _vector(waves, "v(vin)"),
                           _vector(waves, "i(vin)", "vin#branch"))["started"]
    found, notes = pump_switches(time, waves, started)
    for note in notes:
        print(note)
    _print(found)


def stress_main(folder):
    folder = Path(folder)
    devices = netlist.flatten(netlist.parse([folder / "cells.spice", folder / "run.sp"]))
    figures = stress_figures(rawfile.read(folder / "stress.raw"), devices)
    print(f"stress: terminal_v at {figures.pop('terminal_worst')}, body_v at {figures.pop('body_worst')}, "
          f"{len(devices)} devices")
    _print(figures)


def core_main(folder):
    waves = rawfile.read(Path(folder) / "core.raw")
    figures = pump_figures(_vector(waves, "time"), _vector(waves, "v(out)"), _vector(waves, "v(vin)"),
                           _vector(waves, "i(vin)", "vin#branch"))
    if not figures.pop("started"):
        print(f"startup: the output settles at {figures['vout_v']:.3f} V, below {START_FLOOR_VIN} times the supply")
    _print(figures)


def step_main(folder):
    waves = rawfile.read(Path(folder) / "step.raw")
    _print(step_figures(_vector(waves, "time"), _vector(waves, "v(out)")))


MODES = {"pump": pump_main, "switches": switches_main, "stress": stress_main, "step": step_main, "core": core_main}


def main(argv):
    if len(argv) != 3 or argv[1] not in MODES:
        print("usage: python3 -m lepvo.measure pump|switches|stress|step|core RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        MODES[argv[1]](argv[2])
    except (WaveformError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

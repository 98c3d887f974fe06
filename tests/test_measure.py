"""Tests of the pump and stress measurements on waveforms with known answers."""

from pathlib import Path

import numpy as np
import pytest

from lepvo import measure, netlist, rawfile
from lepvo.rawfile import WaveformError

CASES = Path(__file__).parent / "cases"
PERIOD = measure.PERIOD


def flat_pump(level=2.0, stop=30e-6, points_per_period=40, supply=0.6, iin=40e-6):
    time = np.linspace(0, stop, int(stop / PERIOD) * points_per_period + 1)
    return time, np.full_like(time, level), np.full_like(time, supply), np.full_like(time, -iin)


def test_ideal_pump_case():
    print("measuring the ideal pump waveform")
    waves = rawfile.read(CASES / "pump_ideal.txt")
    found = measure.pump_figures(waves["time"], waves["v(out)"], waves["v(vin)"], waves["i(vin)"])
    assert found["vout_v"] == pytest.approx(2.2, abs=2e-3)
    assert found["ripple_mv"] == pytest.approx(20.0, abs=0.5)
    assert found["iin_ua"] == pytest.approx(40.0, abs=0.05)
    assert found["efficiency_pct"] == pytest.approx(100 * 2.2 * 5e-6 * np.tanh(22) / (0.6 * 40e-6), abs=0.1)
    assert found["startup_us"] == pytest.approx(2.0 * np.log(10), abs=0.1)
    assert found["started"]


def test_swapped_supply_sign_fails():
    time, vout, vin, iin = flat_pump()
    with pytest.raises(WaveformError, match="sign"):
        measure.pump_figures(time, vout, vin, -iin)


@pytest.mark.parametrize("order", [(3, 20), (20, 3)])
def test_ripple_takes_the_worst_period_in_either_order(order):
    time, vout, vin, iin = flat_pump()
    for period, bump in zip(order, (0.030, 0.010)):
        start = measure.WINDOW[0] + period * PERIOD
        vout = vout + bump * np.exp(-(((time - start - PERIOD / 2) / 10e-9) ** 2))
    assert measure.pump_figures(time, vout, vin, iin)["ripple_mv"] == pytest.approx(30.0, abs=0.5)


def test_settling_is_not_ripple():
    time, vout, vin, iin = flat_pump()
    vout = vout + 1e3 * (time - 25e-6).clip(0)  # 1 mV/us of drift: 0.2 mV a period, 5 mV over the window
    assert measure.pump_figures(time, vout, vin, iin)["ripple_mv"] == pytest.approx(0.2, abs=0.02)


def test_output_stuck_low_is_no_start_up():
    time, _, vin, iin = flat_pump(supply=0.55)
    vout = 0.2 * (1 - np.exp(-time / 1e-6))
    found = measure.pump_figures(time, vout, vin, iin)
    assert not found["started"]
    assert found["startup_us"] == pytest.approx(30.0)


def test_output_above_the_floor_starts():
    time, _, vin, iin = flat_pump(supply=0.55)
    vout = 1.5 * (1 - np.exp(-time / 3e-6))
    found = measure.pump_figures(time, vout, vin, iin)
    assert found["started"]
    assert found["startup_us"] == pytest.approx(3 * np.log(10), abs=0.05)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        rawfile.read(tmp_path / "pump.raw")


def test_cut_binary_waveform_fails(tmp_path):
    time, vout, vin, iin = flat_pump()
    path = tmp_path / "pump.raw"
    rawfile.write(path, {"time": time, "v(out)": vout, "v(vin)": vin, "i(vin)": iin})
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(WaveformError, match="numbers for"):
        rawfile.read(path)


def test_garbled_ascii_waveform_fails(tmp_path):
    text = (CASES / "pump_ideal.txt").read_text().replace("e-07", "x-07", 1)
    path = tmp_path / "pump.raw"
    path.write_text(text)
    with pytest.raises(WaveformError, match="garbled"):
        rawfile.read(path)


def test_short_run_fails():
    time, vout, vin, iin = flat_pump(stop=20e-6)
    with pytest.raises(WaveformError, match="does not cover"):
        measure.pump_figures(time, vout, vin, iin)


def test_command_fails_on_missing_vectors(tmp_path, capsys):
    (tmp_path / "pump.raw").write_bytes((CASES / "pump_ideal.txt").read_bytes())
    assert measure.main(["measure", "pump", str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err


def switch_waves(dips=(0.5, 0.7)):
    time = np.linspace(0, 30e-6, 150 * 200 + 1)
    phase = np.mod(time, PERIOD)
    current = np.where(phase < 100e-9, 10e-6, 0.0) + np.where((phase >= 100e-9) & (phase < 110e-9), -2e-6, 0.0)
    drive = np.where(phase < 100e-9, 1.0, 0.1)
    for cycle, dip in zip((5, 17), dips):
        start = measure.WINDOW[0] + cycle * PERIOD + 50e-9
        drive = np.where((time >= start) & (time < start + 5e-9), dip, drive)
    return time, current, drive


@pytest.mark.parametrize("dips", [(0.5, 0.7), (0.7, 0.5)])
def test_switch_charge_and_least_drive(dips):
    time, current, drive = switch_waves(dips)
    found = measure.switch_figures(time, current, drive)
    assert found["returned_fc"] == pytest.approx(20.0, rel=0.03)
    assert found["forward_pc"] == pytest.approx(1.0, rel=0.03)
    assert found["drive_min_v"] == pytest.approx(0.5, abs=1e-9)


def test_switch_with_swapped_sign_reads_otherwise():
    time, current, drive = switch_waves()
    found = measure.switch_figures(time, -current, drive)
    assert found["returned_fc"] == pytest.approx(1000.0, rel=0.03)


def test_gate_window_and_its_drift():
    time = np.linspace(0, 30e-6, 150 * 100 + 1)
    high = np.where(np.mod(time, PERIOD) < 100e-9, 2.4, 1.0)
    v4 = 0.5 + 0.02e6 * (time - 25e-6).clip(0)  # 20 mV/us
    low = np.where(np.mod(time, PERIOD) < 100e-9, 2.4 - v4, 2.4)
    found = measure.gate_window(time, high, low)
    assert found["v"] == pytest.approx(0.55, abs=0.01)
    assert found["drift_mv_per_us"] == pytest.approx(20.0, rel=0.05)
    assert measure.gate_window(time, low, high)["v"] == pytest.approx(1.4, abs=0.01)


STRESS_NETLIST = """* test circuit
.subckt cell a b c vss
xn a b c vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1
xp c b a c sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
xj vss c sky130_fd_pr__model__parasitic__diode_ps2dn area=10 perim=10
cjw c a 0.1p
.ends cell
xdut a out c 0 cell
"""


def stress_waves(peak_a, peak_c):
    time = np.linspace(0, 30e-6, 3001)
    bump = np.exp(-(((time - 10e-6) / 1e-6) ** 2))
    return {"time": time, "v(a)": 1.0 + peak_a * bump, "v(out)": np.full_like(time, 2.0),
            "v(c)": np.full_like(time, 0.5) - peak_c * bump}


def stress_devices(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(STRESS_NETLIST)
    return netlist.flatten(netlist.parse([path]))


def test_flatten_names_nodes_as_ngspice_does(tmp_path):
    devices = {device.name: device for device in stress_devices(tmp_path)}
    assert devices["xdut.xn"].nodes == {"d": "a", "g": "out", "s": "c", "b": "0"}
    assert devices["xdut.xp"].kind == "pmos"
    assert devices["xdut.xj"].nodes == {"a": "0", "c": "c"}
    assert devices["xdut.cjw"].nodes == {"a": "c", "c": "a"}


@pytest.mark.parametrize("peaks, worst", [((0.6, 0.2), 2.0), ((0.2, 0.6), 2.0)])
def test_stress_takes_the_worst_in_either_order(tmp_path, peaks, worst):
    found = measure.stress_figures(stress_waves(*peaks), stress_devices(tmp_path))
    # pairs: out - c reaches 1.5 + peak_c, a - c reaches 0.5 + peak_a + peak_c, out - 0 is 2.0
    assert found["terminal_v"] == pytest.approx(max(2.0, 1.5 + peaks[1], 0.5 + sum(peaks)), abs=0.01)
    assert found["vout_v"] == pytest.approx(2.0)


def test_body_bias_sign(tmp_path):
    found = measure.stress_figures(stress_waves(0.0, 0.0), stress_devices(tmp_path))
    # the PMOS body is its source c, 0.5 V below its drain a: body below drain is forward for a PMOS
    assert found["body_v"] == pytest.approx(0.5, abs=0.01)
    assert found["body_worst"] == "xdut.xp"


def test_junction_estimate_forward_bias(tmp_path):
    waves = stress_waves(0.0, 0.0)
    waves["v(c)"] = np.where(waves["time"] > 20e-6, 1.6, 0.5)  # c rises 0.6 V above a late in the run
    found = measure.stress_figures(waves, stress_devices(tmp_path))
    assert found["body_v"] == pytest.approx(0.6, abs=0.01)
    assert found["body_worst"] == "xdut.cjw"


def test_stress_missing_node_fails(tmp_path):
    waves = stress_waves(0.1, 0.1)
    del waves["v(c)"]
    with pytest.raises(WaveformError, match="no vector"):
        measure.stress_figures(waves, stress_devices(tmp_path))


def test_netlist_with_unknown_subcircuit_fails(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* test\nxdut a b nosuchcell\n")
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.flatten(netlist.parse([path]))


def dead_pump_waves():
    time = np.linspace(0, 30e-6, 150 * 40 + 1)
    waves = {"time": time}
    for device, gate, source, drain in measure.PUMP_SWITCHES.values():
        waves[f"i(@m.{device}[id])"] = np.zeros_like(time)
        for node in (gate, source, drain):
            waves[f"v({node})"] = np.full_like(time, 0.05)
    return time, waves


def test_dead_pump_notes_each_switch():
    time, waves = dead_pump_waves()
    found, notes = measure.pump_switches(time, waves, started=False)
    assert found == {}
    assert [note.split(":")[0] for note in notes] == list(measure.PUMP_SWITCHES)


def test_running_pump_with_a_dead_switch_fails():
    time, waves = dead_pump_waves()
    with pytest.raises(WaveformError, match="no charge forwards"):
        measure.pump_switches(time, waves, started=True)


def step_waves(low=1.7, dip=1.65, at=97e-6):
    time = np.linspace(0, 100e-6, 100 * 200 + 1)
    vout = np.where(time < 20e-6, 2.8, low + (2.8 - low) * np.exp(-(time - 20e-6).clip(0) / 2e-6))
    return time, np.where(np.abs(time - at) < 50e-9, dip, vout)


@pytest.mark.parametrize("at", [96e-6, 99e-6])
def test_step_takes_the_least_output_after_the_step(at):
    print("measuring a stepped-down output with one dip")
    time, vout = step_waves(at=at)
    found = measure.step_figures(time, vout)
    assert found["vout_min_v"] == pytest.approx(1.65, abs=1e-3)
    assert found["vout_v"] == pytest.approx(1.7, abs=2e-3)


def test_step_before_the_window_is_not_counted():
    time, vout = step_waves(at=90e-6, dip=0.5)
    found = measure.step_figures(time, vout)
    assert found["vout_min_v"] == pytest.approx(1.7, abs=2e-3)
    assert found["ripple_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_step_ripple_takes_the_worst_period_in_either_order(order):
    print("measuring a stepped-down output with a 20 mV sawtooth and one 45 mV period, in both orders")
    time = np.linspace(0, 100e-6, 100 * 400 + 1)
    phase = (time % measure.PERIOD) / measure.PERIOD
    amplitude = np.full_like(time, 0.020)
    worst = 96e-6 if order == "large first" else 99e-6
    amplitude[(time >= worst) & (time < worst + measure.PERIOD)] = 0.045
    vout = 1.8 - amplitude * phase
    found = measure.step_figures(time, vout)
    assert found["ripple_mv"] == pytest.approx(45.0, abs=1.0)


def test_step_ripple_of_a_settling_output_is_its_drift_in_one_period():
    time = np.linspace(0, 100e-6, 100 * 200 + 1)
    vout = 1.8 - 1e3 * (time - 95e-6).clip(0)
    assert measure.step_figures(time, vout)["ripple_mv"] == pytest.approx(0.2, abs=0.02)


def test_step_run_too_short_fails():
    time, vout = step_waves()
    keep = time < 98e-6
    with pytest.raises(WaveformError, match="does not cover"):
        measure.step_figures(time[keep], vout[keep])


def test_step_command_fails_on_missing_output(tmp_path, capsys):
    time, vout = step_waves()
    rawfile.write(tmp_path / "step.raw", {"time": time, "v(vin)": vout})
    assert measure.main(["measure", "step", str(tmp_path)]) == 1
    assert "no vector v(out)" in capsys.readouterr().err


def test_core_command_reads_the_core_run(tmp_path, capsys):
    print("measuring the ideal pump waveform as a core run")
    (tmp_path / "core.raw").write_bytes((CASES / "pump_ideal.txt").read_bytes())
    assert measure.main(["measure", "core", str(tmp_path)]) == 0
    assert "vout_v = 2.2" in capsys.readouterr().out


def test_core_command_fails_without_a_run(tmp_path, capsys):
    assert measure.main(["measure", "core", str(tmp_path)]) == 1
    assert "no such" in capsys.readouterr().err


def test_switches_command_fails_without_device_currents(tmp_path, capsys):
    (tmp_path / "switches.raw").write_bytes((CASES / "pump_ideal.txt").read_bytes())
    assert measure.main(["measure", "switches", str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err


def test_switches_command_fails_without_a_run(tmp_path, capsys):
    assert measure.main(["measure", "switches", str(tmp_path)]) == 1


def pump_run(folder, deck, level=2.0, iin=40e-6):
    """A run folder with a flat pump waveform, the probed nodes of the core and the given run.sp."""
    time, vout, vin, source = flat_pump(level=level, iin=iin)
    clock = np.where(np.mod(time, PERIOD) < PERIOD / 2, 1.0, 0.0)
    rawfile.write(folder / "pump.raw", {"time": time, "v(out)": vout, "v(vin)": vin, "i(vin)": source,
                                        "v(xdut.xcore.n3)": 2.0 + 0.6 * clock, "v(xdut.xcore.xo.n4)": 2.0 - 0.6 * clock})
    (folder / "run.sp").write_text(deck)


SWEPT_DECK = """* run at tt, 0.6 V, 27 C
.param iload={load}
.param vdd=0.6 iload=5u
xdut clk out vin 0 lepvo
bsink out 0 i = {{iload}}*tanh(v(out)/0.1)
.param vdd=0.6
.param iload={load}
.end
"""


def command_figures(folder, capsys):
    assert measure.main(["measure", "pump", str(folder)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


@pytest.mark.parametrize("load, efficiency", [("5u", 100 * 2.0 * 5e-6 / (0.6 * 40e-6)), ("2.5u", 100 * 2.0 * 2.5e-6 / (0.6 * 40e-6))])
def test_efficiency_takes_the_run_s_own_load(tmp_path, capsys, load, efficiency):
    print(f"measuring a flat 2.0 V output with a {load}A sink from run.sp")
    pump_run(tmp_path, SWEPT_DECK.format(load=load))
    found = command_figures(tmp_path, capsys)
    assert found["efficiency_pct"] == pytest.approx(efficiency, rel=1e-4)
    assert found["vout_v"] == pytest.approx(2.0)


def test_load_written_as_a_number_in_the_sink(tmp_path):
    print("reading a sink amplitude written as a number")
    path = tmp_path / "run.sp"
    path.write_text("bsink out 0 i = 7.5u*tanh(v(out)/0.1)\n.param iload=2u\n")
    assert measure.load_current(path) == pytest.approx(7.5e-6)


def test_last_load_parameter_is_taken(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(".param iload=5u\nbsink out 0 i = {iload}*tanh(v(out)/0.1)\n.param vdd=0.5 iload=1e-6\n")
    assert measure.load_current(path) == pytest.approx(1e-6)


@pytest.mark.parametrize("deck, message", [
    (None, "cannot read"),
    (SWEPT_DECK.format(load="2x5u"), "not a number"),
    (SWEPT_DECK.format(load="5u").replace(".param iload=5u\n", "").replace(" iload=5u", ""), "sets iload"),
    (SWEPT_DECK.format(load="5u").replace("bsink", "* bsink"), "0 sink lines"),
    (SWEPT_DECK.format(load="-5u"), "outside"),
])
def test_missing_or_garbled_load_fails(tmp_path, capsys, deck, message):
    print(f"measuring a pump run whose load should fail with '{message}'")
    pump_run(tmp_path, deck or "")
    if deck is None:
        (tmp_path / "run.sp").unlink()
    assert measure.main(["measure", "pump", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err

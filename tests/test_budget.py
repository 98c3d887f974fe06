"""Tests of the charge budget: the netlist's branches and the charge integrals, on known answers."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lepvo import budget, rawfile
from lepvo.budget import BudgetError
from lepvo.rawfile import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = (CASES / "budget_extracted.spice").read_text()
SCHEMATIC = (CASES / "budget_schematic.spice").read_text()
TOP = (CASES / "budget_top.spice").read_text()
BENCH = "vin vin 0 pwl(0 0 1u 0.6)\nxdut clk out vin 0 lepvo\ncsensor out 0 20p\n"
SPEC = importlib.util.spec_from_file_location("budget_bench", ROOT / "benches" / "budget.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 200e-9
WINDOW = (25e-6, 30e-6)


def approx(expected, rel=1e-6):
    """A relative tolerance alone: pytest's own absolute one (1e-12) would pass any charge in coulombs."""
    return pytest.approx(expected, rel=rel, abs=0)


def names(devices):
    return sorted(mos.name for mos in devices)


def without(text, *devices):
    lines = [line for line in text.splitlines() if line.split()[:1] not in [[device] for device in devices]]
    assert len(lines) == len(text.splitlines()) - len(devices)
    return "\n".join(lines) + "\n"


def line_of(text, name):
    found = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


# the netlists' branches

def test_extracted_core_puts_each_group_on_its_branch():
    print("splitting the extracted-style core into its branches")
    core = budget.core_budget(EXTRACTED)
    assert not core.flattened
    assert {name: names(devices) for name, devices in core.branches.items()} == {
        "stage1": ["x0", "x1", "x2"], "final_clk1": ["x6", "x7"], "final_clk2": ["x10"],
        "pmos_clk3": ["x12"], "pmos_clk4": ["x14", "x15"]}
    assert {name: (switch.source, switch.drain, names(switch.fingers)) for name, switch in core.switches.items()} == {
        "ms1": ("vin", "n1", ["x0", "x1"]), "ms2": ("n1", "n2", ["x16"]), "ms3": ("n2", "n3", ["x18"]),
        "mo": ("n3", "out", ["x19", "x20"])}
    assert {clock: (names(stage.pmos), names(stage.nmos)) for clock, stage in core.finals.items()} == {
        "clk1": (["x6", "x7"], ["x8", "x9"]), "clk2": (["x10"], ["x11"])}
    # the wiring capacitor from n2 to clk1 does not put n2 on clk1
    assert {clock: sorted(nodes) for clock, nodes in core.pumping.items()} == {"clk1": ["n1", "n3"], "clk2": ["n2"]}


def test_extracted_core_moves_every_vin_terminal_of_a_branch_device_and_no_other():
    core = budget.core_budget(EXTRACTED)
    text = core.text
    assert line_of(text, "x0").startswith("x0 vin_b_stage1 xs1_g n1 pw1 sky130_fd_pr__nfet_01v8_lvt ad=0.725")
    assert line_of(text, "x2").startswith("x2 vin_b_stage1 vin_b_stage1 n1 pw1 ")
    assert line_of(text, "x7").startswith("x7 vin_b_final_clk1 pu1 clk1 vin_b_final_clk1 ")
    assert line_of(text, "x15").startswith("x15 clk4 early2 vin_b_pmos_clk4 vin_b_pmos_clk4 ")
    # stage 1's gate drive and well devices stay on the core's own vin, as do the wiring capacitors
    for name in ("x3", "x4", "x5", "cw2"):
        assert "vin_b_" not in line_of(text, name) and " vin " in line_of(text, name) + " "
    for branch in core.branches:
        assert text.count(f"\nvb_{branch} vin vin_b_{branch} 0\n") == 1
    assert text.splitlines()[0] == ".subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss"
    assert text.splitlines()[-1] == ".ends lepvo_core"
    moved = [line for line in text.splitlines() if "vin_b_" in line and not line.startswith("vb_")]
    assert sorted(line.split()[0] for line in moved) == ["x0", "x1", "x10", "x12", "x14", "x15", "x2", "x6", "x7"]


def test_schematic_core_is_flattened_with_magic_style_names():
    print("flattening the hierarchical core and splitting it")
    core = budget.core_budget(SCHEMATIC)
    assert core.flattened
    assert {name: names(devices) for name, devices in core.branches.items()} == {
        "stage1": ["xs1_xmd", "xs1_xms"], "final_clk1": ["xf1_xmp"], "final_clk2": ["xf2_xmp"],
        "pmos_clk3": ["xk3_xm2p"]}
    assert {name: names(switch.fingers) for name, switch in core.switches.items()} == {
        "ms1": ["xs1_xms"], "ms2": ["xs2_xms"], "ms3": ["xs3_xms"], "mo": ["xo_xmo"]}
    assert core.switches["ms2"].fingers[0].g == "xs2_g"
    assert core.switches["mo"].fingers[0].g == "xo_n4"
    assert {clock: sorted(nodes) for clock, nodes in core.pumping.items()} == {"clk1": ["n1", "n3"], "clk2": ["n2"]}
    text = core.text
    # the continuation line is joined, the comment dropped, the port map followed
    assert line_of(text, "xs1_xms") == ("xs1_xms vin_b_stage1 xs1_g n1 pw1 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 "
                                        "ad=2.9 as=2.9 pd=21.16 ps=21.16")
    assert line_of(text, "xs2_xmn").startswith("xs2_xmn xs2_g xs2_u n1 pw2 ")
    assert line_of(text, "xf1_xmp").startswith("xf1_xmp clk1 pu1 vin_b_final_clk1 vin_b_final_clk1 ")
    assert line_of(text, "xs1_xmn").startswith("xs1_xmn xs1_g xs1_u vin pw1 ")
    assert line_of(text, "cxs1_pw") == "cxs1_pw pw1 vss 10f"
    assert line_of(text, "xs1_xc") == "xs1_xc n1 clk1 sky130_fd_pr__cap_mim_m3_1 W=27.4 L=27.4 m=20"
    assert "lepvo_stage" not in text and "$" not in text


def test_core_in_the_netlist_is_replaced_by_the_flat_one():
    core = budget.core_budget(SCHEMATIC)
    netlist = budget.with_core(SCHEMATIC, core)
    assert netlist.count(".subckt lepvo_core ") == 1
    assert "xs1 vin n1 n2 clk1 clk3 pw1 vss lepvo_stage" not in netlist
    assert "xs1_xms vin_b_stage1 xs1_g n1 pw1" in netlist


@pytest.mark.parametrize("dropped, match", [
    (("x10",), "no PMOS with gate pu2"),
    (("x6", "x7"), "no PMOS with gate pu1"),
    (("x11",), "no NMOS with gate pd2"),
    (("x0", "x1", "x2"), "stage 1's input devices"),
    (("x18",), "MS of stage 3"),
    (("x19", "x20"), "output switch MO"),
    (("x12", "x14", "x15"), "besides the final clock stages"),
    (("x23",), "n2 has pumping capacitors on 0 final clocks"),
])
def test_a_core_that_lacks_an_expected_device_fails(dropped, match):
    print(f"splitting the extracted-style core without {' '.join(dropped)}")
    with pytest.raises(BudgetError, match=match):
        budget.core_budget(without(EXTRACTED.replace("\nX", "\nx"), *dropped))


def test_a_schematic_core_that_lacks_a_final_pmos_fails():
    stale = SCHEMATIC.replace("XMP out pu vin vin sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=8 ad=8.7 as=8.7 "
                              "pd=63.48 ps=63.48 $ clk1's pull-up\n", "")
    assert stale != SCHEMATIC
    with pytest.raises(BudgetError, match="no PMOS with gate pu1"):
        budget.core_budget(stale)


def test_a_final_pmos_that_drives_two_nets_fails():
    with pytest.raises(BudgetError, match="drives 2 nets"):
        budget.core_budget(EXTRACTED.replace("X7 vin pu1 clk1 vin", "X7 vin pu1 clk2 vin"))


@pytest.mark.parametrize("change, match", [
    (("xs3 n2 n3 out clk1 clk3 pw3 vss lepvo_stage", "xs3 n2 n3 out clk1 clk3 pw3 vss lepvo_step"),
     "no subcircuit lepvo_step"),
    (("xo n3 out clk3 vss lepvo_output", "xo n3 out clk3 lepvo_output"), "3 nodes for the 4 ports"),
    ((".subckt lepvo_output n3 out gate vss", ".subckt lepvo_output n3 out gate vss params: w=1"), "parameters"),
    (("cpw pw vss 10f", "e1 pw vss node vss 1"), "not an instance or a two-terminal element"),
])
def test_a_hierarchy_that_cannot_be_flattened_fails(change, match):
    stale = SCHEMATIC.replace(*change)
    assert stale != SCHEMATIC
    with pytest.raises(BudgetError, match=match):
        budget.core_budget(stale)


def test_two_elements_of_one_name_once_flattened_fail():
    clash = SCHEMATIC.replace("xo n3 out clk3 vss lepvo_output", "xo n3 out clk3 vss lepvo_output\nxs1_xmd n3 n3 out vss "
                              "sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1")
    with pytest.raises(BudgetError, match="two elements named xs1_xmd"):
        budget.core_budget(clash)


def test_a_branch_net_already_in_the_core_fails():
    with pytest.raises(BudgetError, match="already has a net vin_b_stage1"):
        budget.core_budget(EXTRACTED.replace("X4 pw1 n1 vin pw1", "X4 vin_b_stage1 n1 vin pw1"))


def test_top_cell_puts_each_block_on_its_own_branch():
    top = budget.top_budget(TOP)
    assert top.branches == {"clkgen": "xclk", "drv1": "xd1", "kill_xa1": "xa1", "kill_xa2": "xa2", "core": "xcore"}
    assert top.unbranched == ["xr"]
    lines = top.text.splitlines()
    assert "xa1 k1 ka1 vin_b_xa1 vss lepvo_kill" in lines
    assert "xcore pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin_b_xcore vss lepvo_core" in lines
    assert "xr ph2 k2 lepvo_delay" in lines
    assert [line for line in lines if line.startswith("vb_")] == [
        f"vb_{name} vin vin_b_{name} 0" for name in ("xclk", "xd1", "xa1", "xa2", "xcore")]


def test_top_cell_without_the_core_fails():
    with pytest.raises(BudgetError, match="places no lepvo_core"):
        budget.top_budget(TOP.replace(" lepvo_core\n", " lepvo_hub\n"))


def test_plan_names_the_vectors_as_ngspice_saves_them():
    plan = budget.Plan(budget.top_budget(TOP), budget.core_budget(EXTRACTED), BENCH)
    assert plan.node("n1") == "v(xdut.xcore.n1)"
    assert plan.node("vin") == "v(vin)"
    assert plan.node("vss") is None
    assert plan.node("pu1") == "v(xdut.pu1)"
    assert plan.block_branch("xa2") == "i(v.xdut.vb_xa2)"
    assert plan.core_branch("stage1") == "i(v.xdut.xcore.vb_stage1)"
    saves = plan.saves()
    assert "@m.xdut.xcore.x19.msky130_fd_pr__pfet_01v8_lvt[id]" in saves
    assert "@m.xdut.xcore.x8.msky130_fd_pr__nfet_01v8_lvt[id]" in saves
    # stage 1's diode carries no figure of its own, so its current is not saved
    assert not any(".x2." in vector for vector in saves)
    assert len(saves) == len(set(saves))
    assert sorted(vector for vector in saves if vector.startswith("v(")) == [
        "v(out)", "v(vin)", "v(xdut.xcore.clk1)", "v(xdut.xcore.clk2)", "v(xdut.xcore.n1)", "v(xdut.xcore.n2)",
        "v(xdut.xcore.n3)"]


# the charge integrals

def grid(step=0.25e-9, stop=30e-6, offset=0.0):
    return np.arange(0, stop + step / 2, step) + offset


def triangle(time, center, half_width, peak, period=PERIOD):
    """A triangular pulse each period, centred at center within it."""
    phase = np.mod(time - center + period / 2, period) - period / 2
    return peak * np.clip(1 - np.abs(phase) / half_width, 0, None)


@pytest.mark.parametrize("reversed_fingers", [False, True])
def test_forward_and_returned_charge_a_cycle(reversed_fingers):
    print("a switch passing 1.2 pC forwards and 50 fC back each cycle")
    time = grid(offset=0.13e-9)
    forward = triangle(time, 20e-9, 10e-9, 120e-6)          # 1.2 pC
    back = triangle(time, 112e-9, 2.5e-9, 20e-6)            # 50 fC
    v_to = np.zeros_like(time)
    v_from = np.where(back > 0, -0.1, 0.1)
    magnitude = (forward + back) * (-1 if reversed_fingers else 1)
    current = budget.channel_current(magnitude, v_from, v_to)
    moved, returned = budget.switch_charges(time, current, WINDOW, PERIOD)
    assert moved == approx(1.2e-12, rel=2e-3)
    assert returned == approx(50e-15, rel=2e-3)
    # seen from the other side, the same switch returns what it moved
    moved, returned = budget.switch_charges(time, budget.channel_current(magnitude, v_to, v_from), WINDOW, PERIOD)
    assert moved == approx(50e-15, rel=2e-3)
    assert returned == approx(1.2e-12, rel=2e-3)


def test_a_current_that_reverses_between_samples():
    print("a switch current that turns from forwards to back between two samples")
    time = grid(step=2.5e-9)
    # 0 at 0 ns, 100 uA at 10 ns, -50 uA at 20 ns (crossing zero at 16.67 ns), 0 from 30 ns on, each period
    current = np.interp(np.mod(time, PERIOD), [0, 10e-9, 20e-9, 30e-9, PERIOD], [0, 100e-6, -50e-6, 0, 0])
    moved, returned = budget.switch_charges(time, current, WINDOW, PERIOD)
    assert moved == approx(2.5e-12 / 3, rel=1e-4)
    assert returned == approx(1e-12 / 3, rel=1e-4)


def test_a_pulse_across_the_window_edge_counts_once_a_cycle():
    time = grid()
    current = triangle(time, 0.0, 10e-9, 100e-6)             # 1 pC centred on each cycle's start
    moved, returned = budget.switch_charges(time, current, WINDOW, PERIOD)
    assert moved == approx(1e-12, rel=1e-3)
    assert returned == 0


def test_a_window_of_part_of_a_period_fails():
    time = grid()
    with pytest.raises(WaveformError, match="whole number of periods"):
        budget.switch_charges(time, np.zeros_like(time), (25e-6, 29.9e-6), PERIOD)


def test_a_run_short_of_the_window_fails():
    time = grid(stop=28e-6)
    with pytest.raises(WaveformError, match="does not cover"):
        budget.switch_charges(time, np.zeros_like(time), WINDOW, PERIOD)


# p peaks at 2 mA at 10 ns and n at 1 mA at 25 ns, each 10 ns to either side: they overlap from 15 to 20 ns,
# where the lesser is n up to 18.33 ns and p after it: 0.5556 + 0.2778 pC
CROWBAR = (10 / 3) ** 2 / 20 * 1e-12 + (5 / 3) ** 2 / 10 * 1e-12


@pytest.mark.parametrize("first", ["pmos", "nmos"])
def test_crowbar_of_two_overlapping_pulses_in_either_order(first):
    print(f"crowbar of two overlapping pulses, the {first} first")
    time = grid(step=2.5e-9)                                # the pulses' corners are samples, the crossing is not
    early = triangle(time, 10e-9, 10e-9, 2e-3)
    late = triangle(time, 25e-9, 10e-9, 1e-3)
    pmos, nmos = (early, late) if first == "pmos" else (late, early)
    assert budget.crowbar_charge(time, pmos, nmos, WINDOW, PERIOD) == approx(CROWBAR, rel=1e-3)


def test_crowbar_needs_both_devices_to_carry_current_through():
    time = grid(step=1e-9, offset=0.3e-9)
    pmos = triangle(time, 10e-9, 10e-9, 2e-3)
    nmos = triangle(time, 25e-9, 10e-9, 1e-3)
    # a reversed NMOS current (the clock pulled up from vss) is no crowbar
    assert budget.crowbar_charge(time, pmos, -nmos, WINDOW, PERIOD) == 0
    # pulses that do not overlap carry none either
    apart = triangle(time, 120e-9, 10e-9, 1e-3)
    assert budget.crowbar_charge(time, pmos, apart, WINDOW, PERIOD) == 0


def test_mean_current_of_a_square_wave():
    time = grid(step=0.1e-9)
    square = np.where(np.mod(time, PERIOD) < 50e-9, 8e-6, 0.0)
    assert budget.mean_current(time, square, WINDOW, PERIOD) == approx(2e-6, rel=5e-3)


# the figures of a whole run

def synthetic_run(plan, iin=-44e-6, final_clk1=15e-6):
    """Waves with known branch currents: the blocks take 4, 5, 6, 7 and 22 uA, the final clk1 PMOS 15 uA."""
    time = grid(step=1e-9)
    waves = {"time": time}
    for vector in plan.saves():
        waves[vector] = np.zeros_like(time)
    waves["v(out)"] = np.full_like(time, 2.0)
    waves["v(vin)"] = np.full_like(time, 0.6)
    waves["i(vin)"] = np.full_like(time, iin)
    for value, instance in zip((4e-6, 5e-6, 6e-6, 7e-6, 22e-6), plan.top.branches.values()):
        waves[plan.block_branch(instance)] = np.full_like(time, value)
    waves[plan.core_branch("stage1")] = np.full_like(time, 6e-6)
    waves[plan.core_branch("final_clk1")] = np.full_like(time, final_clk1)
    return waves


def test_figures_of_a_run_with_known_branches():
    plan = budget.Plan(budget.top_budget(TOP), budget.core_budget(EXTRACTED), BENCH)
    found = budget.figures(synthetic_run(plan), plan, 5e-6, WINDOW, PERIOD)
    assert found["iin_ua"] == approx(44)
    assert found["load_ua"] == approx(5, rel=1e-6)
    assert found["ideal_iin_ua"] == approx(20, rel=1e-6)
    assert (found["clkgen_ua"], found["drv1_ua"], found["kill_xa1_ua"], found["kill_xa2_ua"], found["core_ua"]) == \
        approx((4, 5, 6, 7, 22))
    assert found["branch_sum_ua"] == approx(44)
    assert found["branch_mismatch_ua"] == pytest.approx(0, abs=1e-9)
    assert found["core_rest_ua"] == approx(22 - 6 - 15)
    # clk1 carries n1 and n3: 3 pC a cycle, of which the load's share is 2 x 5 uA x 200 ns
    assert found["clk1_charge_fc"] == approx(3000)
    assert found["clk1_load_share_fc"] == approx(2000, rel=1e-6)
    assert found["clk1_excess_fc"] == approx(1000, rel=1e-5)
    assert found["clk2_load_share_fc"] == approx(1000, rel=1e-6)
    assert found["ms1_forward_fc"] == 0 and found["clk1_crowbar_fc"] == 0


def test_figures_refuse_a_supply_current_of_the_wrong_sign():
    plan = budget.Plan(budget.top_budget(TOP), budget.core_budget(EXTRACTED), BENCH)
    with pytest.raises(WaveformError, match="sign"):
        budget.figures(synthetic_run(plan, iin=44e-6), plan, 5e-6, WINDOW, PERIOD)


# the run's waveform file

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        bench.read_waves(tmp_path / "budget.raw", ["v(out)"])


def test_cut_waveform_fails(tmp_path):
    path = tmp_path / "budget.raw"
    rawfile.write(path, {"time": grid(step=1e-9), "v(out)": np.ones(30001)})
    path.write_bytes(path.read_bytes()[:-800])
    with pytest.raises(WaveformError, match="numbers for"):
        bench.read_waves(path, ["v(out)"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "budget.raw"
    path.write_text("this is not a waveform\n")
    with pytest.raises(WaveformError, match="not an ngspice raw file"):
        bench.read_waves(path, ["v(out)"])


def test_waveform_lacking_a_saved_vector_fails(tmp_path):
    path = tmp_path / "budget.raw"
    time = grid(step=1e-9)
    rawfile.write(path, {"time": time, "v(out)": np.ones_like(time), "i(v.xdut.vb_xa1)": np.ones_like(time)})
    waves = bench.read_waves(path, ["v(out)", "i(v.xdut.vb_xa1)"])
    assert budget.lookup(waves, "i(v.xdut.vb_xa1)") is not None
    with pytest.raises(WaveformError, match="lacks 1 vectors: i\\(v.xdut.vb_xa2\\)"):
        bench.read_waves(path, ["v(out)", "i(v.xdut.vb_xa2)"])


def test_an_inner_net_that_clashes_with_a_core_net_fails():
    print("flattening a core whose own net has a flattened inner net's name")
    clash = SCHEMATIC.replace("xo n3 out clk3 vss lepvo_output",
                              "xo n3 out clk3 vss lepvo_output\ncclash xs1_g vss 1f")
    assert clash != SCHEMATIC
    with pytest.raises(BudgetError, match="inner net xs1_g is also a net"):
        budget.core_budget(clash)

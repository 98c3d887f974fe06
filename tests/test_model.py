"""Tests of the pump model and of the block benches' netlist handling and figures"""

import math

import numpy as np
import pytest

from lepvo import blocks, deck, measure, model
from lepvo.rawfile import WaveformError

VIN, F, LOAD, C = 0.6, 5e6, 5e-6, 30e-12


def ideal_pump(cs=0.0, c=C, f=F, load=LOAD, q=0.0, r=0.0):
    stage = model.Stage(c=c, cs=cs, r=r, vov=0.5, q=q)
    return model.Pump(vin=VIN, f=f, i_load=load, stages=(stage,) * 3, t_on=90e-9, c_out=50e-12)


# equation (7)
def test_ideal_switches_give_equation_8():
    tops, _ = model.node_tops(ideal_pump())
    assert tops[-1] == pytest.approx(4 * VIN - 3 * LOAD / (F * C), abs=1e-12)
    assert tops[-1] == pytest.approx(2.3, abs=1e-12)


def test_equation7_with_parasitic_cs():
    expected = 0.6 + 3 * (30 / 33 * 0.6 - 5e-6 / (33e-12 * 5e6))
    assert model.equation7(VIN, 3, C, 3e-12, LOAD, F) == pytest.approx(expected, abs=1e-12)
    tops, _ = model.node_tops(ideal_pump(cs=3e-12))
    assert tops[-1] == pytest.approx(expected, abs=1e-12)


def test_a_factor_of_two_in_c_or_f_is_seen():
    nominal = model.node_tops(ideal_pump())[0][-1]
    assert abs(model.node_tops(ideal_pump(c=2 * C))[0][-1] - nominal) > 0.04
    assert abs(model.node_tops(ideal_pump(f=2 * F))[0][-1] - nominal) > 0.04
    assert model.node_tops(ideal_pump(f=2 * F))[0][-1] == pytest.approx(2.35, abs=1e-12)


def test_load_lowers_the_output():
    loaded = model.node_tops(ideal_pump())[0][-1]
    unloaded = model.node_tops(ideal_pump(load=0.0))[0][-1]
    assert unloaded == pytest.approx(2.4, abs=1e-12)
    assert loaded < unloaded


def test_node_loss_acts_as_load():
    with_loss = model.node_tops(ideal_pump(load=0.0, q=1e-12))[0][-1]
    assert with_loss == pytest.approx(model.node_tops(ideal_pump())[0][-1], abs=1e-12)


# equation (9) and the output
def test_ripple_equation9():
    assert model.ripple(ideal_pump()) == pytest.approx(0.020, rel=1e-12)


def test_vout_is_half_the_ripple_below_the_top():
    pump = ideal_pump()
    assert model.vout(pump) == pytest.approx(2.3 - 0.010, abs=1e-12)
    shifted = model.Pump(**{**pump.__dict__, "d_out": 0.005})
    assert model.vout(shifted) == pytest.approx(2.3 - 0.015, abs=1e-12)


# switch resistance
def test_unfinished_transfer_known_answer():
    # t_on = r c ln 2 leaves exactly q/c across the switch
    r, c, q = 1e3, 10e-12, 1e-12
    assert model.unfinished(q, c, r, r * c * math.log(2)) == pytest.approx(q / c, rel=1e-12)
    assert model.unfinished(q, c, 0.0, 1e-9) == 0.0
    assert model.unfinished(q, c, r, 0.0) == math.inf


def test_slow_switch_lowers_the_output():
    fast = model.node_tops(ideal_pump(r=100.0))[0][-1]
    slow = model.node_tops(ideal_pump(r=3e3))[0][-1]
    assert fast == pytest.approx(2.3, abs=1e-6)
    assert slow < fast - 0.01


def test_resistance_with_threshold_shift():
    assert model.resistance(100.0, 0.5, 0.1) == pytest.approx(125.0)
    assert model.resistance(100.0, 0.5, -0.1) == pytest.approx(500 / 6)
    assert model.resistance(100.0, 0.5, 0.5) == math.inf


# mismatch
def test_monte_carlo_is_fixed_by_its_seed():
    pump = ideal_pump(r=2e3)
    first = model.monte_carlo(pump, 0.02, 0.01, 200, seed=7)
    again = model.monte_carlo(pump, 0.02, 0.01, 200, seed=7)
    other = model.monte_carlo(pump, 0.02, 0.01, 200, seed=8)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first) > 0


def test_monte_carlo_without_spread_is_the_nominal():
    pump = ideal_pump(r=2e3)
    outputs = model.monte_carlo(pump, 0.0, 0.0, 50, seed=1)
    assert np.allclose(outputs, model.vout(pump), atol=1e-15)


def test_yield_counts_draws_at_or_above_the_floor():
    assert model.yield_pct([1.3, 1.5, 1.4, 1.6], 1.4) == pytest.approx(75.0)
    assert model.yield_pct([1.6, 1.4, 1.5, 1.3], 1.4) == pytest.approx(75.0)
    with pytest.raises(ValueError):
        model.yield_pct([], 1.4)


def test_wrong_number_of_shifts_fails():
    with pytest.raises(ValueError):
        model.node_tops(ideal_pump(), dvth=[0.0, 0.0])


# the core on ideal clocks
EXTRACTED = """* lepvo_core, extracted by Magic
.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss
X0 clk1 pu1 vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
X1 clk1 pd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35
X2 clk4 clk1 xd4_x vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X3 vin xs1_g n1 pw1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X4 n1 clk1 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X5 n2 clk2 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X6 n3 clk1 sky130_fd_pr__cap_mim_m3_1 l=27.4 w=27.4
X7 clk3 ka1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X8 clk5 ka2 vin vin sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
X9 out xo_n4 n3 nwo sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35
X10 xs1_u clk3 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X11 xs2_u clk5 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X12 xo_n4 clk4 sky130_fd_pr__cap_mim_m3_1 l=22.35 w=22.35
Cw0 clk1 clk2 4e-14
.ends
"""

SCHEMATIC = """.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss
xf1 pu1 pd1 clk1 vin vss lepvo_fin1
xf2 pu2 pd2 clk2 vin vss lepvo_fin2
xd4 clk1 early2 pu1 pd2 clk4 vin vss lepvo_drv4
xk3 ka1 clk3 vin vss lepvo_killfin
xk5 ka2 clk5 vin vss lepvo_killfin
xs1 vin n1 n2 clk1 clk3 pw1 nwp1 vss lepvo_stage
xs2 n1 n2 n3 clk2 clk5 pw2 nwp2 vss lepvo_stage
xs3 n2 n3 n5 clk1 clk3 pw3 nwp3 vss lepvo_stage
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnwo vss lepvo_output
.ends lepvo_core
"""


def test_extracted_core_loses_only_its_final_stages():
    text, ports, dropped = blocks.core_on_ideal_clocks(EXTRACTED)
    assert dropped == 5
    assert ports == ["out", "vin", "vss"]
    assert text.splitlines()[0] == ".subckt lepvo_ladder out vin vss n1 n2 n3 clk1 clk2 clk3 clk4 clk5"
    for kept in ("X3 ", "X4 ", "X9 ", "X10 ", "X12 ", "Cw0 "):
        assert any(line.startswith(kept) for line in text.splitlines())
    for gone in ("X0 ", "X1 ", "X2 ", "X7 ", "X8 "):
        assert not any(line.startswith(gone) for line in text.splitlines())
    assert blocks.n4_name(EXTRACTED) == "x1.xo_n4"


def test_schematic_core_loses_its_driver_instances():
    text, ports, dropped = blocks.core_on_ideal_clocks(SCHEMATIC)
    assert dropped == 5
    assert "xs1 vin n1 n2" in text and "xf1" not in text and "xk5" not in text
    assert blocks.n4_name(SCHEMATIC) == "x1.xo.n4"


def test_core_without_final_stages_or_nodes_fails():
    bare = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X0", "X1", "X2", "X7", "X8")))
    with pytest.raises(deck.DeckError):
        blocks.core_on_ideal_clocks(bare)
    with pytest.raises(deck.DeckError):
        blocks.core_on_ideal_clocks(EXTRACTED.replace("n2 clk2", "n7 clk2"))
    with pytest.raises(deck.DeckError):
        blocks.core_on_ideal_clocks("* no core here\n")


def test_printed_values_once_each():
    log = "vth = 5.0e-01\nidrain = 1.2e-05\nother = 3\n"
    assert deck.printed(log, ["vth", "idrain"]) == {"vth": 0.5, "idrain": 1.2e-05}
    with pytest.raises(deck.DeckError):
        deck.printed(log, ["missing"])
    with pytest.raises(deck.DeckError):
        deck.printed(log + "vth = 0.4\n", ["vth"])
    with pytest.raises(deck.DeckError):
        deck.printed("vth = nan-ish\n", ["vth"])


def ladder_waves(tops, stop=blocks.LADDER_STOP, out_level=2.3, slope=0.0):
    """Square node waves whose levels at each clock's fall are the given tops, and an output ramp."""
    time = np.arange(stop - 2 * blocks.LADDER_WINDOW, stop + 1e-12, 0.5e-9)
    phase = np.mod(time, blocks.PERIOD)
    clk1_high = phase < blocks.PERIOD / 2
    waves = {"time": time,
             "v(n1)": np.where(clk1_high, tops[0], tops[0] - 0.55),
             "v(n2)": np.where(clk1_high, tops[1] - 0.55, tops[1]),
             "v(n3)": np.where(clk1_high, tops[2], tops[2] - 0.55),
             "v(out)": out_level + slope * (time - time[0]),
             "v(x1.xo_n4)": np.where(clk1_high, tops[2] - 1.2, tops[2] - 0.6)}
    return waves


def test_ladder_figures_known_answer():
    width = blocks.PERIOD / 2 - 2 * blocks.EDGE - blocks.DEAD
    ends = (blocks.EDGE + width, blocks.PERIOD / 2 + blocks.EDGE + width, blocks.EDGE + width)
    figures = blocks.ladder_figures(ladder_waves([1.18, 1.75, 2.33]), "x1.xo_n4", blocks.LADDER_STOP, ends)
    assert figures.tops == pytest.approx([1.18, 1.75, 2.33], abs=1e-9)
    assert figures.vout == pytest.approx(2.3, abs=1e-9)
    assert figures.out_drive == pytest.approx(1.2, abs=1e-9)
    assert figures.drift_mv_per_us == pytest.approx(0.0, abs=1e-9)


def test_ladder_drift_sign():
    width = blocks.PERIOD / 2 - 2 * blocks.EDGE - blocks.DEAD
    ends = (blocks.EDGE + width, blocks.PERIOD / 2 + blocks.EDGE + width, blocks.EDGE + width)
    rising = blocks.ladder_figures(ladder_waves([1.18, 1.75, 2.33], slope=1e3), "x1.xo_n4", blocks.LADDER_STOP, ends)
    falling = blocks.ladder_figures(ladder_waves([1.18, 1.75, 2.33], slope=-1e3), "x1.xo_n4", blocks.LADDER_STOP, ends)
    assert rising.drift_mv_per_us == pytest.approx(1.0, rel=1e-3)
    assert falling.drift_mv_per_us == pytest.approx(-1.0, rel=1e-3)


def test_ladder_figures_missing_window_fails():
    width = blocks.PERIOD / 2 - 2 * blocks.EDGE - blocks.DEAD
    ends = (blocks.EDGE + width, blocks.PERIOD / 2 + blocks.EDGE + width, blocks.EDGE + width)
    waves = ladder_waves([1.18, 1.75, 2.33], stop=10e-6)
    with pytest.raises(WaveformError):
        blocks.ladder_figures(waves, "x1.xo_n4", blocks.LADDER_STOP, ends)


# ripple spectrum
def uneven_time(start=24e-6, stop=30e-6, count=40000, seed=1):
    inner = np.sort(np.random.default_rng(seed).uniform(start, stop, count))
    return np.r_[start, inner, stop]


def test_ripple_spectrum_known_lines():
    time = uneven_time()
    vout = 2 + 0.01 * np.sin(2 * np.pi * 5e6 * time) + 0.003 * np.cos(2 * np.pi * 10e6 * time)
    spectrum = measure.ripple_spectrum(time, vout)
    assert spectrum["fundamental_mv"] == pytest.approx(10.0, rel=1e-3)
    assert spectrum["rms_mv"] == pytest.approx(math.sqrt(0.01 ** 2 / 2 + 0.003 ** 2 / 2) * 1e3, rel=1e-3)


def test_ripple_spectrum_ignores_what_is_not_a_clock_line():
    time = uneven_time()
    vout = 2 + 0.01 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.ripple_spectrum(time, vout)["fundamental_mv"] < 0.1


def test_ripple_spectrum_bad_input_fails():
    time = uneven_time()
    with pytest.raises(WaveformError):
        measure.ripple_spectrum(time, np.zeros(time.size - 1))
    with pytest.raises(WaveformError):
        measure.ripple_spectrum(uneven_time(24e-6, 27e-6), np.zeros(uneven_time(24e-6, 27e-6).size))


# mismatch header
class FakeSignoff:
    def __init__(self, header):
        self.header = header


def test_mismatch_header_switches_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
    path = blocks.mismatch_header(FakeSignoff(header), tmp_path)
    assert ".param MC_MM_SWITCH=1" in path.read_text()
    assert ".param MC_PR_SWITCH=0" in path.read_text()
    header.write_text("* tt\n.param MC_PR_SWITCH=0\n")
    with pytest.raises(deck.DeckError):
        blocks.mismatch_header(FakeSignoff(header), tmp_path)


# the model from the model bench's printed figures
def test_printed_parameters_give_the_model_again():
    from lepvo import fit
    stage = model.Stage(c=31.7e-12, cs=0.26e-12, r=290.0, vov=0.68, q=0.6e-12)
    pump = model.Pump(vin=0.6, f=5e6, i_load=5e-6, stages=(stage, stage, stage), t_on=90e-9, c_out=52e-12,
                      r_out=250.0, vov_out=0.33, t_on_out=77e-9, d_out=0.002)
    shown = {name: float(f"{value:.6g}") for name, value in fit.printed(pump).items()}
    again = fit.pump_from_printed(shown, 5e-6)
    assert model.vout(again) == pytest.approx(model.vout(pump), abs=1e-6)
    assert model.vout(fit.pump_from_printed(shown, 10e-6)) < model.vout(again) - 0.05
    del shown["q2_fc"]
    with pytest.raises(ValueError):
        fit.pump_from_printed(shown, 5e-6)

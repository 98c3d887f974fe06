"""Tests of the datasheet writer on sign-off files with known answers."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from lepvo import datasheet, rawfile
from lepvo.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases" / "datasheet"


def results(values_path=CASES / "values.csv", table_path=CASES / "table.md", pending=None):
    rows, _ = datasheet.read_rows(CASES / "lepvo.toml")
    values = datasheet.read_values(values_path)
    table = datasheet.read_table(table_path)
    return {row.name: datasheet.judge(row, values, table, pending) for row in rows}


@pytest.mark.parametrize("name, status, worst, where, margin", [
    ("vout_typical", "met", 2.2363, "tt vdd=0.6", 0.2363),
    ("ripple", "missed", 31.5, "slow_cold", -1.5),
    ("startup", "met", 19.5, "slow_cold vdd=0.55", 0.5),
])
def test_margin_and_status(name, status, worst, where, margin):
    print(f"judging row {name} of the test run")
    found = results()[name]
    assert found.status == status
    assert found.worst.value == pytest.approx(worst)
    assert found.worst.where == where
    assert found.margin == pytest.approx(margin)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_taken_in_either_order(tmp_path, order):
    lines = (CASES / "values.csv").read_text().splitlines()
    ripple = [line for line in lines if line.startswith("ripple,")]
    others = [line for line in lines if not line.startswith("ripple,")]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(others + [ripple[index] for index in order]) + "\n")
    assert results(values_path=path)["ripple"].worst.value == pytest.approx(31.5)


def test_row_without_a_figure_is_not_measured():
    print("writing the row of a bench that has not run")
    found = results()["model_agreement"]
    assert found.status == "not measured"
    assert found.worst is None
    line = datasheet.result_line(found, core_extracted=True)
    assert "not measured in this run" in line
    assert line.rstrip(" |").endswith("model")


def test_pending_row_is_marked():
    found = results(pending={"lepvo:spec:ripple": "unmet at slow_cold"})["ripple"]
    assert found.pending == "unmet at slow_cold"
    assert "missed, pending" in datasheet.result_line(found, core_extracted=True)
    assert "-1.5 mV" in datasheet.result_line(found, core_extracted=True)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="can't be read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("change", [
    ("14.7", "14,7"),
    ("14.7", "x14.7"),
    ("row,where,value,unit,netlist", "row,where,value"),
    ("31.5", "nan"),
])
def test_garbled_values_fail(tmp_path, change):
    print(f"reading values.csv with {change[0]!r} garbled to {change[1]!r}")
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values.csv").read_text().replace(*change, 1))
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_values(path)


def test_table_that_disagrees_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text().replace("missed on the schematic", "met on the schematic"))
    with pytest.raises(DatasheetError, match="signoff's table says"):
        results(table_path=path)


def test_sweep_point_without_figures_fails(tmp_path):
    print("reading a load sweep whose second point did not run")
    (tmp_path / "load.run").write_text(
        "command = signoff sim signoff/lepvo.toml pump --corner tt --at vdd=0.6 --at iload=1u,5u --samples 0\n"
        "commit = 0000000\ntree = clean\nstarted = now\nexit = 1\nfinished = now\n")
    run = tmp_path / "load" / "spec" / "pump" / "tt_iload_1u_vdd_0.6"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(".param vdd=0.6\n.param iload=1u\nbsink out 0 i = {iload}*tanh(v(out)/0.1)\n")
    (run / "post.log").write_text("vout_v = 2.3\nefficiency_pct = 10\n")
    with pytest.raises(DatasheetError, match="no figures at 0.6 V 5 uA"):
        datasheet.sweep_points("load", records=tmp_path)
    shutil.copytree(run, run.with_name("tt_iload_5u_vdd_0.6"))
    (run.with_name("tt_iload_5u_vdd_0.6") / "run.sp").write_text(".param vdd=0.6\n.param iload=5u\n"
                                                                  "bsink out 0 i = {iload}*tanh(v(out)/0.1)\n")
    points, record, _ = datasheet.sweep_points("load", records=tmp_path)
    assert [point["iload"] for point in points] == pytest.approx([1e-6, 5e-6])
    assert record["commit"] == "0000000"


def test_unknown_option_is_refused():
    assert datasheet.main(["datasheet", "--bogus"]) == 2


MODEL_LOG = "\n".join(f"{name} = {value}" for name, value in [
    ("vout_v", 2.22433), ("transistor_vout_v", 2.23634), ("error_mv", 12.0089), ("equation7_v", 2.29201),
    ("q1_fc", 368.3), ("q2_fc", 812.8), ("q3_fc", 626.9), ("c_pf", 31.72), ("cs1_pf", 0.199), ("cs2_pf", 0.294),
    ("cs3_pf", 0.261), ("ms_r_ohm", 290.6), ("mo_r_ohm", 251.5), ("ripple_mv", 19.17),
    ("transistor_ripple_mv", 14.69), ("noise_estimate_uv", 9.05), ("ripple_line_estimate_mv", 5.56),
    ("ripple_rms_estimate_mv", 4.42)]) + "\n"
YIELD_LOG = "\n".join(f"{name} = {value}" for name, value in [
    ("yield_pct", 100), ("draws", 10000), ("vout_nominal_v", 1.8134), ("vout_mean_v", 1.8134),
    ("vout_sigma_mv", 0.0045), ("vout_lowest_v", 1.8134), ("ms_sigma_vth_mv", 2.52), ("mo_sigma_vth_mv", 2.02),
    ("c_sigma_pct", 0.0041), ("transistor_vout_v", 1.664), ("transistor_drift_mv_per_us", 0.56)]) + "\n"


def model_run(tmp_path, corners=("tt",), model_log=MODEL_LOG):
    for bench, log, vdd in (("model", model_log, "0.6"), ("yield", YIELD_LOG, "0.5")):
        for corner in corners:
            folder = tmp_path / "spec" / bench / f"{corner}_vdd_{vdd}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(f"{bench}: a note line\n" + log)
    return {bench: datasheet.bench_runs(bench, tmp_path) for bench in datasheet.MODEL_BENCHES}


def test_model_section_known_figures(tmp_path):
    print("writing the model section of a test run")
    text = "\n".join(datasheet.model_section(model_run(tmp_path), ["tt"]))
    assert "| model against the transistor pump (limit 60 mV) | 12.0 mV |" in text
    assert "| model output | 2.224 V |" in text
    assert "| charge n2 loses a cycle besides the load | 0.81 pC |" in text
    assert "| sigma of the model output | 4.5 uV |" in text
    assert "estimate" in text


def test_model_section_missing_figure_fails(tmp_path):
    models = model_run(tmp_path, model_log=MODEL_LOG.replace("error_mv = 12.0089\n", ""))
    with pytest.raises(DatasheetError):
        datasheet.model_section(models, ["tt"])


def test_model_section_missing_corner_fails(tmp_path):
    models = model_run(tmp_path, corners=("tt",))
    with pytest.raises(DatasheetError):
        datasheet.model_section(models, ["tt", "slow_cold"])


def test_bench_without_runs_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.bench_runs("model", tmp_path)


def view_folder(tmp_path, bench, commit, logs):
    """A make target's run record and one command log per view, as make compare and make budget leave them."""
    (tmp_path / f"{bench}.run").write_text(
        f"command = make {bench}\ncommit = {commit}\ntree = clean\nstarted = s\nexit = 0\nfinished = f\n")
    for view, log in logs.items():
        folder = tmp_path / view / "spec" / bench / "tt_vdd_0.6"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(log)
    return tmp_path


def compare_folder(tmp_path, views=("schematic", "extracted")):
    log = ("pmos_vout_v = 2.2364\npmos_loss_v = 0.1636\npmos_efficiency_pct = 41.98\npmos_ripple_mv = 14.87\n"
           "pmos_iin_ua = 44.4\nnmos_vout_v = 1.7825\nnmos_loss_v = 0.6175\nnmos_efficiency_pct = 34.51\n"
           "nmos_ripple_mv = 12.68\nnmos_iin_ua = 43.04\nloss_difference_v = 0.4539\n")
    return view_folder(tmp_path, "compare", "abc1234", {view: log for view in views})


def test_comparison_known_figures(tmp_path):
    record, views = datasheet.compare_runs(compare_folder(tmp_path))
    text = "\n".join(datasheet.comparison_section(record, views))
    assert "| extracted | NMOS | 1.782 V | 0.618 V | 34.5 % | 12.7 mV | 43.0 uA |" in text
    assert "| schematic | PMOS | 2.236 V | 0.164 V | 42.0 % | 14.9 mV | 44.4 uA |" in text
    assert "abc1234" in text


def test_comparison_without_a_view_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.compare_runs(compare_folder(tmp_path, views=("schematic",)))


def budget_folder(tmp_path, views=("extracted", "schematic")):
    figures = {"iin_ua": 44.53, "ideal_iin_ua": 20, "branch_sum_ua": 44.53, "clkgen_ua": 0.27, "drv1_ua": 2.96,
               "drv2_ua": 2.99, "kill_xa1_ua": 0.16, "kill_xa2_ua": 0.16, "core_stage1_ua": 5.49,
               "core_final_clk1_ua": 18.07, "core_final_clk2_ua": 11.59, "core_pmos_clk3_ua": 1.56,
               "core_pmos_clk4_ua": 0.82, "core_pmos_clk5_ua": 0.95, "core_rest_ua": -0.49,
               "ms1_forward_fc": 1293.2, "ms1_returned_fc": 195.3, "ms2_forward_fc": 1338.5, "ms2_returned_fc": 0.1,
               "ms3_forward_fc": 1494.9, "ms3_returned_fc": 9.4, "mo_forward_fc": 1200.2, "mo_returned_fc": 39.2,
               "clk1_charge_fc": 3613.7, "clk1_load_share_fc": 2000, "clk1_excess_fc": 1613.7, "clk1_crowbar_fc": 53.9,
               "clk2_charge_fc": 2317.9, "clk2_load_share_fc": 1000, "clk2_excess_fc": 1317.9, "clk2_crowbar_fc": 50.9}
    logs = {view: "budget: progress line\n" + "".join(
        f"{name} = {value * (1.0 if view == 'extracted' else 0.5):g}\n" for name, value in figures.items()) for view in views}
    return view_folder(tmp_path, "budget", "def5678", logs)


def test_budget_known_figures(tmp_path):
    record, views = datasheet.budget_runs(budget_folder(tmp_path))
    text = "\n".join(datasheet.budget_section(record, views))
    assert "| core: clk1's final PMOS | 18.07 uA | 9.04 uA |" in text
    assert "| MS1, vin to n1: forward / returned | 1293 / 195 fC | 647 / 98 fC |" in text
    assert "| clk2: charge / load's share / excess / crowbar | 2318 / 1000 / 1318 / 51 fC | 1159 / 500 / 659 / 25 fC |" in text
    assert "def5678" in text


def test_budget_without_a_view_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.budget_runs(budget_folder(tmp_path, views=("extracted",)))


def test_budget_with_a_missing_figure_fails(tmp_path):
    folder = budget_folder(tmp_path)
    log = folder / "schematic" / "spec" / "budget" / "tt_vdd_0.6" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("ms2_returned_fc")))
    with pytest.raises(DatasheetError):
        datasheet.budget_runs(folder)


# Words beside a row's figure: the ripple of a pump that did not start, and a start-up taken while the
# output still rises.
CORNERS = [{"name": "tt", "vdd": 0.6}, {"name": "slow_cold", "vdd": 0.55}]
RIPPLE = datasheet.Row("ripple", "pump.ripple_mv", "output ripple", "mV", max=30)
STARTUP_0V5 = datasheet.Row("startup_0v5", "pump.startup_us", "start-up at 0.5 V", "us", max=20, stretch=True,
                            at={"vdd": 0.5})


def values_of(vout, running=None):
    """values.csv's rows as read_values gives them: the output at each corner's supply, and the supply
    step's ripple at slow_cold where given."""
    V = datasheet.Value
    values = {"vout": [V(corner, volts, "V", "schematic") for corner, volts in vout.items()],
              "ripple": [V("tt", 15.7, "mV", "schematic"), V("slow_cold", 11.7, "mV", "schematic")]}
    if running is not None:
        values["supply_step_ripple"] = [V("slow_cold vdd=0.55", running, "mV", "schematic")]
    return values


def ripple_result(values):
    return datasheet.judge(RIPPLE, values)


def test_idle_corner_is_the_one_below_the_floor():
    # the floor is 2.5 times the corner's supply: 1.5 V at tt (0.6 V), 1.375 V at slow_cold (0.55 V)
    assert datasheet.idle_corners(values_of({"tt": 2.228, "slow_cold": 0.105}), CORNERS) == {"slow_cold"}
    assert datasheet.idle_corners(values_of({"tt": 1.45, "slow_cold": 1.40}), CORNERS) == {"tt"}


def test_idle_corner_without_an_output_fails():
    with pytest.raises(DatasheetError):
        datasheet.idle_corners(values_of({"tt": 2.228}), CORNERS)


def test_ripple_of_a_pump_at_rest_is_told_and_its_running_figure_judges():
    values = values_of({"tt": 2.228, "slow_cold": 0.105}, running=15.0)
    result = ripple_result(values)
    notes = datasheet.row_notes([result], CORNERS, values)["ripple"]
    assert list(notes) == ["slow_cold"]
    assert "did not start" in notes["slow_cold"].words and "meets the row at 15.0 mV" in notes["slow_cold"].words
    assert not notes["slow_cold"].misses
    line = datasheet.result_line(result, core_extracted=True, notes=notes)
    assert "| met; at slow_cold 11.7 mV is from a pump that did not start" in line
    cells = datasheet.noted_cells(result, ["tt", "slow_cold"], notes)
    assert cells[0] == "15.7 mV" and cells[1].startswith("11.7 mV, from a pump that did not start")


@pytest.mark.parametrize("running", [31.0, None])
def test_ripple_row_is_not_called_met_where_the_running_pump_misses(running):
    values = values_of({"tt": 2.228, "slow_cold": 0.105}, running=running)
    result = ripple_result(values)
    notes = datasheet.row_notes([result], CORNERS, values)["ripple"]
    assert notes["slow_cold"].misses
    line = datasheet.result_line(result, core_extracted=True, notes=notes)
    assert "| not met; at slow_cold 11.7 mV is from a pump that did not start" in line and "| met" not in line


def test_ripple_of_running_pumps_has_no_note():
    values = values_of({"tt": 2.228, "slow_cold": 1.9}, running=15.0)
    assert datasheet.row_notes([ripple_result(values)], CORNERS, values) == {}


def yield_run(tmp_path, corner="tt", vdd="0.5", tau_us=10.0, final=1.8, drift=0.0, stop_us=60.0, raw=True):
    """A yield bench's folder whose pump output is final * (1 - exp(-t / tau)): 90 % at tau ln 10."""
    folder = tmp_path / "spec" / "yield" / f"{corner}_vdd_{vdd}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"model: a note line\ntransistor_vout_v = {final}\n"
                                        f"transistor_drift_mv_per_us = {drift}\n")
    if raw:
        time = np.linspace(0, stop_us * 1e-6, 6001)
        rawfile.write(folder / "pump.raw", {"time": time, "v(out)": final * (1 - np.exp(-time / (tau_us * 1e-6)))})
    return folder


def startup_result(tt_us, slow_cold_us=30.0):
    V = datasheet.Value
    return datasheet.judge(STARTUP_0V5, {"startup_0v5": [V("tt vdd=0.5", tt_us, "us", "schematic"),
                                                         V("slow_cold vdd=0.5", slow_cold_us, "us", "schematic")]})


@pytest.mark.parametrize("tau_us, expected", [(10.0, 23.03), (5.0, 11.51)])
def test_settled_startup_known_answer(tmp_path, tau_us, expected):
    yield_run(tmp_path, tau_us=tau_us)
    settled = datasheet.settled_startup("tt", 0.5, tmp_path)
    assert settled["startup_us"] == pytest.approx(expected, abs=0.02)
    assert settled["reached"] and settled["vout_v"] == pytest.approx(1.8)


def test_settled_startup_without_a_run_is_none_and_without_its_waveform_fails(tmp_path):
    assert datasheet.settled_startup("tt", 0.5, tmp_path) is None
    yield_run(tmp_path, raw=False)
    with pytest.raises(DatasheetError):
        datasheet.settled_startup("tt", 0.5, tmp_path)


def test_settled_startup_with_a_garbled_log_fails(tmp_path):
    folder = yield_run(tmp_path)
    (folder / "command.log").write_text("transistor_vout_v = 1.8\n")
    with pytest.raises(DatasheetError):
        datasheet.settled_startup("tt", 0.5, tmp_path)


def test_late_startup_is_told_against_the_final_output(tmp_path):
    yield_run(tmp_path, tau_us=10.0)
    notes = datasheet.row_notes([startup_result(23.1)], CORNERS, {"vout": []}, tmp_path)["startup_0v5"]
    assert list(notes) == ["tt"]  # slow_cold's 30 us is a run that did not start, not a late start
    assert "still rises" in notes["tt"].words
    assert "23.0 us to 90 % of the final 1.800 V, over the 20 us limit" in notes["tt"].words
    assert notes["tt"].misses


def test_startup_in_time_has_no_note_and_a_drifting_output_has_no_final_value(tmp_path):
    yield_run(tmp_path, tau_us=5.0, drift=0.5)
    assert datasheet.row_notes([startup_result(11.5)], CORNERS, {"vout": []}, tmp_path) == {}
    notes = datasheet.row_notes([startup_result(21.0)], CORNERS, {"vout": []}, tmp_path)["startup_0v5"]
    assert "still moves" in notes["tt"].words and "not known" in notes["tt"].words
    assert notes["tt"].misses


def test_late_sweep_points_take_the_final_output_where_the_load_matches(tmp_path):
    yield_run(tmp_path, tau_us=10.0)
    record = {"command": "signoff sim signoff/lepvo.toml pump --corner tt --at vdd=0.5,0.6 --at iload=1u,5u"}
    points = [{"vdd": 0.5, "iload": 5e-6, "startup_us": 23.1}, {"vdd": 0.5, "iload": 1e-6, "startup_us": 21.0},
              {"vdd": 0.6, "iload": 5e-6, "startup_us": 6.8}, {"vdd": 0.6, "iload": 1e-6, "startup_us": 30.0}]
    late = datasheet.sweep_settled(points, record, tmp_path)
    assert set(late) == {(0.5, 5e-6), (0.5, 1e-6)}
    assert late[(0.5, 1e-6)] is None
    assert late[(0.5, 5e-6)]["startup_us"] == pytest.approx(23.03, abs=0.02)
    with pytest.raises(DatasheetError):
        datasheet.sweep_settled(points, {"command": "signoff sim signoff/lepvo.toml pump --at vdd=0.5"}, tmp_path)

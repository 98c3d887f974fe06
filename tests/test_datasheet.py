"""Tests of the datasheet writer on sign-off files with known answers."""

import shutil
from pathlib import Path

import pytest

from lepvo import datasheet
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

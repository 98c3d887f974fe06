"""Lepvo datasheet writer."""

import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lepvo import fit, measure, model, rawfile
from lepvo.rawfile import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lepvo.toml"
PENDING = ROOT / "signoff" / "pending"
RUN = ROOT / "build" / "signoff" / "lepvo"
CORE_RUN = ROOT / "build" / "signoff" / "lepvo_core"
RECORDS = ROOT / "build" / "datasheet"
GDS = ROOT / "build" / "gds" / "lepvo_core.gds"
TOP_CELL = ROOT / "cells" / "lepvo.spice"
OUTPUT = ROOT / "doc" / "datasheet.md"
COMPARE = ROOT / "build" / "compare"
BUDGET = ROOT / "build" / "budget"
CORE_CELL = "lepvo_core"
MODEL_BENCHES = ("model", "yield")
MODEL_FIGURES = ("vout_v", "transistor_vout_v", "error_mv", "equation7_v", "q1_fc", "q2_fc", "q3_fc", "c_pf",
                 "cs1_pf", "cs2_pf", "cs3_pf", "ms_r_ohm", "mo_r_ohm", "ripple_mv", "transistor_ripple_mv",
                 "noise_estimate_uv", "ripple_line_estimate_mv", "ripple_rms_estimate_mv")
YIELD_VDD = 0.5
YIELD_FIGURES = ("yield_pct", "draws", "vout_nominal_v", "vout_mean_v", "vout_sigma_mv", "vout_lowest_v",
                 "ms_sigma_vth_mv", "mo_sigma_vth_mv", "c_sigma_pct", "transistor_vout_v",
                 "transistor_drift_mv_per_us")
PLOTS = ("startup.png", "load.png", "supply.png", "ripple.png", "layout.png")

PINS = {
    "clk": ("input", "5 MHz clock swinging from vss to vin, characterised through a 1 kOhm source with 1 ns edges"),
    "out": ("output", "pumped output to the sensor, 2.0 V at 5 uA from 0.6 V"),
    "vin": ("supply", "0.55 to 0.75 V rail, which feeds the pump, the clock generator and every driver"),
    "vss": ("ground", "0 V and the substrate"),
}

FIGURE_DIGITS = {"V": 3, "mV": 1, "us": 1, "%": 1, "uA": 1}
SETTLED_US = 20
# a 60 us run whose output moves less than this over its last 10 us is taken as settled: 0.1 mV/us moves
# 1.8 V by under 1 % in 100 us
SETTLED_DRIFT_MV_PER_US = 0.1


class DatasheetError(Exception):
    """A run or file that the datasheet needs is missing or can't be read."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def limit_text(self):
        if self.min is not None:
            return f"at least {number(self.min)} {self.unit}"
        return f"at most {number(self.max)} {self.unit}"


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Result:
    row: Row
    values: list
    status: str
    worst: Value | None = None
    margin: float | None = None
    pending: str | None = None


def number(value):
    return f"{value:g}"


def figure_text(value, unit):
    digits = FIGURE_DIGITS.get(unit)
    return f"{value:.{digits}f} {unit}" if digits is not None else f"{value:.4g} {unit}"


def _read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{what} {path} can't be read ({error.strerror})") from error


# Sign-off configuration
def read_rows(config=CONFIG):
    """The [[spec]] rows of a configuration and its included limits, in their order."""
    config = Path(config)
    try:
        parsed = tomllib.loads(_read_text(config, "configuration"))
        included = tomllib.loads(_read_text(ROOT / parsed["include"], "limits")) if "include" in parsed else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{config}: {error}") from error
    rows = []
    for spec in included.get("spec", []) + parsed.get("spec", []):
        if ("min" in spec) == ("max" in spec):
            raise DatasheetError(f"row {spec.get('name')} needs one of min and max")
        rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), spec.get("stretch", False), spec.get("corners", []),
                        spec.get("samples", 0), spec.get("at", {})))
    return rows, included.get("corner", []) + parsed.get("corner", [])


# Sign-off results
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_values(path):
    """values.csv as {row name: [Value]}; a missing file or a garbled line fails."""
    lines = list(csv.reader(_read_text(path, "signoff's values").splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} is garbled: its header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number_, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number_} is garbled: {len(line)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number_} is garbled: value {line[2]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number_} is garbled: value {line[2]!r}")
        values.setdefault(line[0], []).append(Value(line[1], value, line[3], line[4]))
    return values


def read_table(path):
    """table.md as {row text: {column: text}}."""
    entries = {}
    lines = [line for line in _read_text(path, "signoff's table").splitlines() if line.startswith("|")]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != TABLE_HEADER:
        raise DatasheetError(f"{path} is garbled: its header is not {' | '.join(TABLE_HEADER)}")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path} is garbled: {line!r}")
        entries[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return entries


def read_pending(path=PENDING):
    pending = {}
    for line in _read_text(path, "pending list").splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition("  ")
            pending[key.strip()] = reason.strip()
    return pending


def judge(row, values, table=None, pending=None, config_name="lepvo"):
    """The row's worst value, its margin to the limit (positive where met) and its status.

    Where signoff's table holds the row, its status and worst value must agree with these."""
    pending = pending or {}
    key = f"{config_name}:spec:{row.name}"
    found = values.get(row.name, [])
    if not found:
        result = Result(row, [], "not measured")
    else:
        if row.min is not None:
            worst = min(found, key=lambda value: value.value)
            margin = worst.value - row.min
        else:
            worst = max(found, key=lambda value: value.value)
            margin = row.max - worst.value
        result = Result(row, found, "met" if margin >= 0 else "missed", worst, margin)
    result.pending = pending.get(key)
    if table is not None:
        entry = table.get(row.about)
        if entry is None:
            raise DatasheetError(f"signoff's table has no row '{row.about}' ({row.name})")
        if not entry["Status"].startswith(result.status):
            raise DatasheetError(f"row {row.name}: signoff's table says '{entry['Status']}', the values give {result.status}")
        if result.worst and not math.isclose(float(entry["Worst"]), result.worst.value, rel_tol=1e-3, abs_tol=1e-9):
            raise DatasheetError(f"row {row.name}: signoff's table gives a worst of {entry['Worst']}, "
                                 f"the values {result.worst.value:g}")
    return result


def source_of(row, core_extracted):
    if row.bench in MODEL_BENCHES:
        return "model"
    return "extracted core" if core_extracted else "schematic"


def core_extracted_in(run_folder):
    """True where the run simulated lepvo_core's extracted netlist, not its schematic."""
    netlists = Path(run_folder) / "netlists"
    core = netlists / f"{CORE_CELL}.spice"
    if not core.exists() or (netlists / f"{CORE_CELL}.schematic.spice").exists():
        return False
    with core.open() as netlist:
        return "extracted" in netlist.readline()


# Run records and sweeps
RECORD_KEYS = ("command", "commit", "tree", "started", "exit", "finished")


def read_record(path):
    """A run's record, written by the Makefile beside the run (build/datasheet/NAME.run)."""
    record = {}
    for line in _read_text(path, "run record").splitlines():
        key, _, value = line.partition(" = ")
        record[key.strip()] = value.strip()
    missing = [key for key in RECORD_KEYS if not record.get(key)]
    if missing:
        raise DatasheetError(f"run record {path} lacks {', '.join(missing)}")
    return record


def printed_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"garbled figure line {line!r}") from None
    return figures


def bench_runs(bench, run=RUN):
    """Figures that a command bench printed at each corner of the sign-off run: {where: {name: value}}."""
    folder = Path(run) / "spec" / bench
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"{folder} holds no {bench} runs: run make datasheet-run again")
    found = {}
    for log in logs:
        figures = printed_figures(_read_text(log, f"{bench} bench log"))
        if not figures:
            raise DatasheetError(f"{log} holds no figures")
        found[log.parent.name] = figures
    return found


def model_at(corner, run=RUN):
    """The model bench's figures at one corner of the sign-off run."""
    runs = bench_runs("model", run)
    matches = [figures for folder, figures in runs.items() if folder.split("_vdd_")[0] == corner]
    if len(matches) != 1:
        raise DatasheetError(f"{len(matches)} model runs at {corner}, not one")
    return matches[0]


def idle_corners(values, corners):
    """Corners whose pump run at the corner's own supply did not start: its output (row vout) settles below
    measure.START_FLOOR_VIN times that supply, so the steady figures of that run are those of a pump at rest."""
    found = {value.where: value.value for value in values.get("vout", [])}
    idle = set()
    for corner in corners:
        if corner["name"] not in found:
            raise DatasheetError(f"the sign-off run has no output (row vout) at {corner['name']}, so it can't "
                                 "tell whether the pump started there")
        if found[corner["name"]] < measure.START_FLOOR_VIN * corner["vdd"]:
            idle.add(corner["name"])
    return idle


def settled_startup(corner, supply, run=RUN):
    """The yield bench's 60 us transistor pump at a corner and supply: its output over its last 5 us, that
    output's drift, and the time to 90 % of it (measure.startup) with whether it was reached.

    None where the yield bench has no run at that corner and supply."""
    folder = Path(run) / "spec" / "yield" / f"{corner}_vdd_{supply:g}"
    if not folder.is_dir():
        return None
    figures = printed_figures(_read_text(folder / "command.log", "yield bench log"))
    _need(figures, ("transistor_vout_v", "transistor_drift_mv_per_us"), f"yield bench's {corner}, {supply:g} V")
    try:
        waves = rawfile.read(folder / "pump.raw")
        time, vout = waves["time"], waves["v(out)"]
    except (WaveformError, KeyError) as error:
        raise DatasheetError(f"{folder}/pump.raw can't give the output: {error}") from None
    startup_us, reached = measure.startup(time, vout, figures["transistor_vout_v"], supply)
    return {"vout_v": figures["transistor_vout_v"], "drift_mv_per_us": figures["transistor_drift_mv_per_us"],
            "startup_us": startup_us, "reached": reached, "stop_us": time[-1] * 1e6}


def settled_words(settled, limit_us=None):
    """What the yield bench's longer run says of the final output, in words."""
    if abs(settled["drift_mv_per_us"]) >= SETTLED_DRIFT_MV_PER_US:
        return (f"the output still moves at {settled['stop_us']:.0f} us ({settled['vout_v']:.3f} V, "
                f"{settled['drift_mv_per_us']:+.2f} mV/us), so its final value is not known")
    if not settled["reached"]:
        return f"the output does not reach the start-up floor in {settled['stop_us']:.0f} us"
    missed = f", over the {limit_us:g} us limit" if limit_us is not None and settled["startup_us"] > limit_us else ""
    return f"{settled['startup_us']:.1f} us to 90 % of the final {settled['vout_v']:.3f} V{missed}"


@dataclass
class Note:
    """Words that a row's figure at a corner needs beside it, and whether what they tell misses the row."""
    words: str
    misses: bool


def row_notes(results, corners, values, run=RUN):
    """Words that a row's figure at a corner needs beside it: {row name: {corner: Note}}.

    The ripple row's figure at a corner where the pump did not start is that of a pump at rest; the running
    pump's figure there is the supply step's ripple. A start-up row's figure later than SETTLED_US is taken
    against an output that still rises in the steady window; the yield bench's longer run gives the final one."""
    by_name = {result.row.name: result for result in results}
    notes = {}
    ripple = by_name.get("ripple")
    if ripple is not None and ripple.values:
        running = {value.where.split()[0]: value.value for value in values.get("supply_step_ripple", [])}
        for corner in sorted(idle_corners(values, corners)):
            words = "from a pump that did not start"
            misses = corner not in running or running[corner] > ripple.row.max
            if corner in running:
                words += (f" (the running pump there {'misses' if misses else 'meets'} the row at "
                          f"{figure_text(running[corner], 'mV')} after the supply step, row supply_step_ripple)")
            else:
                words += " (no run of the running pump there)"
            notes.setdefault("ripple", {})[corner] = Note(words, misses)
    for result in results:
        if result.row.figure != "pump.startup_us" or "vdd" not in result.row.at:
            continue
        for value in result.values:
            corner = value.where.split()[0]
            # a run that never reaches the start-up floor counts as its own length (measure.startup)
            if value.value <= SETTLED_US or value.value >= measure.WINDOW[1] * 1e6:
                continue
            settled = settled_startup(corner, result.row.at["vdd"], run)
            if settled is None:
                continue
            # an output whose final value is not known does not meet the row either
            misses = (not settled["reached"] or settled["startup_us"] > result.row.max
                      or abs(settled["drift_mv_per_us"]) >= SETTLED_DRIFT_MV_PER_US)
            notes.setdefault(result.row.name, {})[corner] = Note(
                "to 90 % of the 25 to 30 us mean, while the output still rises (the yield bench's "
                f"{settled['stop_us']:.0f} us run there gives " + settled_words(settled, result.row.max) + ")",
                misses)
    return notes


def view_runs(folder, bench, views, needed):
    """A make target's run record and, for each view of the core, the figures that its bench printed."""
    record = read_record(Path(folder) / f"{bench}.run")
    figures_by_view = {}
    for view in views:
        logs = sorted((Path(folder) / view / "spec" / bench).glob("*/command.log"))
        if len(logs) != 1:
            raise DatasheetError(f"{folder}/{view} holds {len(logs)} {bench} runs, not one: run make {bench}")
        figures = printed_figures(_read_text(logs[0], f"{bench} bench log"))
        missing = [name for name in needed if name not in figures]
        if missing:
            raise DatasheetError(f"{logs[0]} lacks {', '.join(missing)}")
        figures_by_view[view] = figures
    return record, figures_by_view


def compare_runs(folder=COMPARE):
    """make compare's record and each view's figures (schematic and extracted core)."""
    needed = [f"{switch}_{name}" for switch in ("pmos", "nmos")
              for name in ("vout_v", "loss_v", "efficiency_pct", "ripple_mv", "iin_ua")]
    return view_runs(folder, "compare", ("schematic", "extracted"), needed)


BUDGET_BRANCHES = (("clkgen_ua", "lepvo_clkgen"), ("drv1_ua", "lepvo_drv1 (ph1 pre-driver)"),
                   ("drv2_ua", "lepvo_drv2 (ph2 pre-driver)"), ("kill_xa1_ua", "lepvo_kill of clk3"),
                   ("kill_xa2_ua", "lepvo_kill of clk5"), ("core_stage1_ua", "core: stage 1's input devices"),
                   ("core_final_clk1_ua", "core: clk1's final PMOS"), ("core_final_clk2_ua", "core: clk2's final PMOS"),
                   ("core_pmos_clk3_ua", "core: clk3's final PMOS"), ("core_pmos_clk4_ua", "core: clk4's PMOS"),
                   ("core_pmos_clk5_ua", "core: clk5's final PMOS"), ("core_rest_ua", "core: the rest"))
BUDGET_CHARGES = (("ms1", "MS1, vin to n1"), ("ms2", "MS2, n1 to n2"), ("ms3", "MS3, n2 to n3"), ("mo", "MO, n3 to out"))


def budget_runs(folder=BUDGET):
    """make budget's record and each view's figures (extracted and schematic core)."""
    needed = ["iin_ua", "ideal_iin_ua", "branch_sum_ua"] + [name for name, _ in BUDGET_BRANCHES] + [
        f"{switch}_{cause}_fc" for switch, _ in BUDGET_CHARGES for cause in ("forward", "returned")] + [
        f"{clock}_{part}_fc" for clock in ("clk1", "clk2") for part in ("charge", "load_share", "excess", "crowbar")]
    return view_runs(folder, "budget", ("extracted", "schematic"), needed)


def _need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"the {where} run lacks {', '.join(missing)}")


def last_param(deck_text, name):
    values = []
    for line in deck_text.splitlines():
        if line.strip().lower().startswith(".param"):
            values += re.findall(rf"(?:^|\s){name}\s*=\s*(\S+)", line.strip()[6:])
    if not values:
        raise DatasheetError(f"no .param sets {name}")
    return measure.spice_number(values[-1])


def swept_values(command, name):
    match = re.search(rf"--at {name}=(\S+)", command)
    if not match:
        raise DatasheetError(f"the sweep's command sets no {name}: {command}")
    return sorted(measure.spice_number(text) for text in match.group(1).split(","))


def sweep_points(name, records=RECORDS):
    """Each point of a datasheet sweep: its supply, load and printed figures, and the sweep's record.

    Every point that the record's command asks for must have printed its figures."""
    try:
        record = read_record(Path(records) / f"{name}.run")
    except DatasheetError as error:
        raise DatasheetError(f"{error}: run make datasheet, which runs the sweeps") from error
    folder = Path(records) / name
    points = []
    for run in sorted((folder / "spec" / "pump").glob("*/")):
        deck = _read_text(run / "run.sp", "sweep deck")
        try:
            load = measure.load_current(run / "run.sp")
        except WaveformError as error:
            raise DatasheetError(str(error)) from error
        figures = printed_figures(_read_text(run / "post.log", "sweep figures"))
        if "vout_v" not in figures or "efficiency_pct" not in figures:
            raise DatasheetError(f"{run} printed no pump figures: see its post.log and run.log")
        points.append({"vdd": last_param(deck, "vdd"), "iload": load, "folder": run, **figures})
    wanted = {(vdd, load) for vdd in swept_values(record["command"], "vdd")
              for load in swept_values(record["command"], "iload")}
    have = {(point["vdd"], point["iload"]) for point in points}
    if not wanted <= have:
        missing = ", ".join(f"{vdd:g} V {load * 1e6:g} uA" for vdd, load in sorted(wanted - have))
        raise DatasheetError(f"the {name} sweep has no figures at {missing}: run make {Path(records).name}/{name}.run again")
    return sorted(points, key=lambda point: (point["vdd"], point["iload"])), record, core_extracted_in(folder)


def run_state(record):
    tree = "a clean tree" if record["tree"] == "clean" else "a tree with uncommitted changes"
    return f"`{record['command']}` on commit {record['commit']} ({tree}, finished {record['finished']})"


def check_signoff_run(run=RUN, records=RECORDS):
    """The sign-off run's files and its record; the record must be of this very run."""
    for name in ("report.json", "spec/values.csv", "spec/table.md"):
        if not (Path(run) / name).exists():
            raise DatasheetError(f"{Path(run) / name} is missing: run make datasheet-run")
    try:
        record = read_record(Path(records) / "signoff.run")
    except DatasheetError as error:
        raise DatasheetError(f"{error}: run make datasheet-run") from error
    report_time = (Path(run) / "report.json").stat().st_mtime
    started = (Path(records) / "signoff.run").stat().st_mtime
    if report_time > started:
        raise DatasheetError(f"{run}/report.json is newer than the run's record: it was written by another run, "
                             "so run make datasheet-run")
    try:
        report = json.loads(_read_text(Path(run) / "report.json", "signoff's report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{run}/report.json is garbled: {error}") from error
    return record, report


def stale_inputs(report, root=ROOT):
    """Tracked input files whose contents differ from those that the run read."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = (Path(root) / name).resolve()
        if path.is_relative_to(Path(root) / "build"):
            continue
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(path.relative_to(root)))
    return changed


# Area
def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def core_size(gds=GDS, core_run=CORE_RUN):
    """Width, height and area of the drawn core in um, and where each was read."""
    width = height = None
    source = []
    if Path(gds).exists():
        script = (f"import klayout.db as db; layout = db.Layout(); layout.read({str(gds)!r}); "
                  f"box = layout.cell({CORE_CELL!r}).dbbox(); print(box.width(), box.height())")
        python = os.environ.get("KLAYOUT_PY") or os.environ.get("PYTHON_EXE") or sys.executable
        done = subprocess.run([python, "-c", script], capture_output=True, text=True)
        if done.returncode == 0:
            width, height = (float(text) for text in done.stdout.split())
            source.append(f"{shown(gds)}, read with KLayout's module")
    area = width * height if width else None
    report = Path(core_run) / "report.json"
    if report.exists():
        figures = json.loads(report.read_text()).get("figures", {})
        if f"{CORE_CELL}.area_um2" in figures:
            area = figures[f"{CORE_CELL}.area_um2"]
            source.append(f"{shown(report)} of signoff run signoff/lepvo_core.toml")
    if area is None:
        raise DatasheetError(f"neither {gds} (with KLayout's module) nor {report} gives the core's area: "
                             "run make layout or make pex")
    return width, height, area, source


# Ports
def top_ports(path=TOP_CELL):
    match = re.search(r"^\.subckt\s+lepvo\s+(.+)$", _read_text(path, "top cell"), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no .subckt lepvo")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PINS):
        raise DatasheetError(f"lepvo's ports are {' '.join(ports)}, the datasheet's pins {' '.join(PINS)}")
    return ports


# Writing
def at_text(row):
    parts = []
    for name, value in row.at.items():
        if name == "vdd":
            parts.append(f"{value:g} V")
        else:
            parts.append(f"{name} {value}")
    if row.samples:
        parts.append(f"{row.samples} seeds")
    corners = ", ".join(row.corners) if row.corners else "every corner"
    return ", ".join([corners] + (parts or ["the corner's supply"]))


def where_text(where):
    """signoff's 'slow_cold vdd=0.55 sample 1' as 'slow_cold, 0.55 V, seed 1'."""
    words = where.split()
    parts = [words[0]] if words else []
    index = 1
    while index < len(words):
        word = words[index]
        if word.startswith("vdd="):
            parts.append(f"{word[4:]} V")
        elif word == "sample" and index + 1 < len(words):
            index += 1
            parts.append(f"seed {words[index]}")
        else:
            parts.append(word.replace("=", " "))
        index += 1
    return ", ".join(parts)


def result_line(result, core_extracted, notes=None):
    """The row's line of the results table; each note is told after its status, and a met row whose note
    misses it is called not met."""
    row = result.row
    notes = notes or {}
    status = result.status
    if status == "met" and any(note.misses for note in notes.values()):
        status = "not met"
    if row.stretch:
        status += " (stretch)"
    if result.pending and result.status != "met":
        status += ", pending"
    for corner, note in notes.items():
        figures = [value.value for value in result.values if value.where.split()[0] == corner]
        figure = " and ".join(figure_text(value, row.unit) for value in figures)
        status += f"; at {corner} {figure} is {note.words}"
    if result.worst is None:
        figure = margin = "not measured in this run"
        where = ""
    else:
        figure = figure_text(result.worst.value, row.unit)
        margin = f"{result.margin:+.{FIGURE_DIGITS.get(row.unit, 3)}f} {row.unit}"
        where = where_text(result.worst.where)
    return (f"| {row.about.split(' (')[0]} | {at_text(row)} | {row.limit_text} | {figure} | {where} | {margin} | "
            f"{status} | {source_of(row, core_extracted)} |")


def corner_cells(result, corners):
    cells = []
    for corner in corners:
        found = [value for value in result.values if value.where == corner or value.where.startswith(corner + " ")]
        if not found:
            cells.append("")
            continue
        limit = result.row.min if result.row.min is not None else result.row.max
        missed = [value for value in found
                  if (value.value < limit if result.row.min is not None else value.value > limit)]
        least = min(value.value for value in found)
        greatest = max(value.value for value in found)
        if len(found) == 1:
            text = figure_text(least, result.row.unit) + (" (missed)" if missed else "")
        else:
            spread = (figure_text(least, result.row.unit) if least == greatest else
                      f"{figure_text(least, result.row.unit)} to {figure_text(greatest, result.row.unit)}")
            text = f"{spread} over {len(found)} seeds" + (f", {len(missed)} missed" if missed else "")
        cells.append(text)
    return cells


def sweep_settled(points, record, run=RUN):
    """For each sweep point whose start-up is later than SETTLED_US but reached: the yield bench's longer run at
    the sweep's corner and the point's supply where that run has the point's load, {(vdd, iload): run or None}."""
    match = re.search(r"--corner (\S+)", record["command"])
    if not match:
        raise DatasheetError(f"the sweep's command names no corner: {record['command']}")
    late = {}
    for point in points:
        if SETTLED_US < point["startup_us"] < measure.WINDOW[1] * 1e6:
            same_load = math.isclose(point["iload"], fit.LOAD, rel_tol=1e-6)
            late[(point["vdd"], point["iload"])] = (settled_startup(match.group(1), point["vdd"], run)
                                                    if same_load else None)
    return late


def noted_cells(result, corners, notes=None):
    """corner_cells with each corner's note after its figure."""
    notes = notes or {}
    return [f"{cell}, {notes[corner].words}" if cell and corner in notes else cell
            for cell, corner in zip(corner_cells(result, corners), corners)]


def write(path=OUTPUT):
    rows, corners = read_rows()
    record, report = check_signoff_run()
    values = read_values(RUN / "spec" / "values.csv")
    table = read_table(RUN / "spec" / "table.md")
    pending = read_pending()
    core_extracted = core_extracted_in(RUN)
    results = [judge(row, values, table, pending) for row in rows]
    stale = stale_inputs(report)
    if stale:
        raise DatasheetError(f"{', '.join(stale)} changed since the sign-off run: run make datasheet-run again")
    load, load_record, load_extracted = sweep_points("load")
    supply, supply_record, supply_extracted = sweep_points("supply")
    width, height, area, area_source = core_size()
    ports = top_ports()
    models = {bench: bench_runs(bench) for bench in MODEL_BENCHES}
    comparison = compare_runs()
    budget = budget_runs()
    for plot in PLOTS:
        if not (ROOT / "doc" / plot).exists():
            raise DatasheetError(f"doc/{plot} is missing: run make datasheet (layout.png: make layout-png)")
    notes = row_notes(results, corners, values)
    late = sweep_settled(load, load_record) | sweep_settled(supply, supply_record)
    text = render(rows, corners, results, record, report, core_extracted, load, load_record, load_extracted,
                  supply, supply_record, supply_extracted, (width, height, area, area_source), ports, pending,
                  tree_state(), models, comparison, budget, notes, late)
    Path(path).write_text(text)
    print(f"wrote {Path(path).relative_to(ROOT)}: {len(results)} rows, "
          f"{sum(result.status == 'met' for result in results)} met, "
          f"{sum(result.status == 'missed' for result in results)} missed, "
          f"{sum(result.status == 'not measured' for result in results)} not measured")


def netlist_words(extracted):
    return ("the drawn core extracted (capacitance), with the clock generator and the pre-drivers as schematics"
            if extracted else "every cell as its schematic")


def tree_state(root=ROOT):
    """The commit that the datasheet is written on, and whether the tree holds uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit: {error}") from error
    written = {"doc/datasheet.md"} | {f"doc/{plot}" for plot in PLOTS if plot != "layout.png"}
    changed = [line for line in status.splitlines() if line[3:] not in written]
    return {"commit": commit, "tree": "a clean tree apart from the files that it writes" if not changed
            else "a tree with uncommitted changes"}


def render(rows, corners, results, record, report, core_extracted, load, load_record, load_extracted,
           supply, supply_record, supply_extracted, size, ports, pending, generated, models=None, comparison=None,
           budget=None, notes=None, late=None):
    width, height, area, area_source = size
    notes = notes or {}
    late = late or {}
    signoff_run = run_state(record)
    corner_names = [corner["name"] for corner in corners]
    by_name = {result.row.name: result for result in results}
    out = []
    add = out.append

    add("# Lepvo datasheet")
    add("")
    add(f"This file is generated by `make datasheet` (lepvo/datasheet.py, with the plots from lepvo/plots.py) "
        f"on commit {generated['commit']} ({generated['tree']}), so edit those and not this file. Its "
        f"results are from the sign-off run {signoff_run}, verdict SIGNOFF {report.get('verdict', '?')}, read "
        f"from build/signoff/lepvo/spec/table.md, values.csv and report.json. The load sweep is "
        f"{run_state(load_record)} and the supply sweep {run_state(supply_record)}.")
    if report.get("verdict") != "PASS":
        add("")
        add("The design is not signed off: only SIGNOFF PASS is, and the rows below that are missed or not "
            "measured are open items.")
    add("")

    # design
    add("## Design")
    add("")
    add("Lepvo is a charge-pump bias generator for a capacitive sensor on a SKY130 chip with a 0.6 V rail. "
        "From 0.6 V it gives the sensor 2.0 V at 5 uA. It is a three-stage dynamic charge-transfer-switch "
        "pump with a PMOS output switch, clocked at 5 MHz by an on-chip NOR-latch clock generator, and it "
        "uses only low-threshold 1.8 V devices (nfet_01v8_lvt, pfet_01v8_lvt) and cap_mim_m3_1 capacitors. "
        "It needs no trim and no bias from outside.")
    add("")
    add("Each stage holds a Dickson diode, a charge-transfer switch and the MN/MP pair that drives that "
        "switch's gate between the nodes on either side, so each switch conducts with about twice the supply of "
        "gate drive. "
        "A kill clock, one driver stage ahead of each transfer phase's end, turns the switches off before "
        "the stage below moves. The output switch is a PMOS whose gate is pumped on its own clock, and a 30 pF "
        "output capacitor holds the ripple. The final clock stages have their PMOS and NMOS gates pushed "
        "beyond the rails by bootstrap capacitors in the pre-drivers, so every final device has about twice "
        "the supply of gate drive even where the supply is near the lvt threshold. The stage NMOS sit in "
        "isolated p-wells over deep n-well, each held at the lower of its two nodes, so no switch loses drive "
        "to body effect.")
    add("")
    add("The drawn cell, lepvo_core, holds the three stages, the output stage, every capacitor, the final "
        "clock stages and the kill clocks' final stages. The clock generator (lepvo_clkgen) and the "
        "pre-drivers (lepvo_drv1, lepvo_drv2, lepvo_kill) are schematic cells around it in the top cell "
        "lepvo (cells/lepvo.spice).")
    add("")

    # pins
    add("## Pins")
    add("")
    add("| pin | direction | function |")
    add("|---|---|---|")
    for port in ports:
        add(f"| {port} | {PINS[port][0]} | {PINS[port][1]} |")
    add("")

    # operating conditions
    add("## Operating conditions")
    add("")
    add("| quantity | range |")
    add("|---|---|")
    add("| supply vin | 0.55 to 0.75 V, 0.6 V typical |")
    add("| temperature | 0 to 70 C |")
    add("| clock clk | 5 MHz square wave from vss to vin, through 1 kOhm, with 1 ns edges |")
    add("| load | 20 pF sensor in parallel with a 5 uA sink that falls to zero at 0 V (5 uA x tanh(v(out) / 0.1 V)) |")
    add("| start | every node at 0 V, the supply rising in 1 us |")
    add("")
    add("Each figure is taken from a 30 us transient of the whole pump, and its steady figures over the last "
        "5 us (25 to 30 us). Efficiency counts the clock generator and every driver. The sign-off run holds "
        "each row at these corners:")
    add("")
    add("| corner | process | supply | temperature | resistors and capacitors |")
    add("|---|---|---|---|---|")
    for corner in corners:
        passives = corner.get("res", "nominal")
        add(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |")
    add("")
    for row in (row for row in rows if row.samples):
        add(f"The row {row.name} is run at {row.samples} fixed mismatch seeds at {', '.join(row.corners)} "
            f"(samples 1 to {row.samples} of signoff's fixed-seed draw), and every seed must meet it.")
    add("")

    # results
    add("## Results")
    add("")
    add(f"Every row below is from the sign-off run named at the top. Its pump, stress and step benches ran "
        f"with {netlist_words(core_extracted)}. signoff's own table calls these rows \"on the schematic\" because "
        "the cells around the core have no layout. Rows of the model benches are from the Python model. "
        "Margin is the distance to the limit, negative where the row is missed. A stretch row gates nothing.")
    add("")
    add("| row | conditions | limit | worst figure | where | margin | status | source |")
    add("|---|---|---|---|---|---|---|---|")
    for result in results:
        add(result_line(result, core_extracted, notes.get(result.row.name)))
    add("")
    add("Each row's figures at each corner:")
    add("")
    add("| row | " + " | ".join(corner_names) + " |")
    add("|---|" + "---|" * len(corner_names))
    for result in results:
        cells = noted_cells(result, corner_names, notes.get(result.row.name))
        if not any(cells):
            cells = ["not measured in this run"] + [""] * (len(cells) - 1)
        add(f"| {result.row.name} | " + " | ".join(cells) + " |")
    add("")
    faults = report.get("checks", {}).get("faults", {}).get("items", [])
    for fault in faults:
        add(f"The planted fault {fault['name']} (tests/faults/{fault['name']}.patch) was run in the same sign-off "
            f"run, which reports it {fault['text']}" + ("." if fault["status"] == "pass" else ", a failed check."))
    add("")

    # pending rows
    unmet = [result for result in results if result.status != "met"]
    if unmet:
        add("### Unmet and pending rows")
        add("")
        add("These rows are not met in this run. Each binding row is listed in signoff/pending with the reason "
            "below.")
        add("")
        for result in unmet:
            reason = result.pending or ("a stretch row, which gates nothing, so it is not in signoff/pending"
                                        if result.row.stretch else "not listed in signoff/pending")
            figure = "not measured in this run" if result.worst is None else (
                f"worst {figure_text(result.worst.value, result.row.unit)} at {where_text(result.worst.where)}")
            add(f"- **{result.row.name}** ({figure}): {reason}.")
        add("")

    if models:
        out.extend(model_section(models, corner_names))
    if comparison:
        out.extend(comparison_section(*comparison))
    if budget:
        out.extend(budget_section(*budget))

    # plots
    add("## Plots")
    add("")
    add(f"Each plot is written by lepvo/plots.py. The start-up and ripple plots are from the pump runs of the "
        f"sign-off run (build/signoff/lepvo/spec/pump/), and the load and supply plots from the sweeps. Every "
        f"curve is the pump bench with {netlist_words(core_extracted and load_extracted and supply_extracted)}.")
    add("")
    add("### Start-up")
    add("")
    add("![Output from 0 V at each corner](startup.png)")
    add("")
    startup = by_name.get("startup")
    startup_cells = noted_cells(startup, corner_names, notes.get("startup")) if startup else []
    add("v(out) from 0 V at 0.55 V at each corner, and at 0.6 V at tt (pump bench, sign-off run, runs "
        "<corner>_vdd_0.55 and tt_vdd_0.6). The start-up row gives "
        + "; ".join(f"{name} {cell}" for name, cell in zip(corner_names, startup_cells) if cell)
        + ". A run that does not reach 2.5 times its supply counts as the run's length (30 us).")
    add("")
    add("### Output and efficiency against load")
    add("")
    add("![Output and efficiency against load current](load.png)")
    add("")
    add(f"tt, 0.6 V, extracted core, load sweep ({load_record['command']}):")
    add("")
    tt_model = _by_corner(models["model"], ["tt"])["tt"] if models else None
    add("| load | output | model | efficiency | input current | ripple | start-up |")
    add("|---|---|---|---|---|---|---|")
    for point in load:
        predicted = ("" if tt_model is None else
                     f"{model.vout(fit.pump_from_printed(tt_model, point['iload'])):.3f} V")
        rising = " (still rising)" if (point["vdd"], point["iload"]) in late else ""
        add(f"| {point['iload'] * 1e6:g} uA | {point['vout_v']:.3f} V | {predicted} | {point['efficiency_pct']:.1f} % | "
            f"{point['iin_ua']:.1f} uA | {point['ripple_mv']:.1f} mV | {point['startup_us']:.1f} us{rising} |")
    if tt_model is not None:
        add("")
        add("The model column is lepvo/model.py with the parameters that the model bench printed at tt in the "
            "sign-off run, at each load; only its 5 uA point is held to the transistors by a row.")
    add("")
    add("### Output against supply")
    add("")
    add("![Output against supply](supply.png)")
    add("")
    add(f"tt, 5 uA, extracted core, supply sweep ({supply_record['command']}):")
    add("")
    add("| supply | output | efficiency | input current | ripple | start-up |")
    add("|---|---|---|---|---|---|")
    for point in supply:
        rising = " (still rising)" if (point["vdd"], point["iload"]) in late else ""
        add(f"| {point['vdd']:g} V | {point['vout_v']:.3f} V | {point['efficiency_pct']:.1f} % | "
            f"{point['iin_ua']:.1f} uA | {point['ripple_mv']:.1f} mV | {point['startup_us']:.1f} us{rising} |")
    add("")
    for point in (point for point in supply + load if point["startup_us"] > SETTLED_US):
        add(f"At {point['vdd']:g} V and {point['iload'] * 1e6:g} uA the output reaches 90 % of its 25 to 30 us mean "
            f"at {point['startup_us']:.1f} us, later than {SETTLED_US:g} us, so it is still rising in the steady "
            "window and that point's figures are not final (hollow marker in the plots).")
        settled = late.get((point["vdd"], point["iload"]))
        if settled is not None:
            out[-1] += (f" The yield bench's {settled['stop_us']:.0f} us run of the same pump at the same corner, "
                        f"supply and load (sign-off run) gives "
                        + settled_words(settled, startup.row.max if startup else None) + ".")
        add("")
    add("### Ripple")
    add("")
    add("![Output ripple in the steady window](ripple.png)")
    add("")
    ripple = by_name.get("ripple")
    ripple_cells = dict(zip(corner_names, noted_cells(ripple, corner_names, notes.get("ripple")))) if ripple else {}
    add("v(out) less its mean over the steady window, at tt, 0.6 V (run tt) and at fast_hot, 0.75 V "
        "(run fast_hot), both at 5 uA (pump bench, sign-off run). The ripple row, the largest peak-to-peak "
        "within one clock period from 25 to 30 us, is " + (ripple.row.limit_text if ripple else "held to a limit")
        + ". It gives " + "; ".join(f"{name} {cell}" for name, cell in ripple_cells.items() if cell) + ".")
    add("")

    # area and layout
    add("## Area and layout")
    add("")
    size_text = f"{width:.2f} um by {height:.2f} um, " if width else ""
    add(f"The drawn core is {size_text}{area:,.0f} um2 ({'; '.join(area_source)}). The clock generator "
        "and the pre-drivers are not drawn yet, so their area is not counted.")
    add("")
    add("![Layout of lepvo_core](layout.png)")
    add("")
    add("The layout picture is written by `make layout-png` from the script that draws the core "
        "(layout/lepvo_core.py).")
    add("")

    # changes from the published design
    add("## Changes from the published four-stage design")
    add("")
    add("Lepvo follows the improved dynamic charge-transfer-switch pump of \"An Improved Highly Efficient "
        "Low Input Voltage Charge Pump Circuit\" (N. Kumar, R. H. Gudlavalleti, S. C. Bose; sections 2 and 3), "
        "whose PMOS output switch removes the last stage's threshold drop. It departs from that four-stage "
        "design as below. A cost marked as the plan's budget is an estimate, and the other figures are from "
        "the sign-off run.")
    add("")
    add("| change | reason | cost |")
    add("|---|---|---|")
    for change in changes(by_name):
        add("| " + " | ".join(change) + " |")
    add("")

    # open items of the project
    own = {key: reason for key, reason in pending.items() if ":" not in key}
    if own:
        add("## Open items")
        add("")
        add("Besides the rows above, signoff/pending lists these open items:")
        add("")
        add("| item | state |")
        add("|---|---|")
        for key, reason in own.items():
            add(f"| {key} | {reason.replace('|', '/')} |")
        add("")
    return "\n".join(out).rstrip() + "\n"


def _by_corner(runs, corner_names):
    """Each corner's figures from run folders named CORNER_vdd_V, in the corners' order."""
    found = {}
    for name in corner_names:
        matches = [figures for folder, figures in runs.items() if folder.split("_vdd_")[0] == name]
        if len(matches) != 1:
            raise DatasheetError(f"{len(matches)} runs at {name}, not one")
        found[name] = matches[0]
    return found


def model_section(models, corner_names):
    """The model against the transistor pump, its yield and the noise estimate."""
    model_runs = _by_corner(models["model"], corner_names)
    yield_runs = _by_corner(models["yield"], corner_names)
    for name in corner_names:
        _need(model_runs[name], MODEL_FIGURES, f"model bench's {name}")
        _need(yield_runs[name], YIELD_FIGURES, f"yield bench's {name}")
    out = []
    add = out.append

    def row(label, key, scale, digits, unit, runs=model_runs):
        add(f"| {label} | " + " | ".join(f"{runs[name][key] * scale:.{digits}f} {unit}" for name in corner_names)
            + " |")

    add("## Model")
    add("")
    add("The model (lepvo/model.py) is equation (7) of the published design with each pumping node's "
        "parasitic Cs, and the ripple of its equation (9). It adds the charge that each node loses each cycle "
        "besides the load, the transfer that a switch's on-resistance leaves unfinished in its window, and "
        "the output stage's own draw. At each corner the model bench takes C and Cs from the core's "
        "small-signal currents, the switches' on-resistance from the kit's devices at their gate drive, and "
        "each node's loss from the core on ideal clocks with no load, all with the drawn core extracted, and "
        "runs the whole transistor pump beside it. Its figures are from the model and yield benches of the "
        "sign-off run named at the top.")
    add("")
    add("| at 0.6 V, 5 uA | " + " | ".join(corner_names) + " |")
    add("|---|" + "---|" * len(corner_names))
    row("model output", "vout_v", 1, 3, "V")
    row("transistor pump (extracted core)", "transistor_vout_v", 1, 3, "V")
    row("model against the transistor pump (limit 60 mV)", "error_mv", 1, 1, "mV")
    row("equation (7) alone", "equation7_v", 1, 3, "V")
    row("pumping capacitance C", "c_pf", 1, 2, "pF")
    for node in (1, 2, 3):
        row(f"parasitic Cs of n{node}", f"cs{node}_pf", 1, 2, "pF")
    for node in (1, 2, 3):
        row(f"charge n{node} loses a cycle besides the load", f"q{node}_fc", 1e-3, 2, "pC")
    row("transfer switch on-resistance", "ms_r_ohm", 1, 0, "ohm")
    row("output switch on-resistance", "mo_r_ohm", 1, 0, "ohm")
    row("ripple, equation (9)", "ripple_mv", 1, 1, "mV")
    row("ripple, transistor pump", "transistor_ripple_mv", 1, 1, "mV")
    add("")
    add("Output noise is an estimate, because ngspice has no periodic noise analysis: .noise of the output "
        "network, with the switched ladder as its equivalent output resistance, and the spectrum of the "
        "transistor pump's output.")
    add("")
    add("| noise estimate at 0.6 V, 5 uA | " + " | ".join(corner_names) + " |")
    add("|---|" + "---|" * len(corner_names))
    row("output network, .noise, 1 kHz to 1 GHz (estimate)", "noise_estimate_uv", 1, 1, "uV rms")
    row("ripple, 5 MHz line (estimate)", "ripple_line_estimate_mv", 1, 2, "mV")
    row("ripple, first ten harmonics (estimate)", "ripple_rms_estimate_mv", 1, 2, "mV rms")
    add("")
    draws = {int(yield_runs[name]["draws"]) for name in corner_names}
    add(f"The yield bench draws threshold and capacitance mismatch {', '.join(str(d) for d in sorted(draws))} "
        "times from a fixed seed at 0.5 V and 5 uA, with spreads from the kit's mismatch models over 100 "
        "instances of each device at the corner. The model gives the steady output of a pump that runs on "
        "clocks of typical timing and does not judge start-up; the transistor pump beside it runs to 60 us "
        "with the extracted core.")
    add("")
    add("| at 0.5 V, 5 uA | " + " | ".join(corner_names) + " |")
    add("|---|" + "---|" * len(corner_names))
    row("model yield, 1.4 V or more (stretch, at least 99 %)", "yield_pct", 1, 1, "%", yield_runs)
    row("model output", "vout_nominal_v", 1, 3, "V", yield_runs)
    row("sigma of the model output", "vout_sigma_mv", 1e3, 1, "uV", yield_runs)
    row("threshold sigma, transfer switch", "ms_sigma_vth_mv", 1, 2, "mV", yield_runs)
    row("threshold sigma, output switch", "mo_sigma_vth_mv", 1, 2, "mV", yield_runs)
    row("capacitance sigma, pumping capacitor", "c_sigma_pct", 1, 4, "%", yield_runs)
    row("transistor pump at 55 to 60 us (extracted core)", "transistor_vout_v", 1, 3, "V", yield_runs)
    row("its drift", "transistor_drift_mv_per_us", 1, 2, "mV/us", yield_runs)
    add("")
    floor = measure.START_FLOOR_VIN * YIELD_VDD
    stopped = [name for name in corner_names if yield_runs[name]["transistor_vout_v"] < floor]
    if stopped:
        add(f"At {', '.join(stopped)} the transistor pump does not start at {YIELD_VDD:g} V (its output stays "
            f"below {measure.START_FLOOR_VIN:g} times the supply), so the model's yield there is that of a pump "
            "that runs, not of this design as drawn.")
        add("")
    return out


def comparison_section(record, views):
    """make compare: the PMOS output switch against a diode-connected NMOS of the same size."""
    out = []
    add = out.append
    add("## Comparison with an NMOS output switch")
    add("")
    add("make compare runs the pump as drawn and with lepvo_output_nmos, where the output switch is a "
        "diode-connected nfet_01v8_lvt of the same W and L, at tt, 0.6 V and 5 uA, on the core's schematic and "
        "with its extraction (there, the PMOS core's extraction with the output switch's devices replaced). "
        f"Loss is (N+1)Vin less the output, against 2.4 V. Run: {run_state(record)}.")
    add("")
    add("| core | switch | output | loss | efficiency | ripple | input current |")
    add("|---|---|---|---|---|---|---|")
    for view, figures in views.items():
        for switch in ("pmos", "nmos"):
            add(f"| {view} | {switch.upper()} | {figures[f'{switch}_vout_v']:.3f} V | {figures[f'{switch}_loss_v']:.3f} V | "
                f"{figures[f'{switch}_efficiency_pct']:.1f} % | {figures[f'{switch}_ripple_mv']:.1f} mV | "
                f"{figures[f'{switch}_iin_ua']:.1f} uA |")
    add("")
    add("The diode loses one threshold more than the PMOS switch, as equation (6) of the published design "
        "against its equation (7).")
    add("")
    return out


def budget_section(record, views):
    """make budget: where the input charge goes at tt, 0.6 V and 5 uA, block by block and switch by switch."""
    out = []
    add = out.append
    names = list(views)
    add("## Charge budget")
    add("")
    add("make budget runs the pump bench's deck at tt, 0.6 V and 5 uA with each block of the top cell, and inside "
        "the core each group of supply devices, on its own zero-volt supply branch, and integrates each transfer "
        "switch's channel current in both directions and each final clock stage's crowbar. Mean currents and "
        f"charges a cycle over 25 to 30 us. Run: {run_state(record)}.")
    add("")
    add("| branch | " + " | ".join(f"{name} core" for name in names) + " |")
    add("|---|" + "---|" * len(names))
    add("| supply | " + " | ".join(f"{views[name]['iin_ua']:.2f} uA" for name in names) + " |")
    add("| ideal, (N+1) times the load | " + " | ".join(f"{views[name]['ideal_iin_ua']:.2f} uA" for name in names) + " |")
    for key, label in BUDGET_BRANCHES:
        add(f"| {label} | " + " | ".join(f"{views[name][key]:.2f} uA" for name in names) + " |")
    add("| sum of the block branches | " + " | ".join(f"{views[name]['branch_sum_ua']:.2f} uA" for name in names) + " |")
    add("")
    add("| switch or clock, a cycle | " + " | ".join(f"{name} core" for name in names) + " |")
    add("|---|" + "---|" * len(names))
    for switch, label in BUDGET_CHARGES:
        add(f"| {label}: forward / returned | " + " | ".join(
            f"{views[name][switch + '_forward_fc']:.0f} / {views[name][switch + '_returned_fc']:.0f} fC" for name in names) + " |")
    for clock in ("clk1", "clk2"):
        add(f"| {clock}: charge / load's share / excess / crowbar | " + " | ".join(
            " / ".join(f"{views[name][f'{clock}_{part}_fc']:.0f}" for part in ("charge", "load_share", "excess", "crowbar"))
            + " fC" for name in names) + " |")
    add("")
    return out


def changes(by_name):
    """The departures from the published design, each with its reason and cost; run figures where the run has them."""
    def worst(name):
        result = by_name.get(name)
        if not result or result.worst is None:
            return "not measured in this run"
        return f"{figure_text(result.worst.value, result.row.unit)} at {where_text(result.worst.where)}"

    return [
        ("Three stages, not four", "The output with no load stays at 3.0 V or less at 0.75 V, within the devices' "
         "ratings", f"A lower highest output: {worst('unloaded_output')} unloaded (stress bench)"),
        ("5 MHz clock with 30 pF pumping capacitors", "The 5 uA load, with less switching loss than a faster clock",
         "About 100 mV of load loss at 5 uA (plan budget), and 15,015 um2 of MIM a stage"),
        ("Stage NMOS in isolated p-wells over deep n-well, each p-well held at its stage's lower node",
         "No body effect on the switches, no forward junction while the pump starts, and every device within its "
         "1.8 V rating", f"Deep n-well area and five small well-select NMOS a stage; the forward body bias is still "
         f"{worst('body_bias')} while the pump starts (stress bench)"),
        ("Kill clocks that turn each transfer switch off one driver stage before its phase ends",
         "Without them a switch still conducts while the clock below it falls, and charge returns to the stage below",
         "A 1.25 pF capacitor and a refresh device a stage, and a kill buffer and final stage for each phase"),
        ("The output switch's gate on its own clock (clk4) with a set load (MB4)",
         "The output switch stays off through both dead times, and its gate drive does not creep over thousands of "
         "cycles", "A driver whose pull-down pair is gated by the pre-drivers' bootstrapped nodes (pu1, pd2), a 2 pF "
         "capacitor and about 0.9 uA (the clk4 driver's PMOS, charge budget bench)"),
        ("The last stage's gate driver fed from a cross-coupled pair on the output (n5, n6)",
         "The last switch keeps about twice the supply of gate drive at slow_cold",
         "Two 1 pF capacitors and about 3 uA of input current (plan budget)"),
        ("Clock generator and drivers on chip at the supply, with the final clock stages' gates bootstrapped beyond "
         "the rails", "They are counted in the efficiency, and near the lvt threshold a final stage whose gates swing "
         "only the supply can't carry the pump's current at slow_cold",
         f"Four MIM capacitors of 0.15 to 1 pF and 38 devices in each phase's pre-driver; the whole input current is "
         f"{worst('input_current')} and the efficiency {worst('efficiency')}"),
        ("30 pF output capacitor on chip", "At most 30 mV of ripple with the 20 pF sensor",
         f"15,015 um2 of MIM; the ripple is {worst('ripple')}"),
    ]


def check():
    """The inputs that the sweeps can't make: the sign-off run, its record, the core's drawing."""
    check_signoff_run()
    if not GDS.exists():
        raise DatasheetError(f"{GDS.relative_to(ROOT)} is missing: run make layout")
    if not (ROOT / "doc" / "layout.png").exists():
        raise DatasheetError("doc/layout.png is missing: run make layout-png")
    core_size()
    print("datasheet inputs: the sign-off run, its record and the drawn core are there")


def main(argv):
    try:
        if argv[1:] == ["--check"]:
            check()
        elif len(argv) == 1:
            write()
        else:
            print("usage: python3 -m lepvo.datasheet [--check]", file=sys.stderr)
            return 2
    except DatasheetError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Decks that the command benches write and run, on the netlists that signoff gives them."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PUMP_BENCH = ROOT / "benches" / "pump.sp"
TOP_CELL = ROOT / "cells" / "lepvo.spice"


class DeckError(Exception):
    """A deck that can't be written or a simulation that failed."""


@dataclass
class Signoff:
    """What signoff hands a command bench: the corner, the model header and the cells' netlist."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    seed: str

    @classmethod
    def from_environment(cls, environ=os.environ):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise DeckError(f"not run by signoff: {', '.join(missing)} not set")
        paths = [Path(environ[key]) for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
        for path in paths[1:]:
            if not path.is_file():
                raise DeckError(f"{path} is missing")
        return cls(paths[0], paths[1], paths[2], environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                   float(environ["SIGNOFF_TEMP"]), environ.get("SIGNOFF_SEED", ""))

    def netlist_text(self):
        return self.netlist.read_text()


def subckt(text, name):
    """The text of one subcircuit, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise DeckError(f"no subcircuit {name}")
    return match.group(0)


def ports(text, name):
    line = subckt(text, name).splitlines()[0]
    return line.split()[2:]


def with_ports(text, name, new_name, extra):
    """A copy of a subcircuit under a new name, with inner nets brought out as extra ports."""
    body = subckt(text, name)
    first, rest = body.split("\n", 1)
    for net in extra:
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", rest):
            raise DeckError(f"{name} has no net {net}")
    return f".subckt {new_name} {' '.join(first.split()[2:] + list(extra))}\n{rest}"


def pump_deck(signoff, vdd, iload=5e-6, saves=("v(out)", "v(vin)", "i(vin)"), tstop=30e-6, netlist_text=None,
              raw="pump.raw"):
    """The pump bench's own deck, on signoff's models and netlist, at a supply and load current.

    The circuit, sources and load are those of benches/pump.sp: only the includes, the parameters,
    the saved vectors and the raw file's name change."""
    bench = PUMP_BENCH.read_text()
    lines = bench.splitlines()
    out = [lines[0], f".include {signoff.header}"]
    netlist_text = signoff.netlist_text() if netlist_text is None else netlist_text
    out += [netlist_text, TOP_CELL.read_text()]
    seen = {"include": False, "param": False, "save": False, "write": False, "tran": False}
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            seen["include"] = True
            continue
        if word == ".param" and "vdd" in line:
            seen["param"] = True
            out.append(f".param vdd={vdd:.6g} iload={iload:.6g}")
            continue
        if word == "save":
            seen["save"] = True
            out.append("save " + " ".join(saves))
            continue
        if word == "write":
            seen["write"] = True
            out.append(f"write {raw}")
            continue
        if word == "tran":
            seen["tran"] = True
            fields = line.split()
            fields[2] = f"{tstop:.6g}"
            out.append(" ".join(fields))
            continue
        out.append(line)
    lost = [key for key, found in seen.items() if not found]
    if lost:
        raise DeckError(f"{PUMP_BENCH.name} has no {', '.join(lost)} line to set")
    if "{iload}" not in bench:
        raise DeckError(f"{PUMP_BENCH.name}'s sink does not take iload")
    return "\n".join(out) + "\n"


def run(deck_text, folder, name):
    """Write a deck into folder and run ngspice on it; its log is NAME.log. Fails on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line.lower()
              or "could not find a valid modelname" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise DeckError(f"ngspice failed on {deck}: {detail}")
    return text


def printed(text, names):
    """Values that a deck printed as 'name = number', each exactly once; a missing one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            raise DeckError(f"{name} printed {len(found)} times, not once")
        values[name] = float(found[0])
    return values

"""Flattening a SPICE netlist down to the kit's devices, for checks across every device terminal."""

import re
from dataclasses import dataclass
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
ROLES = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"), "diode": ("a", "c"), "cap": ("c0", "c1")}


class NetlistError(Exception):
    """A netlist that can't be read or flattened."""


@dataclass
class Device:
    name: str
    model: str
    kind: str
    nodes: dict


def kind_of(model):
    model = model.lower()
    if model == "junction":
        return "diode"
    if not model.startswith(KIT_PREFIX):
        return None
    if "nfet" in model:
        return "nmos"
    if "pfet" in model:
        return "pmos"
    if "diode" in model:
        return "diode"
    if "cap" in model:
        return "cap"
    return "other"


def logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s+(\$\s|;).*", "", raw.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(paths):
    """Return (subcircuits, top instances). A subcircuit is (ports, instances); an instance is (name, nodes, model)."""
    subcircuits, top, current = {}, [], None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        control = False
        for line in logical_lines(path.read_text(errors="replace")):
            words = re.sub(r"\s*=\s*", "=", line).split()
            first = words[0].lower()
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            if control:
                continue
            if first == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: '{line}': a subcircuit with no name")
                current = words[1].lower()
                subcircuits.setdefault(current, ([word.lower() for word in words[2:] if "=" not in word], []))
            elif first == ".ends":
                current = None
            elif first.startswith("cj") and len(words) >= 3:
                # a junction drawn as its capacitance alone, anode first
                (subcircuits[current][1] if current else top).append((first, [words[1].lower(), words[2].lower()], "junction"))
            elif first[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise NetlistError(f"{path}: '{line}': an instance with no model")
                entry = (first, nodes[:-1], nodes[-1])
                (subcircuits[current][1] if current else top).append(entry)
    return subcircuits, top


def flatten(parsed):
    """Every kit device under the top instances, with its nodes named as ngspice names them."""
    subcircuits, top = parsed
    devices = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError("the hierarchy is deeper than 20 levels")
        for name, nodes, model in instances:
            full = [mapping.get(node, node if node in ("0", "gnd") or not prefix else f"{prefix}{node}") for node in nodes]
            kind = kind_of(model)
            if kind is not None:
                roles = ROLES.get(kind)
                if roles is None or len(roles) != len(full):
                    continue
                devices.append(Device(f"{prefix}{name}", model, kind, dict(zip(roles, full))))
                continue
            if model not in subcircuits:
                raise NetlistError(f"{prefix}{name}: no subcircuit {model}")
            ports, body = subcircuits[model]
            if len(ports) != len(full):
                raise NetlistError(f"{prefix}{name}: {len(full)} nodes for the {len(ports)} ports of {model}")
            walk(body, f"{prefix}{name}.", dict(zip(ports, full)), depth + 1)

    walk(top, "", {}, 0)
    if not any(device.kind in ("nmos", "pmos") for device in devices):
        raise NetlistError("no MOS under the top instances")
    return devices

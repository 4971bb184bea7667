"""Netlist statistics"""

import re
from pathlib import Path

from arkspread.measure import MeasureError

MOSFET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(paths):
    """Subcircuit bodies by lower-case name, from SPICE files."""
    bodies = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        current = None
        for line in _logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MeasureError(f"{path}: .subckt without a name")
                current = words[1].lower()
                bodies[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None:
                bodies[current].append(words)
    return bodies


def instance_of(words):
    """Model name and multiplier of an X line."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise MeasureError(f"instance {words[0]} names no subcircuit")
    multiplier = 1.0
    for word in words[1:]:
        if word.lower().startswith("m="):
            try:
                multiplier = float(word[2:])
            except ValueError:
                raise MeasureError(f"instance {words[0]} has an unreadable m: {word}") from None
    return names[-1].lower(), multiplier


def mosfets(bodies, top):
    """MOSFET instances and devices (instances times m) in subcircuit top, flattened."""
    memo = {}

    def count(name, stack):
        if name in memo:
            return memo[name]
        if name not in bodies:
            raise MeasureError(f"subcircuit {name} is not defined")
        if name in stack:
            raise MeasureError(f"subcircuit {name} instantiates itself")
        instances = devices = 0.0
        for words in bodies[name]:
            if not words[0].lower().startswith("x"):
                continue
            model, multiplier = instance_of(words)
            if MOSFET_MODEL.match(model):
                instances += 1
                devices += multiplier
            elif model in bodies:
                inner_instances, inner_devices = count(model, stack | {name})
                instances += inner_instances
                devices += multiplier * inner_devices
            elif not model.startswith("sky130_fd_pr__"):
                raise MeasureError(f"{name} instantiates {model}, which is not defined")
        memo[name] = (instances, devices)
        return memo[name]

    instances, devices = count(top.lower(), frozenset())
    return int(instances), int(round(devices))

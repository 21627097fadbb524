"""Parameters of a SPICE deck, read the way the benches and their post scripts share them."""

import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def parameters(path, seen=None):
    """{name: value} of the plain numeric .param lines of the deck and of every file that it includes."""
    path = Path(path)
    seen = seen if seen is not None else set()
    if path in seen:
        return {}
    seen.add(path)
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        include = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if include:
            other = path.parent / include[1]
            if other.exists() and "libs.tech" not in str(other):
                found.update(parameters(other, seen))
            continue
        for name, value in re.findall(r"(?i)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*(?:\$.*)?$", line):
            try:
                found[name.lower()] = number(value.strip("{}"))
            except ValueError:
                pass
    return found


def netlist(folder):
    """Which netlist a signoff sim run folder simulated, from the cell headers of its cells.spice."""
    text = (Path(folder) / "cells.spice").read_text(errors="replace")
    headers = re.findall(r"(?m)^\* (\w+)(, extracted by [^\n]*)?\n(?:\*[^\n]*\n)*\.subckt \1\b", text)
    if not headers:
        raise ValueError(f"no cell headers in {folder}/cells.spice")
    extracted = [cell for cell, how in headers if how]
    if extracted:
        return f"extracted layout of {', '.join(extracted)}, schematics of the other cells"
    return "schematics of every cell"

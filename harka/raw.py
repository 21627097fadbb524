"""Reader of ngspice raw files, binary and ASCII."""

import dataclasses
import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclasses.dataclass
class Plot:
    title: str
    name: str
    complex: bool
    names: list
    data: np.ndarray  # one row per variable
    kinds: list = dataclasses.field(default_factory=list)  # voltage, current, time, frequency

    def __getitem__(self, name):
        return self.data[self.index(name)]

    def index(self, name):
        try:
            return [known.lower() for known in self.names].index(name.lower())
        except ValueError:
            raise RawError(f"no vector {name!r} in plot {self.name!r}") from None

    @property
    def scale(self):
        return self.data[0]


def read(path):
    """Every plot of the file, in order."""
    blob = Path(path).read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        if not blob[offset:].strip():
            break
        plot, offset = _plot(blob, offset, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots


def last(path, kind=None):
    """The last plot, or the last whose name starts with kind (for example 'Transient')."""
    plots = [plot for plot in read(path) if kind is None or plot.name.lower().startswith(kind.lower())]
    if not plots:
        raise RawError(f"{path}: no {kind} plot")
    return plots[-1]


def _plot(blob, offset, path):
    header = {}
    names, kinds = [], []
    position = offset
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list ends early")
                words = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: bad variable line {words}")
                names.append(words[1])
                kinds.append(words[2].lower())
            continue
        if key in ("binary", "values"):
            break
        if key:
            header[key] = value.strip()
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no variable or point count") from None
    if len(names) != count or count == 0:
        raise RawError(f"{path}: {len(names)} variables listed, {count} announced")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1
    if key == "binary":
        size = points * count * width * 8
        if len(blob) - position < size:
            raise RawError(f"{path}: truncated, {len(blob) - position} of {size} data bytes")
        values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=position)
        position += size
        values = values.reshape(points, count, width)
        data = values[..., 0] + 1j * values[..., 1] if is_complex else values[..., 0].copy()
    else:
        data, position = _ascii(blob, position, points, count, is_complex, path)
    return Plot(header.get("title", ""), header.get("plotname", ""), is_complex, names, data.T, kinds), position


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _ascii(blob, position, points, count, is_complex, path):
    data = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = blob[position:].decode("latin-1").split("\n")
    row = 0
    for point in range(points):
        for variable in range(count):
            while row < len(lines) and not lines[row].strip():
                row += 1
            if row >= len(lines):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            words = lines[row].split()
            row += 1
            text = words[-1]
            if variable == 0 and (len(words) < 2 or int(words[0]) != point):
                raise RawError(f"{path}: point {point} is garbled: {lines[row - 1]!r}")
            if is_complex:
                parts = text.split(",")
                if len(parts) != 2 or not all(re.fullmatch(_NUMBER, part) for part in parts):
                    raise RawError(f"{path}: bad complex value {text!r}")
                data[point, variable] = complex(float(parts[0]), float(parts[1]))
            else:
                if not re.fullmatch(_NUMBER, text):
                    raise RawError(f"{path}: bad value {text!r}")
                data[point, variable] = float(text)
    consumed = sum(len(line) + 1 for line in lines[:row])
    return data, position + consumed

"""Writes the raw files in tests/cases that the measurement tests read. pytest runs it first, from tests/conftest.py."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import rawfile  # noqa: E402

F0 = 28e9
HERE = Path(__file__).resolve().parent


def sine_case(name, binary):
    """A differential node: 0.4 V peak at 30 deg across a 100 ohm load with uneven time steps."""
    time = np.cumsum(np.r_[0, 0.4e-12 + 0.3e-12 * (np.arange(1199) % 3)])
    w = 2 * math.pi * F0
    volts = 0.4 * np.cos(w * time + math.radians(30))
    current = volts / 100
    names = ["time", "v(xdut.main_c_p)", "v(xdut.main_c_n)", "i(v.xdut.v_main_c_p)", "i(v.xdut.v_main_c_n)"]
    kinds = ["time", "voltage", "voltage", "current", "current"]
    # Probes carry the current into the device, so a load current out of the p side reads negative there.
    columns = [time, 0.85 + volts / 2, 0.85 - volts / 2, 0.01 - current, 0.01 + current]
    rawfile.write(HERE / name, names, kinds, columns, binary=binary)


def main():
    sine_case("sine_binary.raw", True)
    sine_case("sine_ascii.raw", False)
    whole = (HERE / "sine_binary.raw").read_bytes()
    (HERE / "truncated.raw").write_bytes(whole[: len(whole) - 1000])


if __name__ == "__main__":
    main()

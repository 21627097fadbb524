"""Gain, band edges and stability from the sp bench, and its Touchstone file."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import raw

NAMES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")


def read(path):
    plot = raw.last(path, "s")
    frequency = plot.scale.real
    return frequency, {name: plot[name] for name in NAMES}


def stability(s):
    """Rollett K and the magnitude of the determinant, at each frequency."""
    delta = s["s_1_1"] * s["s_2_2"] - s["s_1_2"] * s["s_2_1"]
    product = np.abs(s["s_1_2"] * s["s_2_1"])
    k = (1 - np.abs(s["s_1_1"]) ** 2 - np.abs(s["s_2_2"]) ** 2 + np.abs(delta) ** 2) / (2 * np.maximum(product, 1e-30))
    return k, np.abs(delta)


def band_edges(frequency, gain_db, centre):
    """Frequencies where S21 falls 3 dB below its value at centre, below and above it. Where it never does inside
    the sweep, the sweep's own end is given, which bounds the edge."""
    peak = float(np.interp(centre, frequency, gain_db))
    inside = np.flatnonzero(frequency <= centre)
    low = frequency[0]
    for index in inside[::-1]:
        if gain_db[index] < peak - 3:
            share = (peak - 3 - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
            low = frequency[index] + share * (frequency[index + 1] - frequency[index])
            break
    high = frequency[-1]
    for index in np.flatnonzero(frequency >= centre):
        if gain_db[index] < peak - 3:
            share = (gain_db[index - 1] - peak + 3) / (gain_db[index - 1] - gain_db[index])
            high = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            break
    return low, high


def touchstone(path, frequency, s):
    lines = ["! harka S-parameters, quiescent bias, written by harka.sparams from the sp bench", "# GHz S RI R 50"]
    for index, f in enumerate(frequency):
        values = [s[name][index] for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
        lines.append(f"{f / 1e9:.6g} " + " ".join(f"{value.real:.6e} {value.imag:.6e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def analyse(folder):
    folder = Path(folder)
    frequency, quiescent = read(folder / "sp_quiescent.raw")
    _, class_ab = read(folder / "sp_class_ab.raw")
    gain = 20 * np.log10(np.abs(quiescent["s_2_1"]))
    band = (frequency >= 26e9) & (frequency <= 30e9)
    if not band.any():
        raise ValueError("the sweep does not cover 26 to 30 GHz")
    k_q, delta_q = stability(quiescent)
    k_ab, delta_ab = stability(class_ab)
    low, high = band_edges(frequency, gain, 28e9)
    figures = {
        "s21_min_db": float(gain[band].min()),
        "s21_28ghz_db": float(np.interp(28e9, frequency, gain)),
        "s11_28ghz_db": float(np.interp(28e9, frequency, 20 * np.log10(np.abs(quiescent["s_1_1"])))),
        "s21_class_ab_28ghz_db": float(np.interp(28e9, frequency, 20 * np.log10(np.abs(class_ab["s_2_1"])))),
        "k_min": float(min(k_q.min(), k_ab.min())),
        "delta_max": float(max(delta_q.max(), delta_ab.max())),
        "f3db_low_ghz": low / 1e9,
        "f3db_high_ghz": high / 1e9,
    }
    return figures, frequency, quiescent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.sparams", description="figures of the sp bench")
    parser.add_argument("folder", help="run folder with sp_quiescent.raw and sp_class_ab.raw")
    parser.add_argument("--s2p", help="also write the quiescent S-parameters to this Touchstone file")
    args = parser.parse_args(argv)
    try:
        figures, frequency, quiescent = analyse(args.folder)
        if args.s2p:
            touchstone(args.s2p, frequency, quiescent)
    except (OSError, raw.RawError, ValueError) as error:
        print(f"harka.sparams: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the two-tone envelope bench: Aux base lag behind the envelope, and gain on the rising against the
falling envelope at the same amplitude."""

import math
import sys
from pathlib import Path

import numpy as np

from . import cli, deck, fund, raw

POINTS_PER_PERIOD = 32
LOW_LEVELS = (0.2, 0.25, 0.3, 0.35)
HIGH_LEVELS = (0.5, 0.6, 0.7, 0.8, 0.9)


def uniform(time, signal, f0, start, stop):
    """signal on a grid of POINTS_PER_PERIOD points a period of f0, from start to stop."""
    step = 1.0 / (f0 * POINTS_PER_PERIOD)
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, signal)


def period_average(values):
    """Running mean over one period, centred, on a POINTS_PER_PERIOD grid; the ends are left as nan."""
    kernel = np.ones(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    smooth = np.convolve(values, kernel, mode="same")
    half = POINTS_PER_PERIOD // 2
    smooth[:half] = np.nan
    smooth[-half:] = np.nan
    return smooth


def magnitude(grid, values, f0):
    """Amplitude of the f0 part of values, over a running period."""
    mixed = values * np.exp(-2j * math.pi * f0 * grid)
    return 2 * np.abs(period_average(mixed.real) + 1j * period_average(mixed.imag))


def level_times(level, beat_start, spacing):
    """Times in one beat at which the relative input envelope |sin(pi spacing t)| equals level: rising, falling."""
    offset = math.asin(level) / (math.pi * spacing)
    return beat_start + offset, beat_start + 1 / spacing - offset


def gain_differences(grid, output, beats, spacing, delay, levels):
    """Gain on the rising envelope over gain on the falling one at the same input level, dB, one per beat and
    level, with the output read delay later than the input."""
    differences = []
    for beat_start in beats:
        for level in levels:
            rising, falling = level_times(level, beat_start, spacing)
            up = np.interp(rising + delay, grid, output)
            down = np.interp(falling + delay, grid, output)
            differences.append(20 * math.log10(up / down))
    return np.array(differences)


def path_delay(grid, output, beats, spacing, longest=300e-12):
    """Delay of the output envelope that makes the low levels, where the Aux paths are off, show no difference
    between rising and falling envelope."""
    candidates = np.arange(0.0, longest, 0.5e-12)
    errors = [np.mean(np.abs(gain_differences(grid, output, beats, spacing, delay, LOW_LEVELS))) for delay in candidates]
    best = int(np.argmin(errors))
    if best == len(candidates) - 1:
        raise ValueError("no output delay up to 300 ps matches the rising and falling envelope")
    return float(candidates[best])


def centre_lag(grid, bias, beats, spacing, delay):
    """Lag of a bias node behind the envelope (delayed by delay), from the peak of their cross-correlation over the
    beats, searched within 0.4 of a beat either way."""
    first, last = beats[0], beats[-1] + 1 / spacing
    inside = (grid >= first) & (grid < last) & np.isfinite(bias)
    times, values = grid[inside], bias[inside]
    if not np.ptp(values) >= 1e-3:
        raise ValueError(f"the bias node moves only {1e3 * np.ptp(values):.3g} mV over the beats")
    values = values - np.mean(values)
    step = times[1] - times[0]
    candidates = np.arange(-0.4 / spacing, 0.4 / spacing, step)
    scores = []
    for lag in candidates:
        envelope = np.abs(np.sin(math.pi * spacing * (times - first - delay - lag)))
        scores.append(np.sum(values * (envelope - np.mean(envelope))))
    return [float(candidates[int(np.argmax(scores))])]


def analyse(folder, deck_path):
    params = deck.parameters(deck_path)
    f0, spacing, wake = params["f0"], params["spacing"], params["t_wake"]
    count = int(round(params["beats"]))
    if count < 2:
        raise ValueError("the bench needs at least two beats, the first of which is not read")
    plot = raw.last(Path(folder) / "envelope.raw", "transient")
    time = plot.scale.real
    stop = time[-1]
    if stop < wake + count / spacing + 300e-12:
        raise ValueError("the run ends before the last beat can be read")
    grid, output = uniform(time, fund._find(plot, "voltage", "rfout"), f0, wake, stop)
    output = magnitude(grid, output, f0)
    beats = [wake + index / spacing for index in range(1, count)]
    delay = path_delay(grid, output, beats, spacing)
    differences = gain_differences(grid, output, beats, spacing, delay, HIGH_LEVELS)
    lags = []
    for node in ("ct_aux1", "ct_aux2"):
        _, bias = uniform(time, fund._find(plot, "voltage", node), f0, wake, stop)
        lags += centre_lag(grid, period_average(bias), beats, spacing, delay)
    return {
        "env_lag_ns": max(abs(lag) for lag in lags) * 1e9,
        "env_gain_diff_db": float(np.max(np.abs(differences))),
        "env_delay_ps": delay * 1e12,
    }


def main(argv=None):
    return cli.figures_main(argv, "python -m harka.envelope", "figures of the envelope bench", "run folder with envelope.raw", analyse)


if __name__ == "__main__":
    sys.exit(main())

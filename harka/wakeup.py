"""Wake-up time: from the enable edge until the output stays within 0.5 dB of its settled level."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import deck, fund, raw


def envelope(plot, f0):
    """(period end times, fundamental amplitude at the output over each whole period)."""
    time = plot.scale.real
    output = fund._find(plot, "voltage", "rfout")
    period = 1.0 / f0
    starts = np.arange(time[0], time[-1] - period * 1.0001, period)
    return starts + period, np.array([abs(fund.phasor(time, output, f0, start, 1)) for start in starts])


def wake_time(ends, amplitude, enable, settle_window, tolerance_db=0.5):
    """Seconds from enable to the last period outside tolerance of the level averaged over the final window."""
    final = ends > ends[-1] - settle_window
    settled = float(np.mean(amplitude[final]))
    if settled <= 0:
        raise ValueError("no output at the end of the run")
    error = np.abs(20 * np.log10(np.maximum(amplitude, 1e-30) / settled))
    halves = np.array_split(amplitude[final], 2)
    if abs(20 * math.log10(np.mean(halves[1]) / np.mean(halves[0]))) > 0.1:
        raise ValueError("the output still drifts at the end of the run")
    outside = np.flatnonzero(error > tolerance_db)
    if outside.size and ends[outside[-1]] > ends[-1] - settle_window:
        raise ValueError("the output has not settled by the end of the run")
    last = ends[outside[-1]] if outside.size else ends[0]
    return max(last - enable, 0.0), settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.wakeup", description="wake-up time of the wakeup bench")
    parser.add_argument("folder", help="run folder with wakeup.raw, wakeup_bo.raw and wakeup_above.raw")
    parser.add_argument("--deck", help="the deck that was run (default: FOLDER/run.sp)")
    args = parser.parse_args(argv)
    try:
        params = deck.parameters(args.deck or Path(args.folder) / "run.sp")
        # the deck's log names the back-off input; 99 dBm stands for a corner that the table lacks
        log = (Path(args.folder) / "run.log").read_text(errors="replace")
        levels = re.findall(r"(?m)^wake_pin_bo_dbm\s*=\s*(\S+)", log)
        if not levels or float(levels[-1]) > 30:
            raise ValueError("the run names no back-off input of a locked corner (benches/backoff_inputs.spice)")
        enable = params["t_enable"] + 0.05e-9
        results = {}
        for name, file in (("wake_ns", "wakeup.raw"), ("wake_bo_at_ns", "wakeup_bo.raw"), ("wake_bo_above_ns", "wakeup_above.raw")):
            plot = raw.last(Path(args.folder) / file, "transient")
            ends, amplitude = envelope(plot, params["f0"])
            results[name] = wake_time(ends, amplitude, enable, 4e-9)
    except (OSError, KeyError, raw.RawError, ValueError) as error:
        print(f"harka.wakeup: {error}", file=sys.stderr)
        return 1
    print(f"wake_ns = {results['wake_ns'][0] * 1e9:.4g}")
    print(f"vout_settled_mv = {results['wake_ns'][1] * 1e3:.4g}")
    print(f"wake_bo_at_ns = {results['wake_bo_at_ns'][0] * 1e9:.4g}")
    print(f"vout_bo_settled_mv = {results['wake_bo_at_ns'][1] * 1e3:.4g}")
    print(f"wake_bo_above_ns = {results['wake_bo_above_ns'][0] * 1e9:.4g}")
    print(f"vout_bo_above_settled_mv = {results['wake_bo_above_ns'][1] * 1e3:.4g}")
    # the row: the worse of the back-off input and bo_above dB over it
    print(f"wake_bo_ns = {max(results['wake_bo_at_ns'][0], results['wake_bo_above_ns'][0]) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Aux turn-on input against Main's own 1 dB input, from the turn_on bench."""

import sys
from pathlib import Path

import numpy as np

from . import cli, deck, fund, raw, sweep


def turn_on_input(pin, current, share=0.1):
    """Input at which current first reaches share of its value at the top of the sweep, or None."""
    top = current[-1]
    if top <= 0:
        return None
    return sweep.crossing(list(pin), list(-np.asarray(current)), -share * top)


def analyse(folder, deck_path):
    params = deck.parameters(deck_path)
    f0, wake, dwell = params["f0"], params["t_wake"], params["t_dwell"]
    periods = sweep.window_periods(params["t_window"], f0)
    plot = raw.last(Path(folder) / "turn_on.raw", "transient")
    time = plot.scale.real
    pin = sweep.levels(params)
    output = fund._find(plot, "voltage", "rfout")
    sense = fund._find(plot, "current", "v_sense_a1")
    pout, current = [], []
    for index in range(len(pin)):
        stop = wake + (index + 1) * dwell
        start = stop - periods / f0
        pout.append(sweep.dbm(abs(fund.phasor(time, output, f0, start, periods)) ** 2 / 100))
        current.append(fund.average(time, sense, start, stop))
    pout, current = np.array(pout), np.array(current)
    gain = pout - pin
    pin_1db = sweep.crossing(list(pin), list(gain), gain[0] - 1)
    if pin_1db is None:
        raise ValueError("Main alone does not reach 1 dB of compression inside the sweep")
    pin_on = turn_on_input(pin, current)
    if pin_on is None:
        raise ValueError("the Aux replica current never rises inside the sweep")
    return {
        "pin_1db_main_dbm": pin_1db,
        "pin_turn_on_dbm": pin_on,
        "turn_on_margin_db": pin_1db - pin_on,
        "aux1_full_ua": current[-1] * 1e6,
    }


def main(argv=None):
    return cli.figures_main(argv, "python -m harka.turn_on", "figures of the turn_on bench", "run folder with turn_on.raw", analyse)


if __name__ == "__main__":
    sys.exit(main())

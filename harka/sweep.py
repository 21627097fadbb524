"""Figures of the 28 GHz power sweep: compression, back-off efficiency, Main load, collector peak and spurs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import deck, fund, raw


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def crossing(xs, ys, level):
    """The first x where y falls to level, interpolated between points, or None."""
    for index in range(1, len(ys)):
        if ys[index] <= level < ys[index - 1]:
            share = (ys[index - 1] - level) / (ys[index - 1] - ys[index])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    return None


def supply_power(plot, start, stop, volts):
    """Average power from the collector and bias rails and the enable pin over a window."""
    time = plot.scale.real
    total = 0.0
    for source, rail in (("vcc", volts["vcc"]), ("vdd", volts["vdd"])):
        total += -rail * fund.average(time, fund._find(plot, "current", source), start, stop)
    enable = fund._find(plot, "voltage", "en") * -fund._find(plot, "current", "ven")
    return total + fund.average(time, enable, start, stop)


def step(plot, start, periods, f0, volts, shunt):
    """Figures of one drive step over whole periods from start."""
    time = plot.scale.real
    stop = start + periods / f0
    source = fund.phasor(time, fund._find(plot, "voltage", "src"), f0, start, periods)
    v_in = fund.phasor(time, fund._find(plot, "voltage", "rfin"), f0, start, periods)
    v_out = fund.phasor(time, fund._find(plot, "voltage", "rfout"), f0, start, periods)
    i_in = (source - v_in) / 50.0
    figures = {
        "p_avail": abs(source) ** 2 / (8 * 50.0),
        "p_in": 0.5 * (v_in * np.conj(i_in)).real,
        "p_out": abs(v_out) ** 2 / (2 * 50.0),
        "p_dc": supply_power(plot, start, stop, volts),
    }
    _, i_main, z_main = fund.load(plot, "main_c", f0, start, periods, shunt)
    aux1 = abs(fund.phasor(time, probe_current(plot, "aux1_c"), f0, start, periods))
    aux2 = abs(fund.phasor(time, probe_current(plot, "aux2_c"), f0, start, periods))
    figures.update(z_main=z_main, i_main=abs(i_main), i_aux1=aux1, i_aux2=aux2)
    return figures


def probe_current(plot, name):
    """Differential current out of a pair of devices, from its two probes."""
    return -(fund._find(plot, "current", f"v_{name}_p") - fund._find(plot, "current", f"v_{name}_n")) / 2


def collector_peak(plot):
    nodes = ["main_c_p", "main_c_n", "a1_p", "a1_n", "a2_p", "a2_n", "drv_main", "drv_aux1", "drv_aux2"]
    return max(float(np.max(fund._find(plot, "voltage", node))) for node in nodes)


def spur(plot, f0, start, stop):
    """Largest line at the output that is not a harmonic of f0, in dBc, over a Hann window."""
    time = plot.scale.real
    count = 4096
    grid = np.linspace(start, stop, count, endpoint=False)
    samples = np.interp(grid, time, fund._find(plot, "voltage", "rfout"))
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count)))
    frequency = np.fft.rfftfreq(count, grid[1] - grid[0])
    resolution = frequency[1]
    carrier = spectrum[np.argmin(abs(frequency - f0))]
    harmonic = np.abs(frequency / f0 - np.round(frequency / f0)) * f0 < 3 * resolution
    others = spectrum[~harmonic & (frequency > 3 * resolution) & (frequency < 4 * f0)]
    if carrier <= 0 or others.size == 0:
        return math.nan
    return 20 * math.log10(max(others.max(), 1e-30) / carrier)


def analyse(folder, deck_path):
    folder = Path(folder)
    params = deck.parameters(deck_path)
    f0, steps = params["f0"], int(params["steps"])
    wake, dwell, window = params["t_wake"], params["t_dwell"], params["t_window"]
    volts = {"vcc": params["vcc"], "vdd": params["vdd"]}
    shunt = params.get("cout_main", 0.0) / 2
    periods = round(window * f0)
    sweep = raw.last(folder / "tran.raw", "transient")
    backoff = raw.last(folder / "tran_bo.raw", "transient")

    rows = [step(sweep, wake + (index + 1) * dwell - window, periods, f0, volts, shunt) for index in range(steps)]
    pin = np.array([dbm(row["p_avail"]) for row in rows])
    pout = np.array([dbm(row["p_out"]) for row in rows])
    gain = pout - pin
    figures = {"gain_low_db": gain[0]}

    pin_1db = crossing(list(pin), list(gain), gain[0] - 1)
    if pin_1db is None:
        figures["op1db_dbm"] = math.nan
    else:
        figures["op1db_dbm"] = float(np.interp(pin_1db, pin, pout))
    top = pin_1db if pin_1db is not None else pin[-1]

    bo = step(backoff, wake + dwell - window, periods, f0, volts, shunt)
    if pin_1db is not None:
        wanted = crossing(list(pin), list(-pout), -(figures["op1db_dbm"] - 6))
        if wanted is None or abs(dbm(bo["p_avail"]) - wanted) > 0.25:
            raise ValueError(f"the back-off step ran at {dbm(bo['p_avail']):.2f} dBm, but the sweep puts 6 dB below OP1dB "
                             f"at {wanted if wanted is None else round(wanted, 2)} dBm")
    figures["pae_bo_pct"] = 100 * (bo["p_out"] - bo["p_in"]) / bo["p_dc"]
    figures["pout_bo_dbm"] = dbm(bo["p_out"])
    figures["pin_bo_dbm"] = dbm(bo["p_avail"])

    reference = bo["z_main"].real
    loads = [row["z_main"].real for row, level in zip(rows, pin) if level <= top]
    loads.append(float(np.interp(top, pin, [row["z_main"].real for row in rows])))
    figures["main_load_dev_pct"] = 100 * max(abs(load - reference) for load in loads) / abs(reference)
    figures["main_load_bo_ohm"] = reference

    aux1 = float(np.interp(top, pin, [row["i_aux1"] for row in rows]))
    aux2 = float(np.interp(top, pin, [row["i_aux2"] for row in rows]))
    figures["aux_ratio"] = aux2 / (2 * aux1) if aux1 > 0 else math.nan

    below = [index for index, level in enumerate(pin) if level <= top]
    figures["gain_dip_db"] = max(max(gain[: index + 1]) - gain[index] for index in below)
    figures["vce_peak_v"] = max(collector_peak(sweep), collector_peak(backoff))
    end = wake + steps * dwell
    figures["spur_dbc"] = spur(sweep, f0, end - dwell + 0.25e-9, end)
    return figures, list(zip(pin, pout, gain, [100 * (r["p_out"] - r["p_in"]) / r["p_dc"] for r in rows],
                              [r["z_main"] for r in rows]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.sweep", description="figures of the tran bench")
    parser.add_argument("folder", help="run folder with tran.raw and tran_bo.raw")
    parser.add_argument("--deck", help="the deck that was run (default: FOLDER/run.sp)")
    parser.add_argument("--table", action="store_true", help="print every step as well")
    args = parser.parse_args(argv)
    try:
        figures, table = analyse(args.folder, args.deck or Path(args.folder) / "run.sp")
    except (OSError, KeyError, raw.RawError, ValueError) as error:
        print(f"harka.sweep: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(f"{'Pin dBm':>8} {'Pout dBm':>9} {'gain dB':>8} {'PAE %':>7} {'Re Zmain':>9} {'Im Zmain':>9}")
        for pin, pout, gain, pae, z in table:
            print(f"{pin:8.2f} {pout:9.2f} {gain:8.2f} {pae:7.2f} {z.real:9.2f} {z.imag:9.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

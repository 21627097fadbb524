"""Figures of the 28 GHz power sweep: compression, back-off efficiency, Main load, Aux currents, settling and peaks."""

import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np

from . import deck, fund, raw

OUTPUT_COLLECTORS = ["main_c_p", "main_c_n", "a1_p", "a1_n", "a2_p", "a2_n"]
DRIVER_COLLECTORS = ["drv_main", "drv_aux1", "drv_aux2"]
COMMON_MODE_PAIRS = [("main_c_p", "main_c_n"), ("a2_p", "a2_n")]
TAPS = [("ct_main", "rep_main"), ("ct_aux1", "rep_a1"), ("ct_aux2", "rep_a2")]


def dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def crossing(xs, ys, level):
    """The first x where y falls to level, interpolated between points, or None."""
    for index in range(1, len(ys)):
        if ys[index] <= level < ys[index - 1]:
            share = (ys[index - 1] - level) / (ys[index - 1] - ys[index])
            return xs[index - 1] + share * (xs[index] - xs[index - 1])
    return None


def window_periods(t_window, f0):
    """Whole periods of f0 that fit in t_window."""
    periods = math.floor(t_window * f0 * (1 + 1e-9))
    if periods < 1:
        raise ValueError(f"a window of {t_window:.3g} s holds no whole period at {f0:.4g} Hz")
    return periods


def levels(params):
    """Available input power of each step: pin_low, then steps from pin_start in pin_step."""
    count = int(round(params["steps"]))
    return np.array([params["pin_low"]] + [params["pin_start"] + k * params["pin_step"] for k in range(count)])


def supply_power(plot, start, stop, volts):
    """Average power from the collector and bias rails and the enable pin over a window."""
    time = plot.scale.real
    total = 0.0
    for source, rail in (("vcc", volts["vcc"]), ("vdd", volts["vdd"])):
        total += -rail * fund.average(time, fund._find(plot, "current", source), start, stop)
    enable = fund._find(plot, "voltage", "en") * -fund._find(plot, "current", "ven")
    return total + fund.average(time, enable, start, stop)


def probe_current(plot, name):
    """Differential current out of a pair of devices, from its two probes."""
    return -(fund._find(plot, "current", f"v_{name}_p") - fund._find(plot, "current", f"v_{name}_n")) / 2


def device_current(plot, probe, node, f0, start, periods, shunt):
    """Fundamental current out of a pair with the current of shunt (F, differential) on its side of the probes
    taken out, so an off pair reads near zero."""
    time = plot.scale.real
    current = fund.phasor(time, probe_current(plot, probe), f0, start, periods)
    voltage = fund.phasor(time, fund._find(plot, "voltage", f"{node}_p") - fund._find(plot, "voltage", f"{node}_n"),
                          f0, start, periods)
    return current + 2j * math.pi * f0 * shunt * voltage


def step(plot, stop, periods, f0, volts, shunts, level):
    """Figures of one drive step over the last whole periods before stop. level is the available input power in
    dBm that the deck set. Reading a phasor between the simulator's points loses a little amplitude (0.09 dB at
    2 ps a point and 28 GHz); every node loses the same, so the RF powers are scaled by what the source lost."""
    time = plot.scale.real
    start = stop - periods / f0
    source = fund.phasor(time, fund._find(plot, "voltage", "src"), f0, start, periods)
    v_in = fund.phasor(time, fund._find(plot, "voltage", "rfin"), f0, start, periods)
    v_out = fund.phasor(time, fund._find(plot, "voltage", "rfout"), f0, start, periods)
    earlier_source = fund.phasor(time, fund._find(plot, "voltage", "src"), f0, start - periods / f0, periods)
    earlier = fund.phasor(time, fund._find(plot, "voltage", "rfout"), f0, start - periods / f0, periods)
    i_in = (source - v_in) / 50.0
    p_avail = abs(source) ** 2 / (8 * 50.0)
    if abs(dbm(p_avail) - level) > 0.25:
        raise ValueError(f"the source ran at {dbm(p_avail):.2f} dBm in the step set to {level:.2f} dBm")
    scale = 1e-3 * 10 ** (level / 10) / p_avail
    figures = {
        "p_avail": p_avail * scale,
        "p_in": 0.5 * (v_in * np.conj(i_in)).real * scale,
        "p_out": abs(v_out) ** 2 / (2 * 50.0) * scale,
        "p_out_earlier": abs(earlier) ** 2 / (2 * 50.0) * 1e-3 * 10 ** (level / 10) / (abs(earlier_source) ** 2 / 400.0),
        "p_dc": supply_power(plot, start, stop, volts),
    }
    keep = (time >= start) & (time <= stop)
    figures["tap_offsets"] = [float(np.mean(fund._find(plot, "voltage", tap)[keep] - fund._find(plot, "voltage", replica)[keep]))
                              for tap, replica in TAPS]
    _, i_main, z_main = fund.load(plot, "main_c", f0, start, periods, shunts["main"])
    figures.update(z_main=z_main, i_main=i_main,
                   i_aux1=device_current(plot, "aux1_c", "a1", f0, start, periods, shunts["aux1"]),
                   i_aux2=device_current(plot, "aux2_c", "a2", f0, start, periods, shunts["aux2"]))
    return figures


def backoff_level(plot):
    """Available power of the back-off step in dBm, which the deck sets from its own sweep and writes with it."""
    values = plot["pin_bo_set"].real
    if np.ptp(values) > 1e-9:
        raise ValueError("the back-off level written by the deck is not one value")
    return float(values[0])


def pae(row):
    return 100 * (row["p_out"] - row["p_in"]) / row["p_dc"]


def settling(row):
    """Change of output power, dB, between the last window of a step and the one before it."""
    return abs(10 * math.log10(row["p_out"] / row["p_out_earlier"]))


def worst_from(values, centre):
    """The value farthest from centre."""
    return max(values, key=lambda value: abs(value - centre))


def aux_balance(rows, share=0.1):
    """Worst magnitude ratio |I_a2| / (2 |I_a1|) and worst phase of I_a2 / I_a1 in degrees, over every step from
    the first at which Aux1 carries share of its current at the last step. (nan, nan) if Aux1 never turns on."""
    top = abs(rows[-1]["i_aux1"])
    if top <= 0:
        return math.nan, math.nan
    first = next(index for index, row in enumerate(rows) if abs(row["i_aux1"]) >= share * top)
    ratios, phases = [], []
    for row in rows[first:]:
        ratios.append(abs(row["i_aux2"]) / (2 * abs(row["i_aux1"])))
        phases.append(math.degrees(cmath.phase(row["i_aux2"] / row["i_aux1"])))
    return worst_from(ratios, 1.0), worst_from(phases, 90.0)


def waveform_extreme(plot, nodes, after, pick):
    time = plot.scale.real
    keep = time >= after
    return float(pick([pick(fund._find(plot, "voltage", node)[keep]) for node in nodes]))


def common_mode_swing(plot, pairs, start, stop):
    """Half the peak-to-peak common-mode voltage of each collector pair, largest of the pairs."""
    time = plot.scale.real
    keep = (time >= start) & (time <= stop)
    swings = []
    for positive, negative in pairs:
        common = (fund._find(plot, "voltage", positive)[keep] + fund._find(plot, "voltage", negative)[keep]) / 2
        swings.append((common.max() - common.min()) / 2)
    return float(max(swings))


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
    f0 = params["f0"]
    wake, dwell = params["t_wake"], params["t_dwell"]
    periods = window_periods(params["t_window"], f0)
    if 2 * periods / f0 > dwell:
        raise ValueError("two windows do not fit in one step")
    volts = {"vcc": params["vcc"], "vdd": params["vdd"]}
    shunts = {"main": params["cout_main"] / 2, "aux1": params["cout_aux1"] / 2, "aux2": params["cout_aux2"] / 2}
    sweep = raw.last(folder / "tran.raw", "transient")
    backoff = raw.last(folder / "tran_bo.raw", "transient")

    pin = levels(params)
    rows = [step(sweep, wake + (index + 1) * dwell, periods, f0, volts, shunts, level) for index, level in enumerate(pin)]
    pout = np.array([dbm(row["p_out"]) for row in rows])
    gain = pout - pin
    figures = {"gain_low_db": gain[0]}

    pin_1db = crossing(list(pin), list(gain), gain[0] - 1)
    figures["op1db_dbm"] = math.nan if pin_1db is None else float(np.interp(pin_1db, pin, pout))
    figures["pin_1db_dbm"] = math.nan if pin_1db is None else pin_1db
    top = pin_1db if pin_1db is not None else pin[-1]

    bo = step(backoff, wake + params["t_dwell_bo"], periods, f0, volts, shunts, backoff_level(backoff))
    if pin_1db is not None:
        wanted = crossing(list(pin), list(-pout), -(figures["op1db_dbm"] - 6))
        if wanted is None or abs(dbm(bo["p_avail"]) - wanted) > 0.25:
            raise ValueError(f"the back-off step ran at {dbm(bo['p_avail']):.2f} dBm, but the sweep puts 6 dB below OP1dB "
                             f"at {wanted if wanted is None else round(wanted, 2)} dBm")
    figures["pae_bo_pct"] = pae(bo)
    figures["pout_bo_dbm"] = dbm(bo["p_out"])
    figures["pin_bo_dbm"] = dbm(bo["p_avail"])

    reference = bo["z_main"].real
    loads = [row["z_main"].real for row, level in zip(rows, pin) if level <= top]
    loads.append(float(np.interp(top, pin, [row["z_main"].real for row in rows])))
    figures["main_load_dev_pct"] = 100 * max(abs(load - reference) for load in loads) / abs(reference)
    figures["main_load_bo_ohm"] = reference
    figures["main_reactance_bo_ohm"] = bo["z_main"].imag

    figures["aux_ratio"], figures["aux_phase_deg"] = aux_balance(rows)

    below = [index for index, level in enumerate(pin) if level < top]
    figures["gain_ripple_db"] = float(max(gain[below]) - min(gain[below])) if below else 0.0
    figures["gain_dip_db"] = max(max(gain[: index + 1]) - gain[index] for index in below) if below else 0.0
    figures["settle_db"] = max(settling(row) for row in rows + [bo])
    figures["trough_min_v"] = min(waveform_extreme(sweep, OUTPUT_COLLECTORS, wake, np.min),
                                  waveform_extreme(backoff, OUTPUT_COLLECTORS, wake, np.min))
    nodes = OUTPUT_COLLECTORS + DRIVER_COLLECTORS
    figures["vce_peak_v"] = max(waveform_extreme(sweep, nodes, 0.0, np.max), waveform_extreme(backoff, nodes, 0.0, np.max))
    end = wake + len(pin) * dwell
    figures["spur_dbc"] = spur(sweep, f0, end - dwell + 0.25e-9, end)
    offsets = [offset for row in rows for offset in row["tap_offsets"]]
    if not all(math.isfinite(offset) for offset in offsets):
        raise ValueError("a centre tap or its replica has no samples in a step's window")
    figures["tap_error_mv"] = 1e3 * max(abs(offset) for offset in offsets)
    figures["cm_swing_mv"] = 1e3 * common_mode_swing(sweep, COMMON_MODE_PAIRS, end - periods / f0, end)
    return figures, [(level, dbm(row["p_out"]), level_gain, pae(row), row["z_main"], settling(row),
                      abs(row["i_aux1"]), abs(row["i_aux2"])) for level, row, level_gain in zip(pin, rows, gain)]


def at_options(text):
    """signoff sim --at options for a sweep given as START:STEP:STOP in dBm."""
    try:
        start, step, stop = (float(part) for part in text.split(":"))
    except ValueError:
        raise ValueError(f"a sweep is START:STEP:STOP, not {text!r}") from None
    if step <= 0 or stop < start + step:
        raise ValueError(f"the sweep {text!r} needs a positive step and at least two levels")
    count = int(math.floor((stop - start) / step + 1e-9))
    return [f"pin_low={start:g}", f"pin_start={start + step:g}", f"pin_step={step:g}", f"steps={count}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.sweep", description="figures of the tran bench")
    parser.add_argument("folder", nargs="?", help="run folder with tran.raw and tran_bo.raw")
    parser.add_argument("--levels", metavar="START:STEP:STOP", help="print the signoff sim --at options of a sweep")
    parser.add_argument("--deck", help="the deck that was run (default: FOLDER/run.sp)")
    parser.add_argument("--table", action="store_true", help="print every step as well")
    args = parser.parse_args(argv)
    if args.levels:
        try:
            print(" ".join(f"--at {option}" for option in at_options(args.levels)))
        except ValueError as error:
            print(f"harka.sweep: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.folder:
        parser.error("a run folder is needed")
    try:
        figures, table = analyse(args.folder, args.deck or Path(args.folder) / "run.sp")
    except (OSError, KeyError, raw.RawError, ValueError) as error:
        print(f"harka.sweep: {error}", file=sys.stderr)
        return 1
    if args.table:
        print(f"netlist: {deck.netlist(args.folder)}")
        print(f"{'Pin dBm':>8} {'Pout dBm':>9} {'gain dB':>8} {'PAE %':>7} {'Re Zmain':>9} {'Im Zmain':>9} "
              f"{'settle dB':>9} {'Ia1 mA':>7} {'Ia2 mA':>7}")
        for pin, pout, gain, efficiency, z, settle, aux1, aux2 in table:
            print(f"{pin:8.2f} {pout:9.2f} {gain:8.2f} {efficiency:7.2f} {z.real:9.2f} {z.imag:9.2f} "
                  f"{settle:9.3f} {aux1 * 1e3:7.2f} {aux2 * 1e3:7.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

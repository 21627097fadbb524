"""Fundamental phasors of transient waveforms, and the load seen at a probed node."""

import argparse
import math
import sys

import numpy as np

from . import raw

POINTS_PER_PERIOD = 64


def phasor(time, signal, f0, start, periods):
    """Complex amplitude X of the f0 part of signal over whole periods from start, so signal ~ Re(X exp(j w t))."""
    if periods < 1 or int(periods) != periods:
        raise ValueError("the window must hold a whole number of periods")
    period = 1.0 / f0
    stop = start + periods * period
    if start < time[0] - 1e-18 or stop > time[-1] + period * 1e-6:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(periods * POINTS_PER_PERIOD)
    grid = start + (np.arange(count) + 0.5) * (periods * period / count)
    samples = np.interp(grid, time, signal)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * f0 * grid))


def average(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule on the simulator's own points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def _find(plot, kind, ending):
    """The one vector of that kind (voltage or current) named ending, at the top or at the end of a hierarchical
    name (xdut.ending). None or several such vectors is an error."""
    found = []
    for index, name in enumerate(plot.names):
        bare = name.lower().replace("#branch", "")
        bare = bare[2:-1] if bare[:2] in ("v(", "i(") and bare.endswith(")") else bare
        if plot.kinds[index] == kind and (bare == ending or bare.endswith("." + ending)):
            found.append(index)
    if not found:
        raise raw.RawError(f"no {kind} named {ending!r} in the file; it holds {', '.join(plot.names[:12])}")
    if len(found) > 1:
        raise raw.RawError(f"{len(found)} {kind} vectors end in {ending!r}: {', '.join(plot.names[i] for i in found)}")
    return plot.data[found[0]].real


def node_waves(plot, node):
    """(voltage, current out of the device) at a node: single-ended from v(NODE) and the probe v_NODE, or
    differential from the _p and _n halves, whose current is half the difference of the two probes. A probe's
    positive terminal is on the load side, so its current flows into the device."""
    node = node.lower()
    try:
        v_p, v_n = _find(plot, "voltage", f"{node}_p"), _find(plot, "voltage", f"{node}_n")
    except raw.RawError:
        return _find(plot, "voltage", node), -_find(plot, "current", f"v_{node}")
    i_p, i_n = _find(plot, "current", f"v_{node}_p"), _find(plot, "current", f"v_{node}_n")
    return v_p - v_n, -(i_p - i_n) / 2


def load(plot, node, f0, start=None, periods=None, shunt=0.0):
    """(V, I, Z) at the node. shunt is capacitance that the probes leave on the device side, added back to the admittance."""
    time = plot.scale.real
    voltage, current = node_waves(plot, node)
    if periods is None:
        periods = math.floor((time[-1] - time[0]) * f0 * 0.25)
        if periods < 1:
            raise ValueError("the run is shorter than four periods")
    if start is None:
        start = time[-1] - periods / f0
    v = phasor(time, voltage, f0, start, periods)
    i = phasor(time, current, f0, start, periods)
    if abs(v) == 0 or abs(i) == 0:
        raise ValueError(f"no {f0:g} Hz signal at {node}")
    admittance = i / v + 2j * math.pi * f0 * shunt
    return v, i, 1.0 / admittance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.fund", description="fundamental voltage, current and impedance at a probed node")
    parser.add_argument("raw", help="ngspice raw file with a transient")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--node", required=True, help="node name; NODE_p and NODE_n make it differential")
    parser.add_argument("--start", type=float, help="window start in s (default: the last quarter of the run)")
    parser.add_argument("--periods", type=int, help="whole periods in the window")
    parser.add_argument("--shunt-ff", type=float, default=0.0, help="capacitance on the device side of the probes, fF")
    args = parser.parse_args(argv)
    try:
        plot = raw.last(args.raw, "transient")
        v, i, z = load(plot, args.node, args.f0, args.start, args.periods, args.shunt_ff * 1e-15)
    except (OSError, raw.RawError, ValueError) as error:
        print(f"harka.fund: {error}", file=sys.stderr)
        return 1
    print(f"node {args.node} at {args.f0 / 1e9:g} GHz")
    print(f"v = {abs(v):.6g} V peak, phase {math.degrees(np.angle(v)):.2f} deg")
    print(f"i = {abs(i) * 1e3:.6g} mA peak, phase {math.degrees(np.angle(i)):.2f} deg")
    print(f"z = {z.real:.4g} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.4g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())

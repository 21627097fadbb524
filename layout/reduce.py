"""Extracted core with its floating conductors taken out, for the models configuration.

Magic's capacitance extraction of the path cores holds nets that connect to no device and no port (29 in
path_1x, 58 in path_2x, beside the ends of the rppd segments). signoff ties each to ground through 1e15 ohm, and
those near-singular nodes made ngspice's Sparse solver spend most of a whole-amplifier transient refactoring.
A net that carries only capacitors is eliminated exactly (Kron reduction of the capacitance matrix), so the
coupling that it gave between the other nets is kept, and the netlist is otherwise Magic's, line for line.

Writes OUTPUT from signoff's extraction (signoff extract CONFIG CELL). The output is a generated file.
"""

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

ELEMENT = re.compile(r"^(?P<name>C\S*)\s+(?P<a>\S+)\s+(?P<b>\S+)\s+(?P<value>\S+)\s*$", re.I)
FLOAT_TIE = re.compile(r"^Rfloat\S*\s", re.I)


def nodes_of(line):
    """Nodes of a device line: every plain field between the name and the model or value."""
    return [field for field in line.split()[1:] if "=" not in field][:-1]


def reduce(text):
    lines = text.rstrip("\n").split("\n")
    header = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    ports = lines[header].split()[2:]
    live = set(ports) | {"0"}
    kept, capacitors = [], []
    for line in lines[header + 1:]:
        if not line.strip() or line.startswith("*") or line.lower().startswith(".ends"):
            continue
        if FLOAT_TIE.match(line):
            continue
        match = ELEMENT.match(line)
        if match:
            capacitors.append((match["a"], match["b"], float(match["value"])))
            continue
        live.update(nodes_of(line))
        kept.append(line)

    if not capacitors:
        raise ValueError("the extraction holds no capacitors")

    names = sorted({node for a, b, _ in capacitors for node in (a, b)} | live)
    index = {name: number for number, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, value in capacitors:
        i, j = index[a], index[b]
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    inner = [index[name] for name in names if name not in live]
    outer = [index[name] for name in names if name in live]
    reduced = matrix[np.ix_(outer, outer)]
    if inner:
        reduced = reduced - matrix[np.ix_(outer, inner)] @ np.linalg.solve(
            matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, outer)])

    outer_names = [names[i] for i in outer]
    couplings = []
    for i in range(len(outer_names)):
        for j in range(i + 1, len(outer_names)):
            value = -reduced[i, j]
            if value > 1e-21:
                couplings.append((outer_names[i], outer_names[j], value))
    floating = len(inner)
    total_in = sum(value for _, _, value in capacitors)
    total_out = sum(value for _, _, value in couplings)

    out = [lines[0] + ", floating conductors eliminated by layout/reduce.py (generated)", lines[header]]
    out += kept
    out += [f"Cw{number} {a} {b} {value:.6g}" for number, (a, b, value) in enumerate(couplings)]
    out.append(lines[-1] if lines[-1].lower().startswith(".ends") else ".ends")
    return "\n".join(out) + "\n", floating, total_in, total_out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/reduce.py", description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="signoff's extraction of one cell")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        try:
            text, floating, total_in, total_out = reduce(handle.read())
        except (ValueError, StopIteration, np.linalg.LinAlgError) as error:
            print(f"layout/reduce.py: {args.extracted}: {error}", file=sys.stderr)
            return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{args.output}: {floating} floating nets eliminated, {total_out * 1e15:.1f} fF of "
          f"{total_in * 1e15:.1f} fF left as capacitors between live nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Searches the splitter's winding and capacitor values for a 1:1:2 split with Aux1 at -90 deg, by Nelder-Mead
over ngspice AC runs at 28 GHz. The ports are loaded by the path inputs, as series R and C at 28 GHz from the path block bench. It prints
the values to copy into the splitter's default parameters. Run from the project root after `make netlists`."""

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["lin", "lmain", "laux", "lport", "cmain", "caux", "cmutm", "cmuta", "wterm_main", "wterm_aux"]
START = [365e-12, 425e-12, 38e-12, 135e-12, 100e-15, 55e-15, 51e-15, 122e-15, 0.5e-6, 0.65e-6]

DECK = """splitter search
.include {root}/build/models/tt.spice
.include {root}/spice/passives.spice
.include {root}/spice/splitter.spice
Vs src 0 dc 0 ac 1
Rs src rfin 50
Xs rfin main aux1 aux2 0 splitter {values}
Vm main pm 0
Rm pm xm {r1x}
Cm xm 0 {c1x}
Va1 aux1 pa1 0
Ra1 pa1 xa1 {r1x}
Ca1 xa1 0 {c1x}
Va2 aux2 pa2 0
Ra2 pa2 xa2 {r2x}
Ca2 xa2 0 {c2x}
.control
ac lin 1 28e9 28e9
let available = 1/(8*50)
let share_main = mag(i(vm))^2*{r1x}/2/available
let share_aux1 = mag(i(va1))^2*{r1x}/2/available
let share_aux2 = mag(i(va2))^2*{r2x}/2/available
let phase_main = ph(v(main))*180/pi
let phase_aux1 = ph(v(aux1))*180/pi
let phase_aux2 = ph(v(aux2))*180/pi
let s11 = mag((v(rfin) - 0.5)/0.5)
print share_main share_aux1 share_aux2 phase_main phase_aux1 phase_aux2 s11
.endc
.end
"""


def measure(values, loads, folder):
    text = DECK.format(root=ROOT, values=" ".join(f"{name}={value:.4g}" for name, value in zip(NAMES, values)), **loads)
    deck = Path(folder) / "search.sp"
    deck.write_text(text)
    init = Path(folder) / ".spiceinit"
    init.write_text((ROOT / "build" / "ngspice" / ".spiceinit").read_text())
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder))).stdout
    found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", out))
    return {name: float(found.get(name, "nan")) for name in
            ("share_main", "share_aux1", "share_aux2", "phase_main", "phase_aux1", "phase_aux2", "s11")}


def cost(result, values):
    if any(np.isnan(value) for value in result.values()):
        return 1e9
    widths = values[-2:]
    if min(widths) < 0.5e-6 or max(widths) > 40e-6:
        return 1e9
    total = result["share_main"] + result["share_aux1"] + result["share_aux2"]
    shares = np.array([result["share_main"], result["share_aux1"], result["share_aux2"]]) / total
    lag = ((result["phase_aux1"] - result["phase_main"] + 90 + 180) % 360) - 180
    skew = ((result["phase_aux2"] - result["phase_main"] + 180) % 360) - 180
    return -2 * total + 50 * np.sum((shares - [0.25, 0.25, 0.5]) ** 2) + (lag / 20) ** 2 + (skew / 20) ** 2 + 3 * result["s11"] ** 2


def search(loads, iterations, folder):
    def objective(point):
        return cost(measure(np.exp(point), loads, folder), np.exp(point))

    start = np.log(START)
    simplex = [start] + [start + 0.3 * row for row in np.eye(len(start))]
    scores = [objective(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(scores)
        simplex, scores = [simplex[index] for index in order], [scores[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        score = objective(reflected)
        if score < scores[0]:
            expanded = centre + 2 * (centre - simplex[-1])
            other = objective(expanded)
            simplex[-1], scores[-1] = (expanded, other) if other < score else (reflected, score)
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            other = objective(contracted)
            if other < scores[-1]:
                simplex[-1], scores[-1] = contracted, other
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex[1:]]
                scores = [scores[0]] + [objective(point) for point in simplex[1:]]
    best = simplex[int(np.argmin(scores))]
    return np.exp(best), measure(np.exp(best), loads, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r1x", default="7.8", help="series resistance of a 1x path input at 28 GHz, ohm")
    parser.add_argument("--c1x", default="209f", help="series capacitance of a 1x path input at 28 GHz")
    parser.add_argument("--r2x", default="3.9")
    parser.add_argument("--c2x", default="418f")
    parser.add_argument("--iterations", type=int, default=400)
    args = parser.parse_args()
    loads = {"r1x": args.r1x, "c1x": args.c1x, "r2x": args.r2x, "c2x": args.c2x}
    with tempfile.TemporaryDirectory() as folder:
        values, result = search(loads, args.iterations, folder)
    print(" ".join(f"{name}={value:.3g}" for name, value in zip(NAMES, values)))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

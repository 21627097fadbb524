import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F0 = 28e9
FREQUENCIES = [26e9, 28e9, 30e9]

# The band edges weigh less than the centre. At half its weight the amplifier's gain peak moved down to 27 GHz,
# because the stages and the combiner already tilt the gain down towards the upper edge.
EDGE_WEIGHT = 0.2
NAMES = ["lin", "lmain", "laux", "lport", "cmain", "caux", "cmutm", "cmuta", "wterm_main", "wterm_aux"]
UNITS = ["p", "p", "p", "p", "f", "f", "f", "f", "u", "u"]
SCALES = {"p": 1e-12, "f": 1e-15, "u": 1e-6}
PATHS = ["main", "aux1", "aux2"]
STATES = ["off", "on"]
CELLS = ["path_1x", "path_2x", "base_feed"]

# PORT TARGETS
# The ports are skewed so that the collector currents, not the port voltages, come out at 0, -90 and 0 degrees.
# At large signal the Aux drivers and output pairs add phase that the small-signal stage gains below do not show.
# With the ports in exact quadrature the tran bench at tt had Aux1 lagging Main by 99 to 109 degrees and Aux2
# leading it by 11, so that I_a2 came out 110 to 120 degrees ahead of I_a1. The Aux1 port therefore leads by
# 12 degrees and the Aux2 port lags by 12.
PHASE_AUX1 = -78.0
PHASE_AUX2 = -12.0
AUX2_TO_AUX1 = 2.0
MAIN_SHARE = 0.25

# STAGE INPUTS
# Each stage drives its interstage balun and, from its output pair, the first section of its combiner line into
# R_opt, with the device capacitance taken out of the line capacitor as at the top level.
STAGE_DECK = """stage inputs over the band, Aux {state}
.include {header}
.include {netlist}
.include {root}/spice/passives.spice
.include {root}/spice/interstage.spice
.include {root}/spice/stage.spice

.subckt pair_load cp cn vcc gnd cline=113.7f lline=0.284n rside=50 cdev=99f
XC1 cp cn gnd shunt_pair c={{cline-cdev}}
L1p cp m1p {{lline}}
L1n cn m1n {{lline}}
R1p m1p ap {{rq(lline)}}
R1n m1n an {{rq(lline)}}
XC2 ap an gnd shunt_pair c={{cline}}
Lkp vcc ap 100n
Lkn vcc an 100n
Rlp ap gp {{rside}}
Rln an gn {{rside}}
Cgp gp gnd 100p
Cgn gn gnd 100p
.ends pair_load

Ven en 0 {{vdd}}

* MAIN
Vccm vccm 0 {{vcc}}
Vddm vddm 0 {{vdd}}
Ibm 0 ibm {drive_main}
Irm 0 irm {rep_main}
Vinm inm 0 dc 0 ac 1
Xm inm dcm ctm bpm bnm cpm cnm ibm irm vddm en 0 stage_1x
Xim dcm vccm bpm bnm ctm interstage_1x
Xlm cpm cnm vccm 0 pair_load cdev=99f

* AUX1
Vcca vcca 0 {{vcc}}
Vdda vdda 0 {{vdd}}
Iba 0 iba {drive_aux1}
Ira 0 ira {rep_aux1}
Vina ina 0 dc 0 ac 1
Xa ina dca cta bpa bna cpa cna iba ira vdda en 0 stage_1x
Xia dca vcca bpa bna cta interstage_1x
Xla cpa cna vcca 0 pair_load cdev=87f

* AUX2
Vccb vccb 0 {{vcc}}
Vddb vddb 0 {{vdd}}
Ibb 0 ibb {drive_aux2}
Irb 0 irb {rep_aux2}
Vinb inb 0 dc 0 ac 1
Xb inb dcb ctb bpb bnb cpb cnb ibb irb vddb en 0 stage_2x
Xib dcb vccb bpb bnb ctb interstage_2x
Xlb cpb cnb vccb 0 pair_load cline=227.4f lline=0.142n rside=25 cdev=175f

.control
op
let icc_main = -i(vccm)*1e3
let icc_aux1 = -i(vcca)*1e3
let icc_aux2 = -i(vccb)*1e3
let ct_main = v(ctm)
let ct_aux1 = v(cta)
let ct_aux2 = v(ctb)
let drv_main = v(dcm)
let drv_aux1 = v(dca)
let drv_aux2 = v(dcb)
echo "icc_main = $&icc_main"
echo "icc_aux1 = $&icc_aux1"
echo "icc_aux2 = $&icc_aux2"
echo "ct_main = $&ct_main"
echo "ct_aux1 = $&ct_aux1"
echo "ct_aux2 = $&ct_aux2"
echo "drv_main = $&drv_main"
echo "drv_aux1 = $&drv_aux1"
echo "drv_aux2 = $&drv_aux2"
ac lin 3 {low} {high}
let zm = -1/i(vinm)
let za = -1/i(vina)
let zb = -1/i(vinb)
let tm = v(xlm.ap) - v(xlm.an)
let ta = v(xla.ap) - v(xla.an)
let tb = v(xlb.ap) - v(xlb.an)
{echoes}
.endc
.end
"""

# SPLITTER
# One splitter for each state and frequency, each port loaded by the stage input there as a series R and L or C.
# Each ac run reads only the splitters of its own frequency.
SPLIT_DECK = """splitter against the stage inputs
.include {header}
.include {root}/spice/passives.spice
.include {root}/spice/splitter.spice
{body}
.control
{measures}
.endc
.end
"""

SPLIT_STATE = """
V{s} src{s} 0 dc 0 ac 1
R{s} src{s} rfin{s} 50
X{s} rfin{s} main{s} aux1{s} aux2{s} 0 splitter {values}
{loads}"""

SPLIT_MEASURES = """let share_main_{s} = mag(i(vp_main_{s}))^2*{r_main}/2/available
let share_aux1_{s} = mag(i(vp_aux1_{s}))^2*{r_aux1}/2/available
let share_aux2_{s} = mag(i(vp_aux2_{s}))^2*{r_aux2}/2/available
let phase_aux1_{s} = cph(v(aux1{s})/v(main{s}))*180/pi
let phase_aux2_{s} = cph(v(aux2{s})/v(main{s}))*180/pi
let s11_{s} = mag(2*v(rfin{s}) - 1)
echo "share_main_{s} = $&share_main_{s}"
echo "share_aux1_{s} = $&share_aux1_{s}"
echo "share_aux2_{s} = $&share_aux2_{s}"
echo "phase_aux1_{s} = $&phase_aux1_{s}"
echo "phase_aux2_{s} = $&phase_aux2_{s}"
echo "s11_{s} = $&s11_{s}"
let vr_main_{s} = real(v(main{s}))
let vi_main_{s} = imag(v(main{s}))
let vr_aux1_{s} = real(v(aux1{s}))
let vi_aux1_{s} = imag(v(aux1{s}))
let vr_aux2_{s} = real(v(aux2{s}))
let vi_aux2_{s} = imag(v(aux2{s}))
echo "vr_main_{s} = $&vr_main_{s}"
echo "vi_main_{s} = $&vi_main_{s}"
echo "vr_aux1_{s} = $&vr_aux1_{s}"
echo "vi_aux1_{s} = $&vi_aux1_{s}"
echo "vr_aux2_{s} = $&vr_aux2_{s}"
echo "vi_aux2_{s} = $&vi_aux2_{s}"
"""


def run_ngspice(text, deck):
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=deck.parent)
    deck.with_suffix(".log").write_text(result.stdout + result.stderr)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout)}
    if result.returncode != 0 or re.search(r"(?mi)^error|simulation\(s\) aborted", result.stdout + result.stderr):
        sys.exit(f"ngspice failed on {deck}, see {deck.with_suffix('.log')}")
    return found


def spice_number(value, unit):
    return f"{value / SCALES[unit]:.4g}{unit}"


def default_values():
    text = (ROOT / "spice" / "splitter.spice").read_text()
    found = dict(re.findall(r"(\w+)=([0-9.]+[pfu])", text.split(".param")[0]))
    return np.array([float(found[name][:-1]) * SCALES[found[name][-1]] for name in NAMES])


def stage_echoes():
    lines = []
    for index in range(len(FREQUENCIES)):
        for path, short in zip(PATHS, "mab"):
            for part, vector in (("zr", f"real(z{short}[{index}])"), ("zi", f"imag(z{short}[{index}])"),
                                 ("tr", f"real(t{short}[{index}])"), ("ti", f"imag(t{short}[{index}])")):
                lines += [f"let {part}_{path}_{index} = {vector}", f'echo "{part}_{path}_{index} = $&{part}_{path}_{index}"']
    return "\n".join(lines)


def measure_stages(header, netlist, folder, bias):
    loads, gains = {}, {}
    for state in STATES:
        on = state == "on"
        currents = dict(bias)
        currents["rep_aux1"] = bias["rep_aux1_on"] if on else bias["rep_aux1_off"]
        currents["rep_aux2"] = bias["rep_aux2_on"] if on else bias["rep_aux2_off"]
        text = STAGE_DECK.format(state=state, header=header, netlist=netlist, root=ROOT, low=FREQUENCIES[0],
                                 high=FREQUENCIES[-1], echoes=stage_echoes(),
                                 **{name: f"{value:.6g}" for name, value in currents.items()})
        found = run_ngspice(text, folder / f"stages_{state}.sp")
        needed = [f"{part}_{path}" for part in ("icc", "ct", "drv") for path in PATHS]
        needed += [f"{part}_{path}_{index}" for part in ("zr", "zi", "tr", "ti") for path in PATHS
                   for index in range(len(FREQUENCIES))]
        missing = [name for name in needed if name not in found]
        if missing:
            sys.exit(f"stage run ({state}) printed no {', '.join(missing)}")
        for path in PATHS:
            print(f"# {path} {state}: collector supply {found['icc_' + path]:.3f} mA, centre tap {found['ct_' + path]:.3f} V,"
                  f" driver collector {found['drv_' + path]:.3f} V")
        for index in range(len(FREQUENCIES)):
            loads[state, index] = {path: complex(found[f"zr_{path}_{index}"], found[f"zi_{path}_{index}"]) for path in PATHS}
            gains[state, index] = {path: complex(found[f"tr_{path}_{index}"], found[f"ti_{path}_{index}"]) for path in PATHS}
    return loads, gains


def load_lines(key, path, impedance, frequency):
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0:
        sys.exit(f"input of {path} ({key}) has a real part of {resistance:.3g} ohm")
    lines = [f"Vp_{path}_{key} {path}{key} p_{path}_{key} 0",
             f"Rl_{path}_{key} p_{path}_{key} x_{path}_{key} {resistance:.6g}"]
    if reactance < 0:
        lines.append(f"Cl_{path}_{key} x_{path}_{key} 0 {-1 / (2 * np.pi * frequency * reactance):.6g}")
    else:
        lines.append(f"Ll_{path}_{key} x_{path}_{key} 0 {max(reactance, 1e-3) / (2 * np.pi * frequency):.6g}")
    return "\n".join(lines)


def measure_split(values, loads, header, deck):
    parameters = " ".join(f"{name}={value:.6g}" for name, value in zip(NAMES, values))
    body, measures = "", ""
    for index, frequency in enumerate(FREQUENCIES):
        measures += f"ac lin 1 {frequency} {frequency}\nlet available = 1/(8*50)\n"
        for state in STATES:
            key = f"{state}{index}"
            body += SPLIT_STATE.format(s=key, values=parameters, loads="\n".join(
                load_lines(key, path, loads[state, index][path], frequency) for path in PATHS))
            measures += SPLIT_MEASURES.format(s=key, **{f"r_{path}": f"{loads[state, index][path].real:.6g}" for path in PATHS})
    found = run_ngspice(SPLIT_DECK.format(header=header, root=ROOT, body=body, measures=measures), deck)
    result = {}
    for state in STATES:
        for index in range(len(FREQUENCIES)):
            for name in ("share_main", "share_aux1", "share_aux2", "phase_aux1", "phase_aux2", "s11",
                         "vr_main", "vi_main", "vr_aux1", "vi_aux1", "vr_aux2", "vi_aux2"):
                if f"{name}_{state}{index}" not in found:
                    sys.exit(f"splitter run printed no {name}_{state}{index}, see {deck.with_suffix('.log')}")
                result[name, state, index] = found[f"{name}_{state}{index}"]
    return result


def within_bounds(values):
    capacitors = values[4:8]
    widths = values[8:]
    return capacitors.min() >= 5e-15 and widths.min() >= 0.5e-6 and widths.max() <= 40e-6


def cost(result, targets):
    total = 0
    for state in STATES:
        for index in range(len(FREQUENCIES)):
            shares = np.array([result["share_" + path, state, index] for path in PATHS])
            delivered = shares.sum()
            lag = (result["phase_aux1", state, index] - targets["phase_aux1"] + 180) % 360 - 180
            skew = (result["phase_aux2", state, index] - targets["phase_aux2"] + 180) % 360 - 180
            weight = 1 if FREQUENCIES[index] == F0 else EDGE_WEIGHT
            total += weight * (-2 * delivered + 50 * np.sum((shares / delivered - targets["shares"]) ** 2)
                               + (lag / 20) ** 2 + (skew / 20) ** 2 + 3 * result["s11", state, index] ** 2)
    return total / len(STATES)


def search(start, loads, header, folder, iterations, targets, workers):
    decks = [folder / "split_a.sp", folder / "split_b.sp"]

    def score(point, deck):
        values = np.exp(point)
        if not within_bounds(values):
            return 1e9
        return cost(measure_split(values, loads, header, deck), targets)

    def scores(points):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(score, points, [decks[index % 2] for index in range(len(points))]))

    simplex = [np.log(start)] + [np.log(start) + 0.25 * row for row in np.eye(len(start))]
    values = scores(simplex)
    for _ in range(iterations):
        order = np.argsort(values)
        simplex, values = [simplex[index] for index in order], [values[index] for index in order]
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        expanded = centre + 2 * (centre - simplex[-1])

        # reflection and expansion run together
        reflected_score, expanded_score = scores([reflected, expanded])
        if reflected_score < values[0]:
            if expanded_score < reflected_score:
                simplex[-1], values[-1] = expanded, expanded_score
            else:
                simplex[-1], values[-1] = reflected, reflected_score
        elif reflected_score < values[-2]:
            simplex[-1], values[-1] = reflected, reflected_score
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_score = score(contracted, decks[0])
            if contracted_score < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_score
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex[1:]]
                values = [values[0]] + scores(simplex[1:])
    return np.exp(simplex[int(np.argmin(values))]), min(values)


def report(prefix, result, gains):
    for state in STATES:
        for index, frequency in enumerate(FREQUENCIES):
            label = state if frequency == F0 else f"{state}_{frequency / 1e9:.0f}ghz"
            total = sum(result["share_" + path, state, index] for path in PATHS)
            for path in PATHS:
                print(f"{prefix}share_{path}_{label} = {result['share_' + path, state, index] / total:.4f}")
            print(f"{prefix}delivered_{label} = {total:.4f}")
            print(f"{prefix}aux2_to_aux1_{label} = {result['share_aux2', state, index] / result['share_aux1', state, index]:.4f}")
            print(f"{prefix}phase_aux1_{label}_deg = {result['phase_aux1', state, index]:.2f}")
            print(f"{prefix}phase_aux2_{label}_deg = {result['phase_aux2', state, index]:.2f}")
            print(f"{prefix}s11_{label}_db = {20 * np.log10(result['s11', state, index]):.2f}")
            if frequency != F0:
                centre = FREQUENCIES.index(F0)
                tilt = 10 * np.log10(result["share_main", state, index] / result["share_main", state, centre])
                print(f"{prefix}main_power_{label}_db = {tilt:.2f}")

            # Output-pair currents that these port voltages give through the measured stage gains, with the Aux
            # pairs on. The 2x pair works into half the load, so equal currents per unit need equal differential
            # voltages.
            # These are small-signal figures, so with the skewed ports the Aux2 phase reads about 22 degrees
            # short of the quadrature that the tran bench shows.
            if state == "off":
                continue
            output = {path: complex(result["vr_" + path, state, index], result["vi_" + path, state, index])
                      * gains[state, index][path] for path in PATHS}
            print(f"{prefix}out_aux2_to_aux1_{label} = {abs(output['aux2'] / output['aux1']):.4f}")
            print(f"{prefix}out_phase_aux2_aux1_{label}_deg = {np.degrees(np.angle(output['aux2'] / output['aux1'])):.2f}")
            print(f"{prefix}out_phase_aux1_main_{label}_deg = {np.degrees(np.angle(output['aux1'] / output['main'])):.2f}")


def main():
    parser = argparse.ArgumentParser(description="Splitter search against the measured stage inputs, Aux on and off")
    parser.add_argument("--iterations", type=int, default=600)
    parser.add_argument("--drive-main", type=float, default=100e-6)
    parser.add_argument("--drive-aux1", type=float, default=40e-6)
    parser.add_argument("--drive-aux2", type=float, default=80e-6)
    parser.add_argument("--rep-main", type=float, default=105e-6)
    parser.add_argument("--rep-aux1-off", type=float, default=5e-6)
    parser.add_argument("--rep-aux2-off", type=float, default=10e-6)
    parser.add_argument("--rep-aux1-on", type=float, default=100e-6)
    parser.add_argument("--rep-aux2-on", type=float, default=200e-6)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--phase-aux1", type=float, default=PHASE_AUX1, help="Aux1 port against the Main port, deg")
    parser.add_argument("--phase-aux2", type=float, default=PHASE_AUX2, help="Aux2 port against the Main port, deg")
    parser.add_argument("--aux2-to-aux1", type=float, default=AUX2_TO_AUX1, help="Aux2 port power over Aux1's")
    args = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    if set(CELLS) - cells:
        sys.exit(f"$SIGNOFF_NETLIST lacks {', '.join(sorted(set(CELLS) - cells))}; the bench must list {', '.join(CELLS)}")

    bias = {name: getattr(args, name) for name in
            ("drive_main", "drive_aux1", "drive_aux2", "rep_main", "rep_aux1_off", "rep_aux2_off", "rep_aux1_on", "rep_aux2_on")}
    loads, gains = measure_stages(header, netlist, folder, bias)
    for state in STATES:
        for index, frequency in enumerate(FREQUENCIES):
            label = state if frequency == F0 else f"{state}_{frequency / 1e9:.0f}ghz"
            for path in PATHS:
                impedance, gain = loads[state, index][path], gains[state, index][path]
                print(f"zin_{path}_{label}_re = {impedance.real:.3f}")
                print(f"zin_{path}_{label}_im = {impedance.imag:.3f}")
                print(f"# {path} {label}: differential output {20 * np.log10(abs(gain)):.2f} dB"
                      f" at {np.degrees(np.angle(gain)):.1f} deg per input volt")

    start = default_values()
    report("start_", measure_split(start, loads, header, folder / "split_start.sp"), gains)
    aux1 = (1 - MAIN_SHARE) / (1 + args.aux2_to_aux1)
    targets = {"phase_aux1": args.phase_aux1, "phase_aux2": args.phase_aux2,
               "shares": np.array([MAIN_SHARE, aux1, 1 - MAIN_SHARE - aux1])}
    values, _ = search(start, loads, header, folder, args.iterations, targets, args.workers)
    print("splitter values: " + " ".join(f"{name}={spice_number(value, unit)}"
                                         for name, value, unit in zip(NAMES, values, UNITS)))
    report("", measure_split(values, loads, header, folder / "split_found.sp"), gains)


if __name__ == "__main__":
    main()

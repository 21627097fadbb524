"""Runs a bench deck by hand at one corner, in its own folder under run/, with the schematic netlists."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from . import corners

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["path_1x", "path_2x", "adaptive_bias", "bias_gen"]


def cell_netlist(name):
    """xschem's netlist with its top .subckt and .ends lines restored."""
    text = (ROOT / "build" / "xschem" / f"{name}.spice").read_text()
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def options():
    """The simulator options that the sign-off configuration sets, so hand runs match it."""
    with open(ROOT / "signoff" / "harka.toml", "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("options", "")


def deck(bench, corner, overrides):
    source = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, _, body = source.partition("\n")
    body = re.sub(r"(?m)^\.include\s+\.\./", f".include {ROOT}/", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    cells = "\n".join(cell_netlist(name) for name in CELLS)
    values = corners.corners()[corner]
    header = corners.header(values) + f".option {options()}\n"
    tail = [f".param vdd={values['vdd']}", *(f".param {name}={value}" for name, value in values.get("params", {}).items())]
    tail += [f".param {name}={value}" for name, value in overrides]
    return "\n".join([title, header, cells, body, *tail, ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m harka.run", description="run a bench by hand")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default: run/BENCH)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, set after the deck's own")
    parser.add_argument("--pin", help="START:STEP:STOP in dBm, for the power sweep")
    args = parser.parse_args(argv)
    overrides = [item.split("=", 1) for item in args.param]
    if args.pin:
        start, step, stop = (float(part) for part in args.pin.split(":"))
        if step <= 0 or stop < start:
            parser.error("--pin wants START:STEP:STOP with a positive step")
        overrides += [("pin_start", start), ("pin_step", step), ("steps", int(round((stop - start) / step)) + 1)]
    folder = Path(args.folder or ROOT / "run" / args.bench).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(args.bench, args.corner, overrides))
    init = folder / "ngspice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text(corners.spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    failed = done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                                               r"^\s*\.?meas\w*\s.*failed|^\w+\s*=\s*failed", text)
    for line in text.split("\n"):
        if re.match(r"^\w+ = \S+$", line.strip()):
            print(line.strip())
    if failed:
        print(f"harka.run: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

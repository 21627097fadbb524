"""Model headers and the ngspice start-up file for running decks by hand, at the signoff corners."""

import argparse
import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "harka.limits.toml"


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(corner, mismatch=False):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if mismatch else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f"* {corner['name']} models"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write build/models/CORNER.spice and build/ngspice/.spiceinit")
    parser.add_argument("--out", default=str(ROOT / "build"))
    args = parser.parse_args()
    out = Path(args.out)
    (out / "models").mkdir(parents=True, exist_ok=True)
    (out / "ngspice").mkdir(parents=True, exist_ok=True)
    for name, corner in corners().items():
        (out / "models" / f"{name}.spice").write_text(header(corner))
    (out / "ngspice" / ".spiceinit").write_text(spiceinit())


if __name__ == "__main__":
    main()

"""Command line shared by the post scripts of the benches."""

import argparse
import sys
from pathlib import Path

from . import raw


def figures_main(argv, prog, description, folder_help, analyse):
    """Parse FOLDER [--deck DECK], print analyse(folder, deck) as name = value lines; 1 on a failed analysis."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("folder", help=folder_help)
    parser.add_argument("--deck", help="the deck that was run (default: FOLDER/run.sp)")
    args = parser.parse_args(argv)
    try:
        figures = analyse(args.folder, args.deck or Path(args.folder) / "run.sp")
    except (OSError, KeyError, raw.RawError, ValueError) as error:
        print(f"{prog.split()[-1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

import argparse
import importlib
from pathlib import Path

from irtile import schematic

# cell name: its LEF class
CELLS = {
    "inv_2": "CORE",
    "tie": "CORE",
    "tap": "CORE WELLTAP",
    "fill_1": "CORE SPACER",
    "decap_6": "CORE SPACER",
    "fa_fb_1": "CORE",
    "fa_cfa_1": "CORE",
}


def module(name):
    return importlib.import_module(f"irtile.cells.{name}")


def unknown(names):
    """The complaint about the first name that is no drawn cell, or None."""
    found = [name for name in names if name not in CELLS]
    return f"unknown cell {found[0]}: irtile draws {', '.join(CELLS)}" if found else None


def parser(prog, out, purpose, default=None):
    """The command line of a command that takes cell names, an output folder and a schematics folder."""
    found = argparse.ArgumentParser(prog=prog)
    found.add_argument("cells", nargs="*", default=list(CELLS) if default is None else default,
                       help=f"{purpose} (default: {'all' if default is None else ' '.join(default)})")
    found.add_argument("--out", default=out, type=Path)
    found.add_argument("--schematics", default=schematic.CELLS, type=Path)
    return found

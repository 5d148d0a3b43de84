import argparse
import sys
from pathlib import Path

from irtile import schematic, tech
from irtile.build import write
from irtile.primitives import DrawError
from irtile.tiler.macro import TilerError, built
from irtile.views.lef import LefError

GENERATOR = "written by python -m irtile.tiler"

# the macros of the plan: (adder, carry-in tied low)
MACROS = {"stack": (("fa_fb_1", False), ("fa_cfa_1", False), ("fa_fb_1", True)),
          "edge": (("fa_fb_1", False),)}

# The edge form is a test structure of the router, which signoff/channels.toml judges by its layout and schematic.
VIEWS = {"stack": (".gds", ".lef", ".v", ".spice"), "edge": (".gds", ".spice")}

# The structural Verilog goes to build/macros, and python -m irtile.tiler.timing gives it its specify block in
# build/verilog. The black box goes straight to build/verilog/blackbox.
FOLDERS = {".gds": "gds", ".lef": "lef", ".v": "macros", ".spice": "spice"}


def folder(name):
    return Path("verilog") if name.parent.name == "blackbox" else Path(FOLDERS[name.suffix])


def report(macro):
    counts = ", ".join(f"{count} {cell}" for cell, count in sorted(macro.counts().items()))
    width, height = macro.width(), macro.height()
    line = f"{macro.name}: {width:.2f} um by {height:.2f} um, {width * height:.1f} um2 of LEF outline, {counts}"
    if macro.routing:
        line += f"; {macro.routing.report().split(': ', 1)[1]}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.tiler")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--pins", choices=MACROS, default="stack")
    parser.add_argument("--out", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    found, reports = {}, []
    try:
        for adder, tie_low in MACROS[args.pins]:
            macro, views = built(adder, args.bits, tie_low, GENERATOR, pins=args.pins)
            found.update({folder(name) / name: view for name, view in views.items()
                          if name.suffix in VIEWS[args.pins]})
            reports.append(report(macro))
        write(found, args.out)
    except (TilerError, tech.TechError, schematic.SchematicError, DrawError, LefError, OSError) as error:
        print(f"irtile.tiler: {error}", file=sys.stderr)
        return 1
    print("\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import gdstk

from irtile import schematic, tech
from irtile import template as row
from irtile.cells import CELLS, module, parser, unknown
from irtile.primitives import DrawError
from irtile.views import lef

GENERATOR = "written by python -m irtile.build"


def draw(names, folder):
    """Every view of the named cells, as {path: text or GDS library}, before anything is written."""
    views = {}
    for name in names:
        wanted = schematic.read(name, folder)
        cell = module(name).draw(wanted)
        width = tech.snap(module(name).SITES * row.SITE_WIDTH)
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        library.add(cell)
        views[Path("gds") / f"{name}.gds"] = library
        views[Path("lef") / f"{name}.lef"] = lef.macro_lef(cell, wanted, width, CELLS[name], GENERATOR)
    views[Path("lef") / f"{row.SITE_NAME}.lef"] = lef.site_lef(GENERATOR)
    return views


def write(views, out):
    """Write each view beside its place and move it in, so that a failed build leaves none half-written."""
    staged = []
    try:
        for relative, view in views.items():
            target = out / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            temporary = target.with_name(f".{target.name}.partial")
            staged.append((temporary, target))
            if isinstance(view, str):
                temporary.write_text(view)
            else:
                view.write_gds(temporary)
    except OSError:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, target in staged:
        temporary.replace(target)


def run(prog, out, purpose, views, errors=(), argv=None, default=None):
    """Parse a command line of cell names, build views(names, schematics) and write them all or none.
    Returns the views, or None after printing the error, and the parsed arguments."""
    args = parser(prog, out, purpose, default).parse_args(argv)
    try:
        tech.check_kit()
        problem = unknown(args.cells)
        if problem:
            raise DrawError(problem)
        found = views(args.cells, args.schematics)
        write(found, args.out)
    except (tech.TechError, schematic.SchematicError, DrawError, OSError, *errors) as error:
        print(f"{prog.split()[-1]}: {error}", file=sys.stderr)
        return None, args
    return found, args


def main(argv=None):
    found, args = run("python -m irtile.build", "build", "cells to build", draw, (lef.LefError,), argv)
    if found is None:
        return 1
    for name in args.cells:
        print(f"wrote {args.out / 'gds' / name}.gds and its LEF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

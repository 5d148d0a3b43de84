import sys
from pathlib import Path

import gdstk

from irtile import template as row
from irtile.router import draw
from irtile.router.channel import read
from irtile.router.command import run
from irtile.router.route import route
from irtile.tech import snap

GENERATOR = "written by python -m irtile.router"


def views(path):
    """The channel's GDS and connection list, with pins at the template's pin height in the rows on either side."""
    routing = route(read(path))
    name = routing.channel.name
    reach = row.ROW_HEIGHT - row.carry_y()
    cell = draw.channel_cell(routing, name, snap(-reach), snap(draw.height(routing.tracks) + reach))
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(cell)
    return {Path(f"{name}.gds"): library, Path(f"{name}.txt"): draw.connections(routing, GENERATOR)}, routing.report()


def main(argv=None):
    return run("python -m irtile.router", Path("build/router"), views, argv)


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

import gdstk

from irtile import template as row
from irtile.build import write
from irtile.router import draw
from irtile.router.channel import ChannelError, read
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
    parser = argparse.ArgumentParser(prog="python -m irtile.router")
    parser.add_argument("channels", nargs="+", type=Path, help="channel files")
    parser.add_argument("--out", default=Path("build/router"), type=Path)
    args = parser.parse_args(argv)
    found, reports = {}, []
    try:
        for path in args.channels:
            one, report = views(path)
            found.update(one)
            reports.append(report)
        write(found, args.out)
    except (ChannelError, OSError) as error:
        print(f"irtile.router: {error}", file=sys.stderr)
        return 1
    print("\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main())

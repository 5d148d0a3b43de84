import sys
from pathlib import Path

import gdstk

from irtile import schematic, tech
from irtile import template as row
from irtile.build import run
from irtile.cells import CELLS, module
from irtile.primitives import VIA_STACK
from irtile.tech import layer, snap

PROGRAM = "python -m irtile.access"
GENERATOR = f"written by {PROGRAM}"
OUT = "build/access"
PURPOSE = "cells other than adders whose pins get a test cell"

# The met2 wire of each test cell runs this far past the row's top edge, as a channel branch would.
MET2_REACH = 0.48


class AccessError(Exception):
    pass


def cell_pins(cell):
    """{pin: (x, y)} of the li1 access points that a cell's labels mark."""
    return {text.text: text.origin for text in cell.labels if (text.layer, text.texttype) == layer("li1.label")}


def test_name(name, pin):
    return f"access_{name}_{pin}"


def rect(cell, name, x0, y0, x1, y1):
    number, datatype = layer(name)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def centred(cell, name, x, y, half_x, half_y):
    rect(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(cell, x, y, top):
    """L1M1_PR and M1M2_PR on one point, and a met2 wire from there to top."""
    for name, (half_x, half_y) in VIA_STACK:
        centred(cell, name, x, y, half_x, half_y)
    half = tech.rule("m2.1") / 2
    rect(cell, "met2", x - half, y, x + half, top)


def draw(name, pin, wanted, tap):
    """The cell between two taps, with the via stack on one pin, as a GDS library."""
    drawn = module(name).draw(wanted)
    pins = cell_pins(drawn)
    if pin not in pins:
        raise AccessError(f"{name} has no pin {pin}; its pins are {', '.join(sorted(pins))}")
    width = snap(module(name).SITES * row.SITE_WIDTH)
    offset = snap(module("tap").SITES * row.SITE_WIDTH)
    top = gdstk.Cell(test_name(name, pin))
    top.add(gdstk.Reference(tap, (0, 0)), gdstk.Reference(drawn, (offset, 0)),
            gdstk.Reference(tap, (snap(offset + width), 0)))
    total = snap(2 * offset + width)

    # ports, labelled in the top cell
    for supply, y in (("VGND", 0), ("VPWR", row.ROW_HEIGHT)):
        top.add(gdstk.Label(supply, (snap(total / 2), y), layer=layer("met1.label")[0], texttype=layer("met1.label")[1]))
    for other, (x, y) in pins.items():
        if other != pin:
            top.add(gdstk.Label(other, (snap(x + offset), y), layer=layer("li1.label")[0], texttype=layer("li1.label")[1]))
    x, y = pins[pin]
    reach = snap(row.ROW_HEIGHT + MET2_REACH)
    stack(top, snap(x + offset), y, reach)
    top.add(gdstk.Label(pin, (snap(x + offset), reach - tech.rule("m2.1") / 2), layer=layer("met2.label")[0],
                        texttype=layer("met2.label")[1]))

    library = gdstk.Library(top.name, unit=1e-6, precision=1e-9)
    library.add(top, drawn, tap)
    return library


def netlist(name, pin, wanted):
    """The test cell's schematic: the cell's own, with its wells on the rails that the taps tie them to."""
    wells = {"VPB": "VPWR", "VNB": "VGND"}
    ports = [port for port in wanted.ports if port not in wells]
    nets = [wells.get(port, port) for port in wanted.ports]
    return "\n".join([f"* {GENERATOR}", wanted.path.read_text().rstrip("\n"), "",
                      f".subckt {test_name(name, pin)} {' '.join(ports)}",
                      f"xcell {' '.join(nets)} {name}", f".ends {test_name(name, pin)}", ""])


def adders():
    """The drawn cells that the tiler takes as slices, whose pins the macros hold with their own via stacks."""
    # imported here because the tiler imports this module
    from irtile.tiler.macro import ADDERS

    return [name for name in CELLS if name in ADDERS]


def tested():
    return [name for name in CELLS if name not in adders()]


def views(names, folder):
    """{path: view} of the test cells of every pin of the named cells."""
    refused = adders()
    for name in names:
        if name in refused:
            raise AccessError(f"{name} is an adder, whose pins the macros hold with their own L1M1_PR and M1M2_PR "
                              "stacks, so it gets no test cell")
    tap = module("tap").draw(schematic.read("tap", folder))
    found = {}
    for name in names:
        wanted = schematic.read(name, folder)
        for pin in sorted(cell_pins(module(name).draw(wanted))):
            title = test_name(name, pin)
            found[Path("gds") / f"{title}.gds"] = draw(name, pin, wanted, tap)
            found[Path("spice") / f"{title}.spice"] = netlist(name, pin, wanted)
    return found


def main(argv=None):
    found, args = run(PROGRAM, OUT, PURPOSE, views, (AccessError,), argv, tested())
    if found is None:
        return 1
    titles = sorted(path.stem for path in found if path.suffix == ".gds")
    print(f"wrote {len(titles)} test cells into {args.out}: {' '.join(titles)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import sys
from pathlib import Path

import gdstk

from irtile import schematic, tech
from irtile import template as row
from irtile.access import cell_pins, rect
from irtile.cells import module
from irtile.primitives import DrawError
from irtile.router import draw
from irtile.router.channel import ChannelError, read
from irtile.router.command import run
from irtile.router.route import route
from irtile.tech import layer, rule, snap

GENERATOR = "written by python -m irtile.router.frame"

# The top row starts one site later than the bottom row, so that a column holds a Y below and an A above.
ROW_OFFSETS = {"bottom": 0, "top": 1}

SUPPLIES = ("VPWR", "VGND")


class FrameError(ChannelError):
    pass


def row_cells(width, offset):
    """[(cell, site)] of one frame row: taps at both ends and at the template's spacing, inv_2 cells after offset
    fill_1 sites, and fill_1 in the sites that are left."""
    if width < 5:
        raise FrameError(f"a framed channel needs 5 columns or more, not {width}")
    spacing = row.TAP_SPACING_SITES
    cells = [("tap", 0)] + [("fill_1", site) for site in range(1, 1 + offset)]
    site, last_tap = 1 + offset, 0
    while site < width - 1:
        room = width - 1 - site
        if room >= 3 and site + 3 - last_tap <= spacing:
            cells.append(("inv_2", site))
            site += 3
        elif room >= 3 or width - 1 - last_tap > spacing:
            cells.append(("tap", site))
            last_tap = site
            site += 1
        else:
            cells.append(("fill_1", site))
            site += 1
    cells.append(("tap", width - 1))
    return cells


def frame_pins(width):
    """{side: {column: (site of its inv_2, pin)}} of both frame rows."""
    found = {}
    for side, offset in ROW_OFFSETS.items():
        found[side] = {}
        for cell, site in row_cells(width, offset):
            if cell == "inv_2":
                found[side][site] = (site, "A")
                found[side][site + 1] = (site, "Y")
    return found


def unused_name(side, column):
    return f"{side}{column}"


def check(channel):
    """Refuse a channel whose pins are not the frame's, or whose nets have other than one driver."""
    pins = frame_pins(channel.columns)
    drivers = {}
    for side, column, net in channel.pins():
        if column not in pins[side]:
            raise FrameError(f"{channel.name}: the {side} pin of net {net} at column {column} is on no inv_2 pin of the frame")
        if net in SUPPLIES:
            raise FrameError(f"{channel.name}: net {net} is named as a supply")
        if pins[side][column][1] == "Y":
            drivers.setdefault(net, []).append(column)
    for net in channel.nets():
        if len(drivers.get(net, [])) != 1:
            found = ", ".join(map(str, drivers.get(net, []))) or "none"
            raise FrameError(f"{channel.name}: net {net} needs one inv_2 output to drive it, and has {found}")
    taken = {unused_name(side, column) for side in pins for column in pins[side]}
    clash = sorted(taken & set(channel.nets()))
    if clash:
        raise FrameError(f"{channel.name}: net {clash[0]} has the name of an unused frame pin")


def netlist(channel, title):
    """The framed channel's schematic, written from the connection list."""
    pins = frame_pins(channel.columns)
    inverters = {}
    ports = set()
    for side in pins:
        nets = getattr(channel, side)
        for column, (site, pin) in sorted(pins[side].items()):
            net = nets.get(column) or unused_name(side, column)
            inverters.setdefault((side, site), {})[pin] = net
            ports.add(net)
    wanted = schematic.read("inv_2")
    lines = [f"* {GENERATOR}", wanted.path.read_text().rstrip("\n"), "",
             f".subckt {title} {' '.join(SUPPLIES)} {' '.join(sorted(ports))}"]
    for (side, site), nets in sorted(inverters.items()):
        lines.append(f"x{side}{site} {nets['A']} {nets['Y']} VPWR VGND VPWR VGND inv_2")
    lines += [f".ends {title}", ""]
    return "\n".join(lines)


def _label(cell, name, text, x, y):
    number, texttype = layer(name)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def _strap(cell, x, y0, y1, rails):
    """A met2 strap between two rails of one supply, with a via1 on each."""
    half = rule("m2.1") / 2
    rect(cell, "met2", x - half, y0, x + half, y1)
    for y in rails:
        draw.via1(cell, x, y)


def framed(channel, routing, title):
    """The channel between a row of inv_2 below and a flipped row above, as a GDS library."""
    cells = {name: module(name).draw(schematic.read(name)) for name in ("inv_2", "tap", "fill_1")}
    pin_y = {pin: y for pin, (_, y) in cell_pins(cells["inv_2"]).items()}
    if len(set(pin_y.values())) != 1:
        raise FrameError("the inv_2 pins are not on one met1 track, which the frame expects")
    pin_y = pin_y["A"]
    height = draw.height(routing.tracks)
    lower = row.ROW_HEIGHT
    upper = snap(lower + height)
    route_cell = draw.channel_cell(routing, f"{title}_route", snap(pin_y - lower),
                                   snap(height + row.ROW_HEIGHT - pin_y))
    top = gdstk.Cell(title)
    top.add(gdstk.Reference(route_cell, (0, lower)))
    for side, offset in ROW_OFFSETS.items():
        for name, site in row_cells(channel.columns, offset):
            x = snap(site * row.SITE_WIDTH)
            if side == "bottom":
                top.add(gdstk.Reference(cells[name], (x, 0)))
            else:
                top.add(gdstk.Reference(cells[name], (x, snap(upper + row.ROW_HEIGHT)), x_reflection=True))
    width = snap(channel.columns * row.SITE_WIDTH)

    # The n-well and psdm of the two rows are joined across the channel, since a short channel leaves them
    # closer than nwell.2a and psdm.2.
    rect(top, "nwell", -row.NWELL_SIDE_OVERHANG, lower, width + row.NWELL_SIDE_OVERHANG, upper)
    rect(top, "psdm", 0, lower, width, upper)

    # supplies of the two rows, joined over the end taps
    _strap(top, draw.column_x(0), 0, snap(upper + row.ROW_HEIGHT), (0, snap(upper + row.ROW_HEIGHT)))
    _strap(top, draw.column_x(channel.columns - 1), lower, upper, (lower, upper))
    _label(top, "met1.label", "VGND", width / 2, 0)
    _label(top, "met1.label", "VPWR", width / 2, lower)

    # nets at their drivers, unused pins on their li1
    pins = frame_pins(channel.columns)
    for side in pins:
        nets = getattr(channel, side)
        y = pin_y if side == "bottom" else snap(upper + row.ROW_HEIGHT - pin_y)
        for column, (_, pin) in pins[side].items():
            x = draw.column_x(column)
            if column not in nets:
                _label(top, "li1.label", unused_name(side, column), x, y)
            elif pin == "Y":
                _label(top, "met2.label", nets[column], x, y)

    library = gdstk.Library(title, unit=1e-6, precision=1e-9)
    library.add(top, route_cell, *cells.values())
    return library


def build(path):
    """{relative path: view} of one framed test channel, and the router's report."""
    tech.check_kit()
    channel = read(path)
    check(channel)
    routing = route(channel)
    title = f"channel_{channel.name}"
    views = {Path("gds") / f"{title}.gds": framed(channel, routing, title),
             Path("spice") / f"{title}.spice": netlist(channel, title),
             Path("connections") / f"{channel.name}.txt": draw.connections(routing, GENERATOR)}
    return views, routing.report()


def main(argv=None):
    return run("python -m irtile.router.frame", Path("build/channels"), build, argv,
               (tech.TechError, schematic.SchematicError, DrawError))


if __name__ == "__main__":
    sys.exit(main())

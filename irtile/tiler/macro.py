import dataclasses
from functools import cache
from pathlib import Path

import gdstk

from irtile import schematic, tech
from irtile import template as row
from irtile.access import cell_pins, centred, rect
from irtile.cells import CELLS, module
from irtile.primitives import L1M1_MET1, M1M2_MET2, VIA_STACK
from irtile.router import draw
from irtile.views import antenna, lef
from irtile.router.channel import Channel
from irtile.router.route import route
from irtile.tiler.place import DECAP, FILL, TAP, TIE, TilerError, place
from irtile.tech import layer, rule, snap

# adder cell of the plan: the short name of its macros
ADDERS = {"fa_fb_1": "fb", "fa_cfa_1": "cfa", "fa_fb_2": "fb2", "fa_hb_1": "hb"}

SLICE_PINS = ("A", "B", "CI", "S", "CO")
BUS_PINS = ("A", "B", "S")
SUPPLIES = ("VPWR", "VGND")
BODY = {"VPB": "VPWR", "VNB": "VGND"}

# pin forms: A, B and S on via stacks in place, or in bus order on the top edge over a routed channel
PIN_FORMS = ("stack", "edge")

# In the edge form the row sits one site in from the left and right edges and one met1 pitch up from the bottom
# edge, so that the cells' n-well and implants and the VGND rail lie inside the outline, and the row's tracks stay on
# the grid. The stack form's outline is the row itself.
MARGIN_X = row.SITE_WIDTH
MARGIN_Y = row.MET1_PITCH

# The met2 stub of a stack pin runs this far above and below the access point.
STUB_REACH = row.MET1_PITCH

# boundaries tried between the runs of free columns that the A, B and S buses take
BOUNDARY_POINTS = 41

TIE_NET = "carry[0]"
TIE_HIGH_NET = "tie_high"


def macro_name(adder, bits, tie_low=False, pins="stack"):
    return f"rca{bits}_{ADDERS[adder]}" + ("_ci0" if tie_low else "") + ("_edge" if pins == "edge" else "")


@cache
def _drawn(name):
    return module(name).draw(schematic.read(name))


def sites(name):
    return module(name).SITES


def pin_columns(name):
    """{pin: (li1 column within the cell, y)} of a cell's access points."""
    found = {}
    for pin, (x, y) in cell_pins(_drawn(name)).items():
        column = round((x - row.LI1_OFFSET) / row.LI1_PITCH)
        if abs(row.li1_track(column) - x) > 1e-6:
            raise TilerError(f"{name}: pin {pin} at x = {x:g} um is on no li1 track")
        found[pin] = (column, y)
    return found


def check_request(adder, bits, pins="stack"):
    if pins not in PIN_FORMS:
        raise TilerError(f"unknown pin form {pins!r}: the macros take {' or '.join(PIN_FORMS)}")
    if adder not in ADDERS:
        raise TilerError(f"unknown adder {adder}: the macros take {', '.join(ADDERS)}")
    if adder not in CELLS:
        raise TilerError(f"adder {adder} has no cell layout yet: irtile draws {', '.join(name for name in ADDERS if name in CELLS)}")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise TilerError(f"bit count {bits!r} is not a whole number of 1 or more")


def spread(free, count):
    """count columns of free, in order and as evenly spaced as the list allows."""
    if count > len(free):
        raise TilerError(f"{count} top pins need {count} free columns, and the channel has {len(free)}")
    return [free[int((index + 0.5) * len(free) / count)] for index in range(count)]


def crossing(columns, bottom, top):
    """The density of a channel of the given width and {column: net} pins, and the sum of its trunk lengths."""
    spans = {}
    for column, net in (*bottom.items(), *top.items()):
        low, high = spans.get(net, (column, column))
        spans[net] = (min(low, column), max(high, column))
    change = [0] * (columns + 1)
    for low, high in spans.values():
        if low != high:
            change[low] += 1
            change[high + 1] -= 1
    found = running = 0
    for step in change:
        running += step
        found = max(found, running)
    return found, sum(high - low for low, high in spans.values())


def top_pins(free, bottom, bits, points=BOUNDARY_POINTS):
    """{column: net} of the top pins in bus order, each bus spread evenly over its own run of free columns.

    The two boundaries between the runs are taken from a grid over the free columns, and the pair that gives the
    least density wins, then the least trunk length, then the leftmost.
    """
    order = [[f"{pin}[{bit}]" for bit in range(bits)] for pin in BUS_PINS]
    if 3 * bits > len(free):
        raise TilerError(f"{3 * bits} top pins need {3 * bits} free columns, and the channel has {len(free)}")
    grid = sorted({round(len(free) * index / (points - 1)) for index in range(points)})
    columns = max(free + list(bottom)) + 1
    best = None
    for first in grid:
        for second in grid:
            runs = (free[:first], free[first:second], free[second:])
            if any(len(run) < bits for run in runs):
                continue
            top = {column: net for run, nets in zip(runs, order) for column, net in zip(spread(run, bits), nets)}
            score = crossing(columns, bottom, top)
            if best is None or score < best[0]:
                best = (score, top)
    return best[1]


@dataclasses.dataclass
class Macro:
    name: str
    adder: str
    bits: int
    tie_low: bool
    pins: str
    row: object
    instances: list
    ports: list
    channel: object = None
    routing: object = None

    def slices(self):
        return [self.row.find(f"slice{bit}") for bit in range(self.bits)]

    def margins(self):
        """(x, y) of the row's origin within the outline."""
        return (MARGIN_X, MARGIN_Y) if self.pins == "edge" else (0, 0)

    def width(self):
        return snap(2 * self.margins()[0] + self.row.sites * row.SITE_WIDTH)

    def height(self):
        if self.pins == "stack":
            return row.ROW_HEIGHT
        return snap(MARGIN_Y + row.ROW_HEIGHT + draw.height(self.routing.tracks))

    def counts(self):
        found = {}
        for placed in self.row.cells:
            found[placed.cell] = found.get(placed.cell, 0) + 1
        return found


def carry_net(bit, bits, tie_low):
    """The net on the CI of slice bit, or on the CO of slice bit - 1."""
    if bit == 0:
        return TIE_NET if tie_low else "CI"
    return "CO" if bit == bits else f"carry[{bit}]"


def connections(placed_row, adder, bits, tie_low):
    """[(instance, cell, {port: net})] of every cell of the row, left to right."""
    found = []
    for placed in placed_row.cells:
        ports = {port: BODY.get(port, port) for port in schematic.read(placed.cell).ports if port in SUPPLIES or port in BODY}
        if placed.cell == adder:
            bit = int(placed.instance.removeprefix("slice"))
            ports.update({"A": f"A[{bit}]", "B": f"B[{bit}]", "CI": carry_net(bit, bits, tie_low),
                          "S": f"S[{bit}]", "CO": carry_net(bit + 1, bits, tie_low)})
        elif placed.cell == TIE:
            ports.update({"HI": TIE_HIGH_NET, "LO": TIE_NET})
        found.append((placed.instance, placed.cell, ports))
    return found


def channel_pins(placed_row, adder, bits):
    """{column: (net, y within the row)} of every slice pin that the channel joins to the top edge."""
    columns = pin_columns(adder)
    found = {}
    for bit in range(bits):
        site = placed_row.find(f"slice{bit}").site
        for pin in BUS_PINS:
            column, y = columns[pin]
            found[site + column] = (f"{pin}[{bit}]", y)
    return found


def ports(bits, tie_low):
    found = [f"A[{bit}]" for bit in range(bits)] + [f"B[{bit}]" for bit in range(bits)]
    found += [] if tie_low else ["CI"]
    return found + [f"S[{bit}]" for bit in range(bits)] + ["CO", *SUPPLIES]


def plan(adder, bits, tie_low=False, pins="stack"):
    """The macro's row and connection list, and in the edge form its routed channel, before anything is drawn."""
    check_request(adder, bits, pins)
    name = macro_name(adder, bits, tie_low, pins)
    sizes = {cell: sites(cell) for cell in (adder, TAP, TIE, DECAP, FILL)}
    items = ([("tie0", TIE)] if tie_low else []) + [(f"slice{bit}", adder) for bit in range(bits)]
    if pins == "stack":
        placed_row = place(items, sizes)
        return Macro(name, adder, bits, tie_low, pins, placed_row, connections(placed_row, adder, bits, tie_low),
                     ports(bits, tie_low))

    # The top pins take only columns that hold no pin of a slice or of the tie, and the row grows until it has
    # enough of them.
    needed = 3 * bits
    placed_row = place(items, sizes)
    while True:
        taken = {placed.site + column for placed in placed_row.cells if placed.cell in (adder, TIE)
                 for column, _ in pin_columns(placed.cell).values()}
        free = [column for column in range(placed_row.sites) if column not in taken]
        if len(free) >= needed:
            break
        placed_row = place(items, sizes, placed_row.sites + needed - len(free))

    bottom = {column: net for column, (net, _) in channel_pins(placed_row, adder, bits).items()}
    top = top_pins(free, bottom, bits)
    channel = Channel(name, placed_row.sites, top, bottom)
    return Macro(name, adder, bits, tie_low, pins, placed_row, connections(placed_row, adder, bits, tie_low),
                 ports(bits, tie_low), channel, route(channel))


def _x(macro, site, x=0):
    return snap(macro.margins()[0] + site * row.SITE_WIDTH + x)


def _y(macro, y=0):
    return snap(macro.margins()[1] + y)


def pin_point(macro, instance, pin):
    """The access point of one cell pin in the macro's coordinates."""
    placed = macro.row.find(instance)
    x, y = cell_pins(_drawn(placed.cell))[pin]
    return _x(macro, placed.site, x), _y(macro, y)


def _landing(cell, x, y):
    half = rule("ct.1") / 2
    centred(cell, "li1", x, y, half, half)
    centred(cell, "mcon", x, y, half, half)
    centred(cell, "met1", x, y, *L1M1_MET1)


def _bar(x0, x1, y):
    """A met1 bar as tall as an L1M1_PR landing, from the landing around x0 to the one around x1."""
    return snap(x0 - L1M1_MET1[0]), snap(y - L1M1_MET1[1]), snap(x1 + L1M1_MET1[0]), snap(y + L1M1_MET1[1])


def jumpers(macro):
    """[(net, (x0, y0, x1, y1))] of the met1 bars on the carry track: the carry between slices, the tie's LO to the
    first CI, and the CI and CO pins out to the edges."""
    found = []
    bits = macro.bits
    for bit in range(1, bits):
        (x0, y0), (x1, _) = pin_point(macro, f"slice{bit - 1}", "CO"), pin_point(macro, f"slice{bit}", "CI")
        found.append((carry_net(bit, bits, macro.tie_low), _bar(x0, x1, y0)))
    x, y = pin_point(macro, "slice0", "CI")
    if macro.tie_low:
        low, _ = pin_point(macro, "tie0", "LO")
        found.append((TIE_NET, _bar(low, x, y)))
    else:
        _, y0, x1, y1 = _bar(x, x, y)
        found.append(("CI", (0, y0, x1, y1)))
    x, y = pin_point(macro, f"slice{bits - 1}", "CO")
    x0, y0, _, y1 = _bar(x, x, y)
    found.append(("CO", (x0, y0, macro.width(), y1)))
    return found


def top_pin_shapes(macro):
    """{net: [(x0, y0, x1, y1)]} of each top pin's met2, from the edge down to its trunk's via1 landing."""
    routing = macro.routing
    base = _y(macro, row.ROW_HEIGHT)
    top = macro.height()
    half = rule("m2.1") / 2
    found = {}
    for column, net in sorted(macro.channel.top.items()):
        x = _x(macro, column, row.LI1_OFFSET)
        y = snap(base + draw.track_y(routing, routing.tracks_at(net, column)[-1]))
        found[net] = [(snap(x - half), y, snap(x + half), top),
                      (snap(x - M1M2_MET2[0]), snap(y - M1M2_MET2[1]), snap(x + M1M2_MET2[0]), snap(y + M1M2_MET2[1]))]
    return found


def stack_points(macro):
    """{net: (x, y)} of the access point of each slice's A, B and S."""
    return {f"{pin}[{bit}]": pin_point(macro, f"slice{bit}", pin) for bit in range(macro.bits) for pin in BUS_PINS}


def stack_pin_shapes(macro):
    """{net: [(x0, y0, x1, y1)]} of each stack pin's met2: the M1M2_PR landing and a stub along the column."""
    half = rule("m2.1") / 2
    return {net: [(snap(x - M1M2_MET2[0]), snap(y - M1M2_MET2[1]), snap(x + M1M2_MET2[0]), snap(y + M1M2_MET2[1])),
                  (snap(x - half), snap(y - STUB_REACH), snap(x + half), snap(y + STUB_REACH))]
            for net, (x, y) in stack_points(macro).items()}


def rails(macro):
    """{supply: (x0, y0, x1, y1)} of the row's met1 rails."""
    x0, x1 = _x(macro, 0), _x(macro, macro.row.sites)
    half = row.RAIL_WIDTH / 2
    return {supply: (x0, _y(macro, y - half), x1, _y(macro, y + half))
            for supply, y in (("VGND", 0), ("VPWR", row.ROW_HEIGHT))}


def _label(cell, name, text, x, y):
    number, texttype = layer(name)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def layout(macro):
    """The macro as a GDS library, with the row's cells, and in the edge form the channel, as references."""
    names = sorted({placed.cell for placed in macro.row.cells})
    cells = {name: _drawn(name) for name in names}
    top = gdstk.Cell(macro.name)
    for placed in macro.row.cells:
        top.add(gdstk.Reference(cells[placed.cell], (_x(macro, placed.site), _y(macro))))
    library = gdstk.Library(macro.name, unit=1e-6, precision=1e-9)
    library.add(top, *cells.values())

    if macro.pins == "stack":
        shapes = stack_pin_shapes(macro)
        for net, (x, y) in stack_points(macro).items():
            for name, (half_x, half_y) in VIA_STACK:
                centred(top, name, x, y, half_x, half_y)
            x0, y0, x1, y1 = shapes[net][1]
            rect(top, "met2", x0, y0, x1, y1)
            _label(top, "met2.label", net, x, y)
    else:
        # channel, with each bottom branch ending on its slice pin
        bottom = {column: snap(y - row.ROW_HEIGHT)
                  for column, (_, y) in channel_pins(macro.row, macro.adder, macro.bits).items()}
        height = draw.height(macro.routing.tracks)
        channel = draw.channel_cell(macro.routing, f"{macro.name}_channel", bottom, height, top_stack=False)
        top.add(gdstk.Reference(channel, (MARGIN_X, _y(macro, row.ROW_HEIGHT))))
        library.add(channel)
        for net, shapes in top_pin_shapes(macro).items():
            x0, _, x1, y1 = shapes[0]
            _label(top, "met2.label", net, (x0 + x1) / 2, y1 - rule("m2.1") / 2)

    # carry track
    for net, (x0, y0, x1, y1) in jumpers(macro):
        rect(top, "met1", x0, y0, x1, y1)
        for x in (x0 + L1M1_MET1[0], x1 - L1M1_MET1[0]):
            if 0 < x - L1M1_MET1[0] and x + L1M1_MET1[0] < macro.width():
                _landing(top, x, (y0 + y1) / 2)
        if net in ("CI", "CO"):
            _label(top, "met1.label", net, x0 + L1M1_MET1[0] if net == "CO" else x1 - L1M1_MET1[0], (y0 + y1) / 2)

    for supply, (x0, y0, x1, y1) in rails(macro).items():
        _label(top, "met1.label", supply, (x0 + x1) / 2, (y0 + y1) / 2)
    return library


def used_cells(macro):
    """The cells of the macro, in order of first use."""
    return list(dict.fromkeys(cell for _, cell, _ in macro.instances))


def netlist(macro, generator):
    """The macro's schematic, written from the connection list, with the subcircuits of the cells that it uses."""
    lines = [f"* {generator}"]
    for cell in used_cells(macro):
        lines += [schematic.read(cell).path.read_text().rstrip("\n"), ""]
    lines.append(f".subckt {macro.name} {' '.join(macro.ports)}")
    for instance, cell, ports in macro.instances:
        nets = [ports[port] for port in schematic.read(cell).ports]
        lines.append(f"x{instance} {' '.join(nets)} {cell}")
    lines += [f".ends {macro.name}", ""]
    return "\n".join(lines)


def _bus(ports):
    """[(name, width or None)] of the ports, with the bits of each bus taken together."""
    found = []
    for port in ports:
        name = port.split("[")[0]
        if "[" in port:
            if found and found[-1][0] == name:
                found[-1] = (name, found[-1][1] + 1)
            else:
                found.append((name, 1))
        else:
            found.append((name, None))
    return found


DIRECTIONS = {"A": "input", "B": "input", "CI": "input", "S": "output", "CO": "output"}


def _header(macro):
    ports = _bus(macro.ports)
    lines = [f"module {macro.name} ({', '.join(name for name, _ in ports)});"]
    for name, width in ports:
        lines.append(f"  {DIRECTIONS.get(name, 'inout')} {f'[{width - 1}:0] ' if width else ''}{name};")
    return lines


def verilog(macro, generator):
    """The macro's structural Verilog, written from the connection list."""
    lines = [f"// {generator}", *_header(macro)]
    carries = [net for _, _, nets in macro.instances for net in nets.values() if net.startswith("carry[")]
    bits = sorted({int(net[6:-1]) for net in carries})
    lines.append("")
    if bits:
        lines.append(f"  wire [{bits[-1]}:{bits[0]}] carry;")
    if macro.tie_low:
        lines.append(f"  wire {TIE_HIGH_NET};")
    if bits or macro.tie_low:
        lines.append("")
    for instance, cell, ports in macro.instances:
        connected = ", ".join(f".{port}({ports[port]})" for port in schematic.read(cell).ports)
        lines.append(f"  {cell} {instance} ({connected});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def blackbox(macro, generator):
    """The macro's ports alone, for synthesis and for a block that reads the macro as a hard macro."""
    return "\n".join([f"// {generator}", "(* blackbox *)", *_header(macro), "endmodule", ""])


def _rectangle(name, box):
    number, datatype = layer(name)
    return gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype)


def pin_shapes(macro):
    """{port: [(metal, (x0, y0, x1, y1))]} of every port of the macro."""
    signals = stack_pin_shapes(macro) if macro.pins == "stack" else top_pin_shapes(macro)
    found = {net: [("met2", box) for box in boxes] for net, boxes in signals.items()}
    found.update({net: [("met1", box)] for net, box in jumpers(macro) if net in ("CI", "CO")})
    found.update({supply: [("met1", box)] for supply, box in rails(macro).items()})
    return {port: found[port] for port in macro.ports}


def antenna_figures(macro):
    """{net: {keyword: area in um2}}: the antenna figures of the cell pins on each net, added up."""
    figures = {cell: antenna.figures(_drawn(cell), schematic.read(cell)) for cell in used_cells(macro)}
    found = {}
    for _, cell, ports in macro.instances:
        for port, net in ports.items():
            for keyword, area in figures[cell].get(port, {}).items():
                found.setdefault(net, {}).setdefault(keyword, 0.0)
                found[net][keyword] += area
    return found


@cache
def _cell_metal(name, metal):
    """A cell's metal on one layer, merged, without the met1 rails that the macro's supply pins hold."""
    cell = _drawn(name)
    merged = gdstk.boolean([polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer(metal)], [], "or")
    if metal != "met1":
        return merged
    width, half = snap(sites(name) * row.SITE_WIDTH), row.RAIL_WIDTH / 2
    rails = [_rectangle(metal, (0, y - half, width, y + half)) for y in (0, row.ROW_HEIGHT)]
    return gdstk.boolean(merged, rails, "not")


def obstructions(macro, library, shapes):
    """{metal: [polygon]} of all metal that no pin shape holds.

    Each cell's metal is merged once and copied to its places, and only the top cell's own wiring and the channel
    are merged across the macro, so the cost grows with the bits and not with their square.
    """
    top = next(cell for cell in library.cells if cell.name == macro.name)
    channel = [cell for cell in library.cells if cell.name == f"{macro.name}_channel"]
    origin = (MARGIN_X, _y(macro, row.ROW_HEIGHT))
    found = {}
    for metal in ("li1", "met1", "met2"):
        wanted = layer(metal)
        wired = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == wanted]
        wired += [polygon.copy().translate(*origin) for cell in channel for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == wanted]
        pins = [_rectangle(metal, box) for boxes in shapes.values() for one, box in boxes if one == metal]
        found[metal] = gdstk.boolean(gdstk.boolean(wired, [], "or"), pins, "not")
        for placed in macro.row.cells:
            found[metal] += [polygon.copy().translate(_x(macro, placed.site), _y(macro))
                             for polygon in _cell_metal(placed.cell, metal)]
    return found


def abstract(macro, library, generator):
    """The macro's LEF: CLASS BLOCK, each port on its own metal, and an obstruction over all other metal."""
    shapes = pin_shapes(macro)
    figures = antenna_figures(macro)
    direction = {"A": "INPUT", "B": "INPUT", "CI": "INPUT", "S": "OUTPUT", "CO": "OUTPUT"}
    lines = [f"# {generator}", lef.HEADER.rstrip("\n"), f"MACRO {macro.name}", "  CLASS BLOCK ;", f"  FOREIGN {macro.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {lef.number(macro.width())} BY {lef.number(macro.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in macro.ports:
        name = port.split("[")[0]
        lines += [f"  PIN {port}", f"    DIRECTION {direction.get(name, 'INOUT')} ;",
                  f"    USE {lef.SUPPLIES.get(port, 'SIGNAL')} ;"]
        lines += [f"    {keyword} {area:.4f} ;" for keyword, area in figures.get(port, {}).items() if port not in SUPPLIES]
        lines.append("    PORT")
        for metal, box in shapes[port]:
            lines += [f"      LAYER {metal} ;", f"        RECT {' '.join(lef.number(value) for value in box)} ;"]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for metal, polygons in obstructions(macro, library, shapes).items():
        if polygons:
            lines += [f"    LAYER {metal} ;", *(f"      {lef.shape(polygon)}" for polygon in polygons)]
    lines += ["  END", f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def views(adder, bits, tie_low=False, generator="written by irtile macro", models=False, pins="stack"):
    """{file name: view} of one macro: its GDS, LEF, structural Verilog, black-box module and schematic, and with
    models the function model of each cell that the Verilog instantiates."""
    return built(adder, bits, tie_low, generator, models, pins)[1]


def built(adder, bits, tie_low=False, generator="written by irtile macro", models=False, pins="stack"):
    """The macro's plan and its views."""
    tech.check_kit()
    macro = plan(adder, bits, tie_low, pins)
    library = layout(macro)
    found = {Path(f"{macro.name}.gds"): library,
             Path(f"{macro.name}.lef"): abstract(macro, library, generator),
             Path(f"{macro.name}.v"): verilog(macro, generator),
             Path("blackbox") / f"{macro.name}.v": blackbox(macro, generator),
             Path(f"{macro.name}.spice"): netlist(macro, generator)}
    if models:
        found.update({Path(f"{cell}.v"): (schematic.CELLS / f"{cell}.v").read_text() for cell in used_cells(macro)})
    return macro, found

import gdstk

from irtile.primitives import DrawError
from irtile.tech import layer

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
GATE = "ANTENNAGATEAREA"
DIFFUSION = "ANTENNADIFFAREA"

# a cut joins every conductor of these layers that it overlaps
CUTS = {"mcon": ("li1", "met1"), "licon1": ("li1", "poly", "diff")}


class AntennaError(DrawError):
    pass


def on_layer(cell, name):
    wanted = layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == wanted]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def overlaps(one, other):
    (ax0, ay0), (ax1, ay1) = one.bounding_box()
    (bx0, by0), (bx1, by1) = other.bounding_box()
    if ax1 <= bx0 or bx1 <= ax0 or ay1 <= by0 or by1 <= ay0:
        return False
    return area(gdstk.boolean(one, other, "and")) > 0


def conductors(cell):
    """The cell's conductors as (layer, polygon) and, for each, the indices of those that a cut joins to it.

    Overlapping polygons of one layer merge into one conductor. Diffusion is cut by poly into its source and
    drain pieces, and the channels under the gates join nothing.
    """
    diff, poly = on_layer(cell, "diff"), on_layer(cell, "poly")
    found = [(name, polygon) for name in ("li1", "met1", "poly") for polygon in gdstk.boolean(on_layer(cell, name), [], "or")]
    found += [("diff", polygon) for polygon in gdstk.boolean(diff, poly, "not")]
    links = [set() for _ in found]
    for cut, layers in CUTS.items():
        for one in on_layer(cell, cut):
            joined = [index for index, (name, polygon) in enumerate(found) if name in layers and overlaps(one, polygon)]
            for index in joined:
                links[index].update(joined)
    return found, links


def traced(links, start):
    reached, waiting = {start}, [start]
    while waiting:
        for index in links[waiting.pop()] - reached:
            reached.add(index)
            waiting.append(index)
    return reached


def figures(cell, schematic):
    """The antenna figures of every signal pin, read from the drawn shapes, as {pin: {keyword: area in um2}}.

    The keywords are ANTENNAGATEAREA, the poly over diffusion of every gate on the pin's net, and ANTENNADIFFAREA,
    the source and drain pieces that a licon of the net lands on. A pin carries each keyword whose area is not
    zero, in that order, so an output that also drives a gate in the cell carries both.
    """
    found, links = conductors(cell)
    diff = on_layer(cell, "diff")
    labels = {}
    for text in cell.labels:
        if (text.layer, text.texttype) == layer("li1.label"):
            labels.setdefault(text.text, text.origin)
    result = {}
    for port in schematic.ports:
        if port in SUPPLIES:
            continue
        if port not in labels:
            raise AntennaError(f"{cell.name}: pin {port} has no li1 label")
        x, y = labels[port]
        start = [index for index, (name, polygon) in enumerate(found) if name == "li1" and polygon.contain((x, y))]
        if not start:
            raise AntennaError(f"{cell.name}: the label of pin {port} at ({x:g}, {y:g}) lies on no li1")

        # gate and diffusion of the net
        net = traced(links, start[0])
        gate = sum(area(gdstk.boolean(found[index][1], diff, "and")) for index in net if found[index][0] == "poly")
        drain = sum(found[index][1].area() for index in net if found[index][0] == "diff")
        figure = {keyword: round(value, 6) for keyword, value in ((GATE, gate), (DIFFUSION, drain)) if value > 0}
        if not figure:
            raise AntennaError(f"{cell.name}: pin {port} reaches neither a gate nor a diffusion")

        # The schematic must agree, since a pin that reaches the wrong terminals in the layout would get the
        # wrong keyword.
        wanted = {GATE: any(one.gate == port for one in schematic.devices),
                  DIFFUSION: any(port in (one.drain, one.source) for one in schematic.devices)}
        for keyword, present in wanted.items():
            if present != (keyword in figure):
                drawn = "reaches" if keyword in figure else "does not reach"
                terminal = "a gate" if keyword == GATE else "a source or drain"
                raise AntennaError(f"{cell.name}: pin {port} {drawn} {terminal} in the layout, unlike {schematic.path}")
        result[port] = figure
    return result

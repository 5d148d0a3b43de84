import gdstk

from irtile import template as row
from irtile.tech import layer
from irtile.views import antenna

SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}
HEADER = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'


class LefError(Exception):
    pass


def number(value):
    return f"{value:.3f}"


def shape(polygon):
    points = polygon.points
    xs, ys = sorted({round(x, 4) for x, _ in points}), sorted({round(y, 4) for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {number(xs[0])} {number(ys[0])} {number(xs[1])} {number(ys[1])} ;"
    return "POLYGON " + " ".join(f"{number(x)} {number(y)}" for x, y in points) + " ;"


def on_layer(cell, name):
    wanted = layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == wanted]


def holding(polygons, point):
    return [polygon for polygon in polygons if polygon.contain(point)]


def reached(cell, li1, met1):
    """The met1 polygons that an mcon joins to the given li1 polygons."""
    cuts = [cut for cut in on_layer(cell, "mcon") if not gdstk.boolean(cut, li1, "not")]
    return [polygon for polygon in met1 if gdstk.boolean(polygon, cuts, "and")]


def site_lef(generator):
    return (f"# {generator}\n{HEADER}SITE {row.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY {row.SITE_SYMMETRY} ;\n"
            f"  SIZE {number(row.SITE_WIDTH)} BY {number(row.ROW_HEIGHT)} ;\nEND {row.SITE_NAME}\n\nEND LIBRARY\n")


def direction(schematic, port):
    if port in SUPPLIES:
        return "INOUT"
    if any(port in (one.drain, one.source) for one in schematic.devices):
        return "OUTPUT"
    if any(port == one.gate for one in schematic.devices):
        return "INPUT"
    raise LefError(f"{schematic.path}: port {port} reaches no device")


def macro_lef(cell, schematic, width, kind, generator):
    """The abstract of a row cell, read from its drawn shapes and labels."""
    li1, met1 = on_layer(cell, "li1"), on_layer(cell, "met1")
    antennas = antenna.figures(cell, schematic)
    labels = {}
    for text in cell.labels:
        labels.setdefault((text.layer, text.texttype), {}).setdefault(text.text, text.origin)
    used = set()
    lines = [f"# {generator}", HEADER.rstrip("\n"), f"MACRO {cell.name}", f"  CLASS {kind} ;", f"  FOREIGN {cell.name} ;",
             "  ORIGIN 0.000 0.000 ;", f"  SIZE {number(width)} BY {number(row.ROW_HEIGHT)} ;", "  SYMMETRY X Y ;",
             f"  SITE {row.SITE_NAME} ;"]
    for port in schematic.ports:
        if port in ("VPB", "VNB"):
            well = "nwell" if port == "VPB" else "pwell"
            box = (0, row.WELL_EDGE, width, row.ROW_HEIGHT) if port == "VPB" else (0, 0, width, row.WELL_EDGE)
            shapes = [(well, [f"RECT {' '.join(number(value) for value in box)} ;"])]
        else:
            metal, polygons = ("met1", met1) if port in SUPPLIES else ("li1", li1)
            point = labels.get(layer(f"{metal}.label"), {}).get(port)
            found = holding(polygons, point) if point else []
            if not found:
                raise LefError(f"{cell.name}: no {metal} carries the label {port}")
            shapes = [(metal, found)]

            # Met1 that an mcon joins to the pin's li1 carries the pin's own net, and the router's via landing may
            # merge with it, so it is listed with the pin and not as an obstruction.
            if metal == "li1":
                shapes.append(("met1", reached(cell, found, met1)))
            used.update(id(polygon) for _, group in shapes for polygon in group)
            shapes = [(name, [shape(polygon) for polygon in group]) for name, group in shapes if group]
        lines += [f"  PIN {port}", f"    DIRECTION {direction(schematic, port)} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        lines += [f"    {keyword} {area:.4f} ;" for keyword, area in antennas.get(port, {}).items()]
        lines.append("    PORT")
        for name, rects in shapes:
            lines += [f"      LAYER {name} ;", *(f"        {rect}" for rect in rects)]
        lines += ["    END", f"  END {port}"]
    rest = [(name, [polygon for polygon in polygons if id(polygon) not in used]) for name, polygons in (("li1", li1), ("met1", met1))]
    if any(polygons for _, polygons in rest):
        lines.append("  OBS")
        for name, polygons in rest:
            if polygons:
                lines += [f"    LAYER {name} ;", *(f"      {shape(polygon)}" for polygon in polygons)]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

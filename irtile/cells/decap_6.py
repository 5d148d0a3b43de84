from irtile import template as row
from irtile.primitives import CellLayout, DrawError, rail_reach
from irtile.tech import rule, snap

SITES = 6
GATE_COLUMN = 3


def draw(schematic):
    nfet, pfet = schematic.fingers("nfet", gate="VPWR"), schematic.fingers("pfet", gate="VGND")
    if len(nfet) != 1 or len(pfet) != 1:
        raise DrawError(f"{schematic.path}: decap_6 is drawn with one long device of each kind")
    layout = CellLayout("decap_6", SITES)
    cut = rule("licon.1") / 2

    # The pfet starts on the well's inner edge, and the p gate's contact row sits licon.9 + psdm.5a below it.
    # psdm starts psd.5a below the pfet, which leaves licon.9 between it and the row.
    p_bottom = snap(row.WELL_EDGE + rule("difftap.8"))
    p_top = snap(p_bottom + pfet[0].width)
    p_row = snap(p_bottom - rule("licon.9+psdm.5a") - cut)
    layout.implants(upper_edge=snap(p_bottom - rule("psd.5a")))
    layout.well_labels()

    # The n gate clears the p gate's contact row by poly.2, and its own row keeps licon.14 above the nfet.
    n_bottom, n_top = row.NMOS_BOTTOM, snap(row.NMOS_BOTTOM + nfet[0].width)
    n_room = snap(p_row - cut - rule("licon.8") - rule("poly.2") - rule("poly.8"))
    if n_top > n_room + 1e-9:
        raise DrawError(f"{schematic.path}: an nfet of {nfet[0].width:g} um reaches y = {n_top:g}, over the "
                        f"{n_room:g} that the p gate's contact row leaves")
    n_row = snap(n_top + rule("licon.14") + cut)

    # devices
    n_gate, n_ends = layout.long_device("nfet", GATE_COLUMN, schematic.length("nfet", gate="VPWR"), n_bottom, n_top)
    p_gate, p_ends = layout.long_device("pfet", GATE_COLUMN, schematic.length("pfet", gate="VGND"), p_bottom, p_top)

    # gate contact rows
    # Each gate reaches into the band between the devices along one half of the cell, so the two rows
    # sit side by side and the two polys keep poly.2 apart across the middle.
    middle = row.gate_column(GATE_COLUMN)
    left, right = snap(middle - rule("poly.2") / 2), snap(middle + rule("poly.2") / 2)
    layout.rect("poly", p_gate[0], p_row - cut - rule("licon.8"), left, p_bottom - rule("poly.8"))
    layout.rect("poly", right, n_top + rule("poly.8"), n_gate[1], n_row + cut + rule("licon.8"))
    p_contacts = layout.gate_row(p_gate[0], left, p_row)
    n_contacts = layout.gate_row(right, n_gate[1], n_row)

    # VGND plate over the n gate, up to the p gate's row
    for x, centres in n_ends:
        layout.rail_strap("nfet", x, centres)
    vgnd_top = snap(n_contacts[1] - rule("li.3"))
    layout.li1(n_ends[0][0] - cut, rail_reach("nfet"), n_ends[1][0] + cut, vgnd_top)
    layout.li1(n_ends[0][0] - cut, vgnd_top, p_contacts[2], p_contacts[3])

    # VPWR plate over the p gate, down to the n gate's row
    straps = [layout.rail_strap("pfet", x, centres) for x, centres in p_ends]
    vpwr_bottom = min(strap[1] for strap in straps)
    if vpwr_bottom - p_contacts[3] < rule("li.3") - 1e-9:
        raise DrawError(f"{schematic.path}: the VPWR plate comes within li.3 of the p gate's contact row")
    layout.li1(p_ends[0][0] - cut, vpwr_bottom, p_ends[1][0] + cut, rail_reach("pfet"))
    layout.li1(n_contacts[0], n_contacts[1], p_ends[1][0] + cut, vpwr_bottom)
    return layout.finish()

from irtile import template as row
from irtile.primitives import ANYWHERE, CellLayout, DrawError
from irtile.tech import rule

SITES = 3


def draw(schematic):
    nfet, pfet = schematic.fingers("nfet", gate="A", drain="Y"), schematic.fingers("pfet", gate="A", drain="Y")
    if len(nfet) != 2 or len(pfet) != 2:
        raise DrawError(f"{schematic.path}: inv_2 is drawn as two fingers of each device")
    layout = CellLayout("inv_2", SITES)
    layout.implants()
    layout.well_labels()

    # input pad in site 0, between the two source straps of that column
    pad = layout.gate_contact(row.site_centre(0))
    access = row.carry_y()
    a = layout.li1(pad[0], pad[1], pad[2], access + rule("ct.1") / 2)
    below, above = a[1] - rule("li.3") - rule("li.5"), a[3] + rule("li.3") + rule("li.5")

    # devices
    n = layout.diffusion("nfet", 0, 2, schematic.width("nfet", gate="A"), {0: (ANYWHERE[0], below), 1: ANYWHERE, 2: ANYWHERE})
    p = layout.diffusion("pfet", 0, 2, schematic.width("pfet", gate="A"), {0: (above, ANYWHERE[1]), 1: ANYWHERE, 2: ANYWHERE})
    for column in (1, 2):
        layout.gate(column, row.POLY_BOTTOM, row.POLY_TOP)
    layout.poly_bar(row.site_centre(0), row.gate_column(2))

    # wiring
    for site in (0, 2):
        layout.rail_strap("nfet", *n[site])
        layout.rail_strap("pfet", *p[site])
    layout.strap(n[1][0], n[1][1] + p[1][1])
    layout.pin("A", row.site_centre(0), access)
    layout.pin("Y", row.site_centre(1), access)
    return layout.finish()

from irtile import template as row
from irtile.primitives import ANYWHERE, CellLayout
from irtile.tech import rule

SITES = 3


def draw(schematic):
    layout = CellLayout("tie", SITES)
    layout.implants()
    layout.well_labels()
    access = row.carry_y()

    # the nfet drives LO from gate column 1, the pfet drives HI from gate column 2
    n = layout.diffusion("nfet", 0, 1, schematic.width("nfet", drain="LO", gate="HI"), {0: ANYWHERE, 1: ANYWHERE})
    p = layout.diffusion("pfet", 1, 2, schematic.width("pfet", drain="HI", gate="LO"), {1: ANYWHERE, 2: ANYWHERE})
    layout.gate(1, row.POLY_BOTTOM, row.GATE_CONTACT_Y)
    layout.gate(2, row.GATE_CONTACT_Y, row.POLY_TOP)

    # gate pads in sites 0 and 2
    hi_pad = layout.gate_contact(row.site_centre(0))
    lo_pad = layout.gate_contact(row.site_centre(2))
    layout.poly_bar(row.site_centre(0), row.gate_column(1))
    layout.poly_bar(row.gate_column(2), row.site_centre(2))

    # sources
    layout.rail_strap("nfet", *n[0])
    layout.rail_strap("pfet", *p[2])

    # HI runs up site 0 and across to the pfet drain
    drain = layout.strap(p[1][0], p[1][1])
    turn = drain[1] + rule("li.1")
    layout.li1(hi_pad[0], hi_pad[1], hi_pad[2], turn)
    layout.li1(hi_pad[0], drain[1], drain[2], turn)

    # LO runs across from the nfet drain and up site 2
    drain = layout.strap(n[1][0], n[1][1])
    turn = drain[3] - rule("li.1")
    layout.li1(drain[0], turn, lo_pad[2], drain[3])
    layout.li1(lo_pad[0], turn, lo_pad[2], access + rule("ct.1") / 2)

    layout.pin("HI", row.site_centre(0), access)
    layout.pin("LO", row.site_centre(2), access)
    return layout.finish()

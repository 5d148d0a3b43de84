from irtile import template as row
from irtile.primitives import ANYWHERE, CellLayout, DrawError, rail_reach
from irtile.tech import rule, snap

SITES = 6
GATES = (2, 3, 4)


def draw(schematic):
    nfet, pfet = schematic.fingers("nfet", gate="VPWR"), schematic.fingers("pfet", gate="VGND")
    if len(nfet) != len(GATES) or len(pfet) != len(GATES):
        raise DrawError(f"{schematic.path}: decap_6 is drawn with {len(GATES)} fingers of each device")
    layout = CellLayout("decap_6", SITES)
    layout.implants()
    layout.well_labels()
    bar = rule("poly.1a") / 2

    # The pfet gates meet in a bar that drops to a pad in site 5, and the nfet gates meet one poly
    # space below it and run out to a pad in site 0. Neither pad has diffusion beside it.
    p_pad_y = row.GATE_CONTACT_Y
    p_bar_y = snap(p_pad_y + rule("licon.1") / 2 + rule("licon.8a") - bar)
    n_bar_y = snap(p_bar_y - 2 * bar - rule("poly.2"))
    n_pad_y = snap(n_bar_y + bar + rule("licon.1") / 2 + rule("licon.8a") - 2 * bar)
    top_contact = snap(n_pad_y - rule("licon.1") / 2 - rule("licon.15") - rule("licon.4"))

    # devices
    first, last = GATES[0] - 1, GATES[-1]
    contacts = {site: (ANYWHERE[0], top_contact) for site in range(first, last + 1)}
    n = layout.diffusion("nfet", first, last, schematic.width("nfet", gate="VPWR"), contacts)
    p = layout.diffusion("pfet", first, last, schematic.width("pfet", gate="VGND"), {site: ANYWHERE for site in range(first, last + 1)})
    for column in GATES:
        layout.gate(column, row.POLY_BOTTOM, n_bar_y + bar)
        layout.gate(column, p_bar_y - bar, row.POLY_TOP)

    # gate ties
    n_pad = layout.gate_contact(row.site_centre(0), n_pad_y)
    p_pad = layout.gate_contact(row.site_centre(SITES - 1), p_pad_y)
    layout.poly_bar(row.site_centre(0), row.gate_column(GATES[-1]), n_bar_y, bar)
    layout.poly_bar(row.gate_column(GATES[0]), row.site_centre(SITES - 1), p_bar_y, bar)
    layout.li1(n_pad[0], n_pad[1], n_pad[2], rail_reach("pfet"))
    layout.li1(p_pad[0], rail_reach("nfet"), p_pad[2], p_pad[3])

    # channels to the rails
    for site in range(first, last + 1):
        layout.rail_strap("nfet", *n[site])
        layout.rail_strap("pfet", *p[site])
    return layout.finish()

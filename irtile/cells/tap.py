from irtile import template as row
from irtile.primitives import CellLayout, licon_column
from irtile.tech import rule, snap

SITES = 1


def draw(schematic):
    layout = CellLayout("tap", SITES)
    top, x = row.ROW_HEIGHT, row.site_centre(0)

    # Each tap's own implant keeps nsdm.1 and psdm.1 from the same implant of the neighbours' bands,
    # and the strips along the rails carry those bands through the cell.
    p_implant = (row.IMPLANT_OVERHANG, row.NEIGHBOUR_PSDM_BOTTOM - rule("psdm.1"))
    n_implant = (row.NEIGHBOUR_NSDM_TOP + rule("nsdm.1"), top - row.IMPLANT_OVERHANG)
    layout.rect("nsdm", 0, -row.IMPLANT_OVERHANG, layout.width, p_implant[0])
    layout.rect("psdm", 0, p_implant[0], layout.width, p_implant[1])
    layout.rect("nsdm", 0, n_implant[0], layout.width, n_implant[1])
    layout.rect("psdm", 0, n_implant[1], layout.width, top + row.IMPLANT_OVERHANG)

    # taps
    for (low, high), kind, enclosure in ((p_implant, "nfet", "psd.5a"), (n_implant, "pfet", "nsd.5a")):
        low, high = snap(low + rule(enclosure)), snap(high - rule(enclosure))
        layout.rect("tap", x - rule("licon.1") / 2, low, x + rule("licon.1") / 2, high)
        centres = licon_column(low + rule("licon.7"), high - rule("licon.7"), kind)
        for y in centres:
            layout.cut("licon1", x, y)
        layout.rail_strap(kind, x, centres)
    return layout.finish()

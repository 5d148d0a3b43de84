from irtile.primitives import CellLayout

SITES = 1


def draw(schematic):
    layout = CellLayout("fill_1", SITES)
    layout.implants()
    layout.well_labels()
    return layout.finish()

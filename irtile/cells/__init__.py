import importlib

# cell name: its LEF class
CELLS = {
    "inv_2": "CORE",
    "tie": "CORE",
    "tap": "CORE WELLTAP",
    "fill_1": "CORE SPACER",
    "decap_6": "CORE SPACER",
    "fa_fb_1": "CORE",
    "fa_cfa_1": "CORE",
}


def module(name):
    return importlib.import_module(f"irtile.cells.{name}")


def unknown(names):
    """The complaint about the first name that is no drawn cell, or None."""
    found = [name for name in names if name not in CELLS]
    return f"unknown cell {found[0]}: irtile draws {', '.join(CELLS)}" if found else None

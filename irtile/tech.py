import os

KIT = "sky130A"

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

RULES = {
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "nsd.10b": 0.07011,
    "nsdm.1": 0.38,
    "nsdm.2": 0.38,
    "nsd.5a": 0.125,
    "psdm.1": 0.38,
    "psdm.2": 0.38,
    "psd.5a": 0.125,
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.36,
    "lvtn.4b": 0.18,
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.4": 0.09,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.14": 0.19,
    "licon.15": 0.1,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
}

# Magic's sky130A rules join licon.9 and psdm.5a into one spacing from a poly contact to p-diffusion.
RULES["licon.9+psdm.5a"] = 0.235

# The rules accept 0.36 um inside areaid.standardc, but the combined models have no bin below this width.
MODEL_MIN_WIDTH = 0.42

GATE_LENGTH = 0.15

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
}


class TechError(Exception):
    pass


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise TechError(f"irtile/tech.py has no rule {name!r}") from None


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise TechError(f"irtile/tech.py has no layer {name!r}") from None


def check_kit(name=None):
    name = os.environ.get("PDK", KIT) if name is None else name
    if name != KIT:
        raise TechError(f"unknown kit {name!r}: irtile draws for {KIT} only")
    return name


def snap(value):
    return round(round(value / GRID) * GRID, 6)

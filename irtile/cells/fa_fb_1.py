import sys

from irtile.cells import adder
from irtile.cells.adder import RAIL

SITES = 16

NODES = {
    "carry_left": ("carry_down_left", "carry_up_left"),
    "carry_right": ("carry_down_right", "carry_up_right"),
    "sum_left": ("sum_down_left", "sum_up_left"),
    "sum_right": ("sum_down_right", "sum_up_right"),
}

# The sum gate's x4 shares the first strip with the carry gate's x5, so both CI gates sit at the left edge.
STRIPS = [
    (0, ["sum_right", RAIL, "carry_right", "carry_left"], ["CI", "A", "CI"]),
    (4, ["carry_right", "CON", "carry_left", RAIL], ["B", "A", "B"]),
    (8, ["sum_left", "SN", "sum_right", "sum_left", RAIL, "S"], ["A", "CON", "B", "CON", "SN"]),
    (14, [RAIL, "CO"], ["CON"]),
]

PADS = [
    ((1,), ("site", 0)),
    ((2,), ("column", 2)),
    ((3,), ("site", 3)),
    ((5,), ("site", 4)),
    ((6,), ("column", 6)),
    ((7,), ("column", 7)),
    ((9,), ("site", 8)),
    ((10,), ("column", 10)),
    ((11,), ("column", 11)),
    ((12,), ("column", 12)),
    ((13,), ("column", 13)),
    ((15,), ("site", 14)),
]

CROSSINGS = {"CON", "SN", "S", "CO"}

# net, resource (met1 track T1 to T7, or li1 lane L2, G, P1, P2), and the two ends, where a pin end is its
# access point and the route runs on that pin's track
ROUTES = [
    ("CI", "P1", ("pad", 1), ("pad", 3)),
    ("A", "T4", ("pin", "A"), ("pad", 6)),
    ("A", "L2", ("pad", 6), ("pad", 9)),
    ("B", "T5", ("pad", 5), ("pin", "B")),
    ("B", "T5", ("pin", "B"), ("pad", 11)),
    ("CON", "T3", ("cross", 5), ("pad", 10)),
    ("CON", "T3", ("pad", 10), ("pad", 12)),
    ("CON", "T6", ("pad", 12), ("pad", 15)),
    ("SN", "T4", ("cross", 9), ("pad", 13)),
    ("carry_left", "T1", ("n", 3), ("n", 6)),
    ("carry_left", "T7", ("p", 3), ("p", 6)),
    ("carry_right", "L2", ("n", 2), ("n", 4)),
    ("carry_right", "P2", ("p", 2), ("p", 4)),
    ("sum_left", "T1", ("n", 8), ("n", 11)),
    ("sum_left", "T7", ("p", 8), ("p", 11)),
    ("sum_right", "T2", ("n", 0), ("n", 10)),
    ("sum_right", "T6", ("p", 0), ("p", 10)),
]

# pin: (site, met1 track)
PINS = {"CI": (0, 4), "A": (2, 4), "B": (7, 5), "S": (13, 1), "CO": (15, 4)}


def draw(schematic):
    return adder.draw("fa_fb_1", schematic, sys.modules[__name__])

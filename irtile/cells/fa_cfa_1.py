import sys

from irtile.cells import adder
from irtile.cells.adder import RAIL

SITES = 17

NODES = {
    "carry_series": ("carry_down_series", "carry_up_series"),
    "carry_parallel": ("carry_down_parallel", "carry_up_parallel"),
    "sum_parallel": ("sum_down_parallel", "sum_up_parallel"),
    "sum_series_output": ("sum_down_series_output", "sum_up_series_output"),
    "sum_series_rail": ("sum_down_series_rail", "sum_up_series_rail"),
}

# The carry gate and the parallel half of the sum gate form one strip. SN ends it and starts the next,
# which holds the series half of the sum gate and the S inverter.
STRIPS = [
    (0, ["carry_parallel", "CON", "carry_series", RAIL, "carry_parallel", RAIL, "sum_parallel", RAIL,
         "sum_parallel", "SN"], ["CI", "A", "B", "B", "A", "CI", "B", "A", "CON"]),
    (10, ["SN", "sum_series_output", "sum_series_rail", RAIL, "S"], ["CI", "B", "A", "SN"]),
    (15, [RAIL, "CO"], ["CON"]),
]

PADS = [((1,), ("site", 0))] + [((column,), ("column", column)) for column in (2, 3, 4, 5, 6, 7, 8, 9, 11, 12, 13, 14)] + [
    ((16,), ("site", 15))]

CROSSINGS = {"CON", "SN", "S", "CO"}

# net, resource (met1 track T1 to T7, or li1 lane L2, G, P1, P2), and the two ends, where a pin end is its
# access point and the route runs on that pin's track
ROUTES = [
    ("CI", "T6", ("pad", 1), ("pad", 6)),
    ("CI", "T3", ("pad", 6), ("pad", 11)),
    ("A", "T3", ("pad", 2), ("pad", 5)),
    ("A", "T4", ("pad", 5), ("pad", 8)),
    ("A", "T4", ("pad", 8), ("pad", 13)),
    ("B", "G", ("pad", 3), ("pad", 4)),
    ("B", "T5", ("pad", 4), ("pad", 7)),
    ("B", "T5", ("pad", 7), ("pin", "B")),
    ("CON", "L2", ("cross", 1), ("pad", 9)),
    ("CON", "T6", ("pad", 9), ("pad", 16)),
    ("SN", "L2", ("cross", 10), ("pad", 14)),
    ("carry_parallel", "T1", ("n", 0), ("n", 4)),
    ("carry_parallel", "T7", ("p", 0), ("p", 4)),
    ("sum_parallel", "T1", ("n", 6), ("n", 8)),
    ("sum_parallel", "T7", ("p", 6), ("p", 8)),
]

# pin: (site, met1 track)
PINS = {"CI": (0, 4), "A": (2, 5), "B": (11, 5), "S": (14, 1), "CO": (16, 4)}


def draw(schematic):
    return adder.draw("fa_cfa_1", schematic, sys.modules[__name__])

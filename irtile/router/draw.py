import math

import gdstk

from irtile import template as row
from irtile.access import centred, rect
from irtile.primitives import M1M2_MET1, M1M2_MET2, VIA_STACK
from irtile.tech import rule, snap

# The outermost tracks lie this far inside the channel's edges, on the platform's met1 grid, where a trunk's via1
# landing keeps m1.2 from a rail that reaches half its width into the channel.
EDGE = snap(row.MET1_OFFSET + row.MET1_PITCH * math.ceil(
    (row.RAIL_WIDTH / 2 + rule("m1.2") + M1M2_MET1[1] - row.MET1_OFFSET) / row.MET1_PITCH - 1e-9))


def height(tracks):
    """The channel's height, from the bottom row's top edge to the top row's bottom edge."""
    return snap(2 * EDGE + (tracks - 1) * row.MET1_PITCH)


def column_x(column):
    return row.li1_track(column)


def track_y(routing, track):
    return snap(height(routing.tracks) - EDGE - track * row.MET1_PITCH)


def via1(cell, x, y):
    """M1M2_PR of the platform's technology LEF."""
    centred(cell, "met1", x, y, *M1M2_MET1)
    centred(cell, "via", x, y, rule("via.1a") / 2, rule("via.1a") / 2)
    centred(cell, "met2", x, y, *M1M2_MET2)


def _stack(cell, x, y):
    for name, (half_x, half_y) in VIA_STACK:
        centred(cell, name, x, y, half_x, half_y)


def channel_cell(routing, name, bottom_pin_y, top_pin_y, top_stack=True):
    """The channel's trunks, branches and vias, with a via stack on each li1 pin.

    The channel's bottom edge is at y = 0. The bottom pins are at bottom_pin_y, in the row below, given as one y or
    as {column: y}, and the top pins at top_pin_y, in the row above. Without top_stack a top branch ends at
    top_pin_y on met2 alone, as a macro's edge pin does.
    """
    cell = gdstk.Cell(name)
    channel = routing.channel
    wire = rule("m1.1") / 2

    # trunks and their via1 junctions
    for subnet, track in sorted(routing.track.items()):
        y = track_y(routing, track)
        rect(cell, "met1", column_x(subnet.left), y - wire, column_x(subnet.right), y + wire)
        for column in subnet.columns:
            via1(cell, column_x(column), y)

    # branches from each pin to the farthest track of its net in that column
    # A net with no track at a column lies in that column alone, and one wire joins its two pins.
    branch = rule("m2.1") / 2
    for column in range(channel.columns):
        x = column_x(column)
        upper, lower = channel.top.get(column), channel.bottom.get(column)
        low = bottom_pin_y.get(column) if isinstance(bottom_pin_y, dict) else bottom_pin_y
        if upper is not None:
            tracks = routing.tracks_at(upper, column)
            end = track_y(routing, tracks[-1]) if tracks else low
            rect(cell, "met2", x - branch, top_pin_y, x + branch, end)
            if top_stack:
                _stack(cell, x, top_pin_y)
        if lower is not None:
            tracks = routing.tracks_at(lower, column)
            if tracks:
                rect(cell, "met2", x - branch, low, x + branch, track_y(routing, tracks[0]))
            _stack(cell, x, low)
    return cell


def connections(routing, generator):
    """The connection list: each net with its pins, left to right."""
    pins = {}
    for side, column, net in routing.channel.pins():
        pins.setdefault(net, []).append(f"{side} {column}")
    lines = [f"# {generator}"] + [f"{net} {' '.join(found)}" for net, found in sorted(pins.items())]
    return "\n".join(lines) + "\n"

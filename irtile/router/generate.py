import argparse
import random
import sys
from pathlib import Path

from irtile.router.channel import Channel
from irtile.router.frame import frame_pins
from irtile.router.route import RouteError, route

GENERATOR = "written by python -m irtile.router.generate"

DENSE_COLUMNS = 64
DENSE_SEED = 1
DENSE_REACH = 20


def constructed(name, columns, nets):
    """A channel from {net: [(side, column)]}."""
    channel = Channel(name, columns, {}, {})
    for net, pins in nets.items():
        for side, column in pins:
            getattr(channel, side)[column] = net
    return channel


# With the frame's rows, a column c holds an A below when c % 3 == 1, a Y below and an A above when c % 3 == 2,
# and a Y above when c % 3 == 0. Every net below has one Y.
CONSTRUCTED = {
    # n0 and n2 go straight up their own columns, and the trunk of n1 crosses n2
    "straight": (12, {"n0": [("bottom", 2), ("top", 2)],
                      "n1": [("top", 6), ("bottom", 4), ("bottom", 7)],
                      "n2": [("bottom", 5), ("top", 5)]}),
    # n0 above n1 above n2, each through a column that holds both
    "constrained": (14, {"n0": [("top", 2), ("top", 9)],
                         "n1": [("bottom", 2), ("top", 5), ("bottom", 7)],
                         "n2": [("bottom", 5), ("bottom", 10)]}),
    # a above b at column 2 and b above a at column 8, broken at a's pin in column 4
    "cycle2": (12, {"a": [("top", 2), ("bottom", 4), ("bottom", 8)],
                    "b": [("bottom", 2), ("top", 8)]}),
    # a above b above c above a, broken at a's pin in column 4
    "cycle3": (12, {"a": [("top", 2), ("bottom", 4), ("bottom", 8)],
                    "b": [("bottom", 2), ("top", 5)],
                    "c": [("bottom", 5), ("top", 8)]}),
}

# Two two-pin nets that cross: no net has a pin inside its span, so no dogleg can break the cycle.
UNROUTABLE = {"cycle_two_pin": (12, {"a": [("top", 2), ("bottom", 8)], "b": [("bottom", 2), ("top", 8)]})}


def dense(name, columns, seed, reach):
    """Nets of one inv_2 output and one to three inputs of other inv_2 cells within reach columns of it, drawn
    with a fixed seed."""
    draw = random.Random(seed)
    pins = frame_pins(columns)
    inputs = {}
    for side in pins:
        for column, (_, pin) in pins[side].items():
            if pin == "A":
                inputs.setdefault(column, set()).add(side)
    outputs = sorted((side, column) for side in pins for column, (_, pin) in pins[side].items() if pin == "Y")
    draw.shuffle(outputs)
    nets = {}
    for driver in outputs:
        own = (driver[0], driver[1] - 1)
        near = sorted((side, column) for column in range(driver[1] - reach, driver[1] + reach + 1)
                      for side in inputs.get(column, ()) if (side, column) != own)
        if not near:
            continue
        chosen = draw.sample(near, min(len(near), draw.randint(1, 3)))
        for side, column in chosen:
            inputs[column].discard(side)
        nets[f"n{len(nets)}"] = [driver] + chosen
    return constructed(name, columns, nets)


def channels():
    """{name: channel} of every test channel, and {name: channel} of those that no dogleg can route."""
    routable = {name: constructed(name, columns, nets) for name, (columns, nets) in CONSTRUCTED.items()}
    routable["dense"] = dense("dense", DENSE_COLUMNS, DENSE_SEED, DENSE_REACH)
    unroutable = {name: constructed(name, columns, nets) for name, (columns, nets) in UNROUTABLE.items()}
    return routable, unroutable


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.router.generate")
    parser.add_argument("--out", default=Path("tests/cases/channels"), type=Path)
    args = parser.parse_args(argv)
    routable, unroutable = channels()
    for name, channel in routable.items():
        route(channel)
    for name, channel in unroutable.items():
        try:
            route(channel)
        except RouteError:
            continue
        print(f"irtile.router.generate: {name} was meant to be unroutable and routes", file=sys.stderr)
        return 1
    for folder, found in ((args.out, routable), (args.out / "unroutable", unroutable)):
        folder.mkdir(parents=True, exist_ok=True)
        for name, channel in found.items():
            title = f"{GENERATOR}" + (f" (seed {DENSE_SEED})" if name == "dense" else "")
            (folder / f"{name}.channel").write_text(channel.text(title))
    print(f"wrote {len(routable)} routable and {len(unroutable)} unroutable channels into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import statistics
import sys
import time

import networkx as nx

from irtile.router import draw
from irtile.router.generate import DENSE_REACH, dense
from irtile.router.route import PREDECESSOR_TRACKS, RouteError, route

SIZES = (100, 1000, 10000)
SEED = 1
REPEATS = 5

# The plan expects each tenfold step in columns to cost at most this many times the time.
STEP_LIMIT = 15


def routable(columns, seed, reach):
    """A random channel with each unbreakable cycle opened by removing the bottom pin of its first column."""
    channel = dense(f"random{columns}", columns, seed, reach)
    removed = 0
    while True:
        try:
            route(channel)
            return channel, removed
        except RouteError as error:
            found = re.search(r"at columns (\d+)", str(error))
            if not found:
                raise
            column = int(found[1])
            net = channel.bottom.pop(column)
            if len(channel.pins(net)) < 2:
                for side in ("top", "bottom"):
                    for place in [place for place, owner in getattr(channel, side).items() if owner == net]:
                        del getattr(channel, side)[place]
            removed += 1


def chain_bound(routing):
    """The fewest tracks that the longest path of the constraint graph needs, PREDECESSOR_TRACKS apart."""
    return PREDECESSOR_TRACKS * nx.dag_longest_path_length(routing.graph) + 1


def timed(channel):
    """The median route and draw times over REPEATS runs, and the last routing."""
    routes, draws = [], []
    for _ in range(REPEATS):
        start = time.perf_counter()
        routing = route(channel)
        routed = time.perf_counter()
        draw.channel_cell(routing, channel.name, -1.665, draw.height(routing.tracks) + 1.665)
        routes.append(routed - start)
        draws.append(time.perf_counter() - routed)
    return statistics.median(routes), statistics.median(draws), routing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.router.benchmark")
    parser.add_argument("--sizes", nargs="+", type=int, default=list(SIZES))
    args = parser.parse_args(argv)
    print("| columns | nets | density | chain bound | tracks | empty tracks | doglegs | pins removed | route, s | draw, s |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    totals = []
    for columns in args.sizes:
        channel, removed = routable(columns, SEED, DENSE_REACH)
        routed, drawn, routing = timed(channel)
        totals.append(routed + drawn)
        print(f"| {columns} | {len(channel.nets())} | {routing.density} | {chain_bound(routing)} | {routing.tracks} | {len(routing.empty)} | "
              f"{len(routing.doglegs())} | {removed} | {routed:.4f} | {drawn:.4f} |")
    for (small, first), (large, second) in zip(zip(args.sizes, totals), zip(args.sizes[1:], totals[1:])):
        print(f"{small} to {large} columns: route and draw took {second / first:.1f} times as long "
              f"(the plan expects at most {STEP_LIMIT} for a tenfold step)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

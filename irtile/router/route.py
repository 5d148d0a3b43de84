import dataclasses

import networkx as nx

from irtile.router.channel import ChannelError

# Two trunks on one track keep at least this many columns between one's right end and the next one's left end.
TRACK_CLEARANCE_COLUMNS = 1

# A subnet goes at least this many tracks below each predecessor in the constraint graph, since both have a via1
# landing in the column that they share, and neighbouring landings would break m1.2 and m2.2.
PREDECESSOR_TRACKS = 2


class RouteError(ChannelError):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Subnet:
    """A trunk: the pin columns of one net between its ends. The field order is the left-edge order."""

    left: int
    right: int
    net: str
    columns: tuple

    def holds(self, column):
        return self.left <= column <= self.right

    def inner(self):
        return self.columns[1:-1]

    def name(self):
        return f"{self.net}[{self.left}:{self.right}]"


@dataclasses.dataclass
class Routing:
    channel: object
    graph: nx.DiGraph
    track: dict
    tracks: int
    empty: list
    density: int

    def __post_init__(self):
        self._parts = {}
        for subnet in sorted(self.track):
            self._parts.setdefault(subnet.net, []).append(subnet)

    def parts(self, net):
        return self._parts.get(net, [])

    def doglegs(self):
        """(net, column) of each split, where one part of a net ends and the next begins."""
        found = []
        for net in sorted(self._parts):
            parts = self.parts(net)
            found += [(net, left.right) for left, _ in zip(parts, parts[1:])]
        return found

    def tracks_at(self, net, column):
        """The tracks of the parts of a net that hold a column, top first."""
        return sorted(self.track[subnet] for subnet in self.parts(net) if subnet.holds(column))

    def vias(self):
        """(via1, mcon): a via1 where a trunk meets a branch, and a via1 and an mcon on every pin."""
        junctions = sum(len(subnet.columns) for subnet in self.track)
        pins = len(self.channel.pins())
        return junctions + pins, pins

    def report(self):
        via1, mcon = self.vias()
        doglegs = self.doglegs()
        split = f" ({', '.join(f'{net} at {column}' for net, column in doglegs)})" if doglegs else ""
        return (f"{self.channel.name}: {self.channel.columns} columns, {len(self.channel.nets())} nets, "
                f"density {self.density}, tracks {self.tracks}, empty tracks {len(self.empty)}, "
                f"doglegs {len(doglegs)}{split}, vias {via1} via1 and {mcon} mcon")


def density(channel):
    """The most nets whose trunks cross one column. A net whose pins share one column needs no trunk."""
    change = [0] * (channel.columns + 1)
    for columns in channel.nets().values():
        if columns[0] != columns[-1]:
            change[columns[0]] += 1
            change[columns[-1] + 1] -= 1
    crossing = found = 0
    for step in change:
        crossing += step
        found = max(found, crossing)
    return found


def _link(graph, channel, parts, column):
    """The edges of one column, from each part of its top net to each part of its bottom net."""
    upper, lower = channel.top.get(column), channel.bottom.get(column)
    if upper is None or lower is None or upper == lower:
        return
    for above in parts.get(upper, ()):
        if not above.holds(column):
            continue
        for below in parts.get(lower, ()):
            if below.holds(column):
                if graph.has_edge(above, below):
                    graph[above][below]["columns"].add(column)
                else:
                    graph.add_edge(above, below, columns={column})


def constraints(channel):
    """The vertical constraint graph of the unsplit nets, and {net: [its parts]}."""
    parts = {net: [Subnet(columns[0], columns[-1], net, tuple(columns))]
             for net, columns in sorted(channel.nets().items()) if columns[0] != columns[-1]}
    graph = nx.DiGraph()
    for found in parts.values():
        graph.add_nodes_from(found)
    for column in range(channel.columns):
        _link(graph, channel, parts, column)
    return graph, parts


def _split(graph, channel, parts, subnet, column):
    left = Subnet(subnet.left, column, subnet.net, tuple(found for found in subnet.columns if found <= column))
    right = Subnet(column, subnet.right, subnet.net, tuple(found for found in subnet.columns if found >= column))
    graph.remove_node(subnet)
    graph.add_nodes_from((left, right))
    parts[subnet.net] = sorted([part for part in parts[subnet.net] if part != subnet] + [left, right])
    for found in subnet.columns:
        _link(graph, channel, parts, found)
    return left, right


def _breaks(graph, cycle, subnet, column):
    """Whether splitting subnet at column leaves neither part with both its cycle edges."""
    entering = next(graph[u][v]["columns"] for u, v in cycle if v == subnet)
    leaving = next(graph[u][v]["columns"] for u, v in cycle if u == subnet)
    left = any(found <= column for found in entering) and any(found <= column for found in leaving)
    right = any(found >= column for found in entering) and any(found >= column for found in leaving)
    return not left and not right


def _unbreakable(channel, graph, cycle):
    nets = sorted({subnet.net for edge in cycle for subnet in edge})
    columns = sorted({column for u, v in cycle for column in graph[u][v]["columns"]})
    return RouteError(f"{channel.name}: nets {', '.join(nets)} form a constraint cycle at columns "
                      f"{', '.join(map(str, columns))}, and no net of it has a pin column inside its span "
                      f"where a dogleg could split it")


def break_cycles(channel, graph, parts):
    """Split nets at their own pin columns until the graph has no cycle.

    A split cannot make a cycle outside the strongly connected component of the part that it splits, so each
    component is worked on its own and only the split component is searched again.
    """
    work = [set(found) for found in nx.strongly_connected_components(graph) if len(found) > 1]
    work.sort(key=min)
    while work:
        members = work.pop()
        cycle = nx.find_cycle(graph.subgraph(members))
        candidates = [(subnet, column) for subnet in sorted(u for u, _ in cycle) for column in subnet.inner()]
        if not candidates:
            raise _unbreakable(channel, graph, cycle)
        subnet, column = next((found for found in candidates if _breaks(graph, cycle, *found)), candidates[0])
        members = (members - {subnet}) | set(_split(graph, channel, parts, subnet, column))
        found = [set(one) for one in nx.strongly_connected_components(graph.subgraph(members)) if len(one) > 1]
        work += sorted(found, key=min)


def assign(graph):
    """Tracks by the constrained left-edge rule, top down: {subnet: track} and the tracks left empty."""
    remaining = sorted(graph.nodes)
    track = {}
    empty = []
    current = 0
    while remaining:
        right = None
        waiting = []
        for subnet in remaining:
            ready = all(track.get(found, current) <= current - PREDECESSOR_TRACKS for found in graph.predecessors(subnet))
            if ready and (right is None or subnet.left >= right + TRACK_CLEARANCE_COLUMNS):
                track[subnet] = current
                right = subnet.right
            else:
                waiting.append(subnet)
        if right is None:
            if empty and empty[-1] == current - 1:
                raise RouteError(f"no subnet could be placed on two tracks in a row, from track {current - 1}")
            empty.append(current)
        remaining = waiting
        current += 1
    return track, empty, current


def route(channel):
    graph, parts = constraints(channel)
    break_cycles(channel, graph, parts)
    track, empty, tracks = assign(graph)
    return Routing(channel, graph, track, tracks, empty, density(channel))

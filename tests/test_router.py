import re
from pathlib import Path

import networkx as nx
import pytest

from irtile import tech
from irtile import template as row
from irtile.primitives import M1M2_MET1, M1M2_MET2
from irtile.router import __main__ as command
from irtile.router import draw, frame, generate
from irtile.router.channel import ChannelError, parse, read
from irtile.router.route import RouteError, Subnet, assign, constraints, density, route
from irtile.tech import layer, rule

CHANNELS = Path(__file__).resolve().parent / "cases" / "channels"
UNROUTABLE = CHANNELS / "unroutable" / "cycle_two_pin.channel"

# a above b at column 0 and b above a at column 4; a has its own pin at column 2
CYCLE = """
columns 5
top 0 a
bottom 0 b
bottom 2 a
top 4 b
bottom 4 a
"""


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", tech.KIT)


def committed():
    return sorted(CHANNELS.glob("*.channel"))


def boxes(cell, name):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer(name)]


def drawn(routing):
    """The channel cell with its pins a row's pin height beyond either edge, as the router's command draws it."""
    reach = row.ROW_HEIGHT - row.carry_y()
    bottom, top = -reach, draw.height(routing.tracks) + reach
    return draw.channel_cell(routing, routing.channel.name, bottom, top), bottom, top


def branches(cell, column):
    x = draw.column_x(column)
    half = rule("m2.1") / 2
    return [box for box in boxes(cell, "met2")
            if (box[0][0], box[1][0]) == pytest.approx((x - half, x + half))]


def landing(cell, name, x, y, half):
    wanted = pytest.approx((x - half[0], y - half[1], x + half[0], y + half[1]))
    found = [box for box in boxes(cell, name) if (*box[0], *box[1]) == wanted]
    assert found, f"no {name} landing at ({x}, {y})"
    return found[0]


def flipped(text):
    """The channel upside down: every top pin goes to the bottom and every bottom pin to the top."""
    return text.replace("top", "upper").replace("bottom", "top").replace("upper", "bottom")


def mirrored(text, columns):
    """The channel turned end for end, so that column 0 becomes the last."""
    return re.sub(r"^(top|bottom) (\d+)", lambda found: f"{found[1]} {columns - 1 - int(found[2])}", text, flags=re.M)


def test_a_column_of_two_nets_gives_an_edge_from_top_to_bottom():
    channel = parse("columns 6\ntop 2 b\nbottom 2 c\nbottom 4 b\ntop 5 c\n", "edge")
    graph, parts = constraints(channel)
    assert list(graph.edges(data="columns")) == [(parts["b"][0], parts["c"][0], {2})]


def test_a_column_of_one_net_adds_no_edge():
    channel = parse("columns 6\ntop 0 a\nbottom 0 a\ntop 1 x\nbottom 1 x\nbottom 4 x\n", "same")
    graph, parts = constraints(channel)
    assert nx.number_of_selfloops(graph) == 0
    assert graph.number_of_edges() == 0
    assert list(parts) == ["x"]

    routing = route(channel)
    assert routing.parts("a") == []
    assert routing.tracks == 1


def test_a_net_in_one_column_is_one_met2_wire():
    routing = route(parse("columns 6\ntop 0 a\nbottom 0 a\ntop 1 x\nbottom 1 x\nbottom 4 x\n", "same"))
    cell, bottom, top = drawn(routing)
    spans = [(box[0][1], box[1][1]) for box in branches(cell, 0)]
    assert spans and all(span == pytest.approx((bottom, top)) for span in spans)


def test_a_two_net_cycle_is_broken_at_the_inner_pin():
    routing = route(parse(CYCLE, "cycle"))
    assert routing.doglegs() == [("a", 2)]
    assert nx.is_directed_acyclic_graph(routing.graph)

    # a[0:2] has no predecessor and takes track 0. b waits for it at column 0, so it goes two tracks down, to 2,
    # and a[2:4] waits for b at column 4 and goes to 4. Nothing else is left for tracks 1 and 3.
    left, right, other = Subnet(0, 2, "a", (0, 2)), Subnet(2, 4, "a", (2, 4)), Subnet(0, 4, "b", (0, 4))
    assert routing.track == {left: 0, other: 2, right: 4}
    assert (routing.tracks, routing.empty) == (5, [1, 3])


@pytest.mark.parametrize("name", ["cycle2", "cycle3"])
def test_committed_cycles_are_broken_by_one_dogleg_of_a(name):
    routing = route(read(CHANNELS / f"{name}.channel"))
    assert routing.doglegs() == [("a", 4)]
    assert nx.is_directed_acyclic_graph(routing.graph)


@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("turned", [False, True])
def test_a_dogleg_branch_reaches_both_parts_of_its_net(side, turned):
    text = CYCLE if side == "bottom" else flipped(CYCLE)
    text = mirrored(text, 5) if turned else text
    routing = route(parse(text, "dogleg"))
    assert routing.doglegs() == [("a", 2)]

    # the far part is on the left in one order and on the right in the other
    cell, bottom, top = drawn(routing)
    pin = bottom if side == "bottom" else top
    ends = [draw.track_y(routing, track) for track in routing.tracks_at("a", 2)]
    assert len(ends) == 2
    spans = [sorted((box[0][1], box[1][1])) for box in branches(cell, 2)]
    assert any(low <= min(ends + [pin]) + 1e-9 and high >= max(ends + [pin]) - 1e-9 for low, high in spans)


def test_unbreakable_cycle_names_its_nets_and_columns():
    with pytest.raises(RouteError) as error:
        route(read(UNROUTABLE))
    assert str(error.value).startswith("cycle_two_pin: nets a, b form a constraint cycle at columns 2, 8,")


def test_the_acyclic_channels_are_those_without_doglegs():
    routings = [route(read(path)) for path in committed()]
    assert sorted(routing.channel.name for routing in routings if not routing.doglegs()) == ["constrained", "dense", "straight"]


# The left-edge order puts n11 (columns 1 to 13) on the first track ahead of n13 (6 to 8), which heads the
# chain n13, n1, n6, and the dense channel takes 9 tracks against a density of 7. The open item
# plan:router:dense_tracks holds it.
DENSE_MISS = pytest.mark.xfail(strict=True, reason="9 tracks against a density of 7 and no empty track")


@pytest.mark.parametrize("name", ["constrained", "straight", pytest.param("dense", marks=DENSE_MISS)])
def test_tracks_without_doglegs_are_density_and_the_empty_tracks(name):
    routing = route(read(CHANNELS / f"{name}.channel"))
    assert routing.tracks - len(routing.empty) == routing.density, routing.report()


@pytest.mark.parametrize("path", committed(), ids=lambda path: path.stem)
def test_tracks_are_at_least_the_density(path):
    routing = route(read(path))
    assert routing.tracks >= routing.density


def test_a_successor_goes_two_tracks_below_and_the_empty_track_counts():
    text = "columns 8\ntop 0 a\nbottom 0 b\ntop 3 a\nbottom 4 b\ntop 5 c\nbottom 7 c\n"
    routing = route(parse(text, "successor"))

    # a (columns 0 to 3) takes track 0, and c (5 to 7) joins it, since c begins two columns after a ends.
    # b is below a at column 0, so track 1 is too near and stays empty, and b goes to track 2.
    a, b, c = Subnet(0, 3, "a", (0, 3)), Subnet(0, 4, "b", (0, 4)), Subnet(5, 7, "c", (5, 7))
    assert routing.track == {a: 0, c: 0, b: 2}
    assert (routing.tracks, routing.empty, routing.density) == (3, [1], 2)
    assert "density 2, tracks 3, empty tracks 1, doglegs 0" in routing.report()


def test_trunks_one_column_apart_share_a_track():
    graph = nx.DiGraph()
    first, second = Subnet(0, 1, "a", (0, 1)), Subnet(2, 3, "b", (2, 3))
    graph.add_nodes_from([first, second])
    assert assign(graph) == ({first: 0, second: 0}, [], 1)


def test_trunks_that_meet_in_a_column_take_two_tracks():
    graph = nx.DiGraph()
    first, second = Subnet(0, 2, "a", (0, 2)), Subnet(2, 3, "b", (2, 3))
    graph.add_nodes_from([first, second])
    assert assign(graph) == ({first: 0, second: 1}, [], 2)


def test_a_successor_is_two_tracks_below_never_one():
    above, below, free = Subnet(0, 6, "a", (0, 4, 6)), Subnet(4, 6, "b", (4, 6)), Subnet(1, 2, "c", (1, 2))
    graph = nx.DiGraph()
    graph.add_nodes_from([free])
    graph.add_edge(above, below, columns={4})

    # track 1 holds c and has room for b after column 2, yet b goes to track 2
    track, empty, tracks = assign(graph)
    assert track == {above: 0, free: 1, below: 2}
    assert track[below] - track[above] == 2
    assert (empty, tracks) == ([], 3)


def test_swapped_lines_of_a_left_edge_tie_give_the_same_tracks():
    first = "columns 8\ntop 0 a\nbottom 0 b\ntop 3 a\nbottom 4 b\ntop 5 c\nbottom 7 c\n"
    second = "columns 8\nbottom 0 b\ntop 0 a\ntop 3 a\nbottom 4 b\ntop 5 c\nbottom 7 c\n"
    assert route(parse(first, "tie")).track == route(parse(second, "tie")).track


@pytest.mark.parametrize("path", committed(), ids=lambda path: path.stem)
def test_reversed_pin_lines_give_the_same_routing(path):
    lines = path.read_text().splitlines()
    pins = [line for line in lines if line.startswith(("top", "bottom"))]
    others = [line for line in lines if line not in pins]
    reversed_text = "\n".join(others + pins[::-1]) + "\n"
    forward, backward = route(read(path)), route(parse(reversed_text, path.stem))
    assert backward.track == forward.track
    assert backward.report() == forward.report()


# columns 1 and 2 are crossed by a, b and c, and columns 6 to 8 by d alone
BUSY = "columns 9\ntop 0 a\nbottom 0 b\ntop 1 c\nbottom 2 b\ntop 3 a\nbottom 3 c\ntop 6 d\nbottom 8 d\n"


@pytest.mark.parametrize("text", [BUSY, mirrored(BUSY, 9)], ids=["busy_first", "busy_last"])
def test_density_is_the_busiest_column(text):
    assert density(parse(text, "busy")) == 3


def test_density_counts_both_trunks_where_one_ends_and_the_next_begins():
    assert density(parse("columns 5\ntop 0 a\ntop 2 a\nbottom 2 b\nbottom 4 b\n", "meet")) == 2
    assert density(parse("columns 5\ntop 0 a\ntop 1 a\nbottom 2 b\nbottom 4 b\n", "apart")) == 1


def test_density_leaves_out_a_net_in_one_column():
    assert density(parse("columns 4\ntop 1 a\nbottom 1 a\ntop 2 b\ntop 3 b\n", "one")) == 1


@pytest.mark.parametrize("text, message", [
    ("columns 4\ntop 1 a\nleft 2 a\n", "bad:3: expected 'top COLUMN NET' or 'bottom COLUMN NET', got 'left 2 a'"),
    ("columns 4\ntop 1 a\nbottom two a\n", "bad:3: column 'two' is not a whole number"),
    ("columns 4\ntop 1 a\nbottom 4 a\n", "bad:3: column 4 is beyond the last column, 3"),
    ("top 1 a\nbottom 2 a\n", "bad:1: a pin before the 'columns' line"),
    ("# pins to come\n", "bad: no 'columns' line"),
    ("columns 4\ntop 1 a\ntop 1 b\nbottom 2 a\nbottom 3 b\n", "bad:3: column 1 already has a top pin, a"),
    ("columns 4\ntop 1 a\nbottom 2 a\ntop 3 b\n", "bad: net b has one pin, and a channel net joins two or more"),
], ids=["garbled", "word_column", "beyond", "pin_first", "no_columns", "repeated", "one_pin"])
def test_bad_channel_is_refused(text, message):
    with pytest.raises(ChannelError, match=re.escape(message)):
        parse(text, "bad")


def test_the_last_column_takes_a_pin():
    channel = parse("columns 4\ntop 1 a\nbottom 3 a\n", "last")
    assert channel.nets() == {"a": [1, 3]}


def test_missing_channel_file_is_named(tmp_path):
    path = tmp_path / "missing.channel"
    with pytest.raises(ChannelError, match=re.escape(f"cannot read channel {path}: No such file or directory")):
        read(path)


@pytest.mark.parametrize("text, message", [
    ("columns 12\nbottom 0 a\ntop 3 a\n", "the bottom pin of net a at column 0 is on no inv_2 pin of the frame"),
    ("columns 12\nbottom 2 a\ntop 3 a\n", "net a needs one inv_2 output to drive it, and has 2, 3"),
    ("columns 12\nbottom 1 a\ntop 2 a\n", "net a needs one inv_2 output to drive it, and has none"),
], ids=["tap_column", "two_drivers", "no_driver"])
def test_frame_refuses_a_channel_that_is_not_its_own(text, message):
    with pytest.raises(frame.FrameError, match=re.escape(f"framed: {message}")):
        frame.check(parse(text, "framed"))


def test_frame_takes_one_driver_and_one_load():
    frame.check(parse("columns 12\nbottom 1 a\ntop 3 a\n", "framed"))


@pytest.mark.parametrize("spacing", [row.TAP_SPACING_SITES, 10])
def test_frame_rows_keep_the_tap_spacing(monkeypatch, spacing):
    monkeypatch.setattr(row, "TAP_SPACING_SITES", spacing)
    sites = {"tap": 1, "fill_1": 1, "inv_2": 3}
    widest = 0
    for width in range(5, 201):
        for offset in frame.ROW_OFFSETS.values():
            cells = frame.row_cells(width, offset)
            assert [site + step for name, site in cells for step in range(sites[name])] == list(range(width))
            taps = [site for name, site in cells if name == "tap"]
            widest = max([widest] + [right - left for left, right in zip(taps, taps[1:])])
    assert widest == spacing


def test_frame_row_needs_five_columns():
    assert frame.row_cells(5, 1)[-1] == ("tap", 4)
    with pytest.raises(frame.FrameError, match="a framed channel needs 5 columns or more, not 4"):
        frame.row_cells(4, 0)


@pytest.mark.parametrize("path", committed(), ids=lambda path: path.stem)
def test_frame_netlist_has_an_instance_for_each_inverter(path):
    channel = read(path)
    frame.check(channel)
    text = frame.netlist(channel, f"channel_{channel.name}")
    lines = text.splitlines()
    assert lines[0] == "* written by python -m irtile.router.frame"

    inverters = sum(name == "inv_2" for offset in frame.ROW_OFFSETS.values()
                    for name, _ in frame.row_cells(channel.columns, offset))
    instances = [line for line in lines if line.startswith("x") and line.endswith(" inv_2")]
    assert len(instances) == inverters

    ports = next(line for line in lines if line.startswith(f".subckt channel_{channel.name} ")).split()
    assert set(channel.nets()) <= set(ports)
    pins = [word for line in instances for word in line.split()[1:3]]
    for net in channel.nets():
        assert pins.count(net) == len(channel.pins(net))


def test_generator_writes_the_committed_channels(tmp_path):
    assert generate.main(["--out", str(tmp_path)]) == 0
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*.channel"))
    kept = sorted(path.relative_to(CHANNELS) for path in [*committed(), *CHANNELS.glob("unroutable/*.channel")])
    assert written == kept
    for relative in written:
        assert (tmp_path / relative).read_bytes() == (CHANNELS / relative).read_bytes(), relative


def test_router_command_writes_nothing_for_an_unroutable_channel(tmp_path, capsys):
    out = tmp_path / "out"
    assert command.main([str(CHANNELS / "straight.channel"), str(UNROUTABLE), "--out", str(out)]) == 1
    assert "cycle_two_pin: nets a, b form a constraint cycle at columns 2, 8" in capsys.readouterr().err
    assert not out.exists() or not list(out.rglob("*"))


def test_router_command_writes_the_layout_and_the_connections(tmp_path, capsys):
    assert command.main([str(CHANNELS / "straight.channel"), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["straight.gds", "straight.txt"]
    assert (tmp_path / "straight.txt").read_text().splitlines()[0] == "# written by python -m irtile.router"
    assert "straight: 12 columns, 3 nets, density 1, tracks 1" in capsys.readouterr().out


def test_frame_command_leaves_nothing_for_a_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.channel"
    garbled.write_text("columns 12\nbottom 1 a\ntop three a\n")
    out = tmp_path / "out"
    assert frame.main([str(CHANNELS / "constrained.channel"), str(garbled), "--out", str(out)]) == 1
    assert f"{garbled}:3: column 'three' is not a whole number" in capsys.readouterr().err
    assert not out.exists() or not list(out.rglob("*"))


def constrained_columns(routing):
    channel = routing.channel
    return [column for column in range(channel.columns)
            if column in channel.top and column in channel.bottom and channel.top[column] != channel.bottom[column]]


def landing_gaps(routing, cell, column):
    """The met1 and met2 gaps between the via1 landings of the top net and the bottom net of one column."""
    channel, x = routing.channel, draw.column_x(column)
    upper = draw.track_y(routing, routing.tracks_at(channel.top[column], column)[-1])
    lower = draw.track_y(routing, routing.tracks_at(channel.bottom[column], column)[0])
    gaps = []
    for name, half in (("met1", M1M2_MET1), ("met2", M1M2_MET2)):
        above, below = landing(cell, name, x, upper, half), landing(cell, name, x, lower, half)
        gaps.append(above[0][1] - below[1][1])
    return gaps


def test_constrained_landings_keep_the_spacing_worked_by_hand():
    routing = route(read(CHANNELS / "constrained.channel"))
    cell, _, _ = drawn(routing)
    assert constrained_columns(routing) == [2, 5]

    # tracks two apart are 0.74 um apart: 0.26 um tall met1 landings leave 0.48 um, 0.32 um tall met2 landings 0.42 um
    assert draw.track_y(routing, 0) - draw.track_y(routing, 2) == pytest.approx(0.74)
    for column in (2, 5):
        met1, met2 = landing_gaps(routing, cell, column)
        assert met1 == pytest.approx(0.48) and met1 >= rule("m1.2")
        assert met2 == pytest.approx(0.42) and met2 >= rule("m2.2")


@pytest.mark.parametrize("path", committed(), ids=lambda path: path.stem)
def test_constrained_landings_keep_m1_2_and_m2_2(path):
    routing = route(read(path))
    cell, _, _ = drawn(routing)
    for column in constrained_columns(routing):
        met1, met2 = landing_gaps(routing, cell, column)
        assert met1 >= rule("m1.2") - 1e-9, column
        assert met2 >= rule("m2.2") - 1e-9, column


def test_no_dense_net_joins_the_input_and_output_of_one_inverter():
    channel = read(CHANNELS / "dense.channel")
    pins = frame.frame_pins(channel.columns)
    for side in pins:
        nets = getattr(channel, side)
        for column, (site, pin) in pins[side].items():
            if pin == "A" and column in nets:
                assert nets.get(site + 1) != nets[column], (side, column)

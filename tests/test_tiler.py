import itertools
import re
from pathlib import Path

import gdstk
import pytest

from irtile import schematic
from irtile import template as row
from irtile.cells import module
from irtile.tech import layer
from irtile.tiler import macro as tiler
from irtile.tiler.place import Placed, Row, TilerError, check, gap_fillers, place
from irtile.views import antenna

SIZES = {"tap": 1, "tie": 3, "decap_6": 6, "fill_1": 1, "fa_fb_1": 16, "fa_cfa_1": 17}
MACROS = [("fa_fb_1", False), ("fa_cfa_1", False), ("fa_fb_1", True)]


def positions(placed_row):
    return [(placed.instance, placed.site) for placed in placed_row.cells]


def slices(adder, bits):
    return [(f"slice{bit}", adder) for bit in range(bits)]


# positions worked out by hand

def test_two_bridge_slices_take_a_closing_tap():
    # Slices of 16 sites after the tap end at site 33, and the tap's centre at 0.24 um lies 15.6 um from there,
    # over the 15 um reach, so a tap closes the row at site 33.
    placed = place(slices("fa_fb_1", 2), SIZES)
    assert positions(placed) == [("tap0", 0), ("slice0", 1), ("slice1", 17), ("tap1", 33)]
    assert placed.sites == 34


def test_three_bridge_slices_share_two_taps():
    # The third slice ends at site 49, 49 sites past the first tap, within the 60 of the template.
    placed = place(slices("fa_fb_1", 3), SIZES)
    assert positions(placed) == [("tap0", 0), ("slice0", 1), ("slice1", 17), ("slice2", 33), ("tap1", 49)]
    assert placed.sites == 50


def test_three_mirror_slices():
    placed = place(slices("fa_cfa_1", 3), SIZES)
    assert positions(placed) == [("tap0", 0), ("slice0", 1), ("slice1", 18), ("slice2", 35), ("tap1", 52)]


def test_a_slice_that_would_end_past_the_spacing_gets_a_tap_first():
    # The fourth bridge slice would end at site 65, 65 sites past the tap at 0, so a tap goes in at 49.
    placed = place(slices("fa_fb_1", 4), SIZES)
    assert positions(placed)[:6] == [("tap0", 0), ("slice0", 1), ("slice1", 17), ("slice2", 33), ("tap1", 49),
                                     ("slice3", 50)]


def test_tie_stands_before_the_first_slice():
    placed = place([("tie0", "tie")] + slices("fa_fb_1", 2), SIZES)
    assert positions(placed) == [("tap0", 0), ("tie0", 1), ("slice0", 4), ("slice1", 20), ("tap1", 36)]


def test_gap_of_a_wider_row_takes_decap_then_fill():
    # Two slices end at site 33 and the row is 45 sites wide: decap_6 at 33, fill_1 at 39 to 43 and the
    # closing tap on the last site, 44.
    placed = place(slices("fa_fb_1", 2), SIZES, least_sites=45)
    assert positions(placed)[3:] == [("decap0", 33), ("fill0", 39), ("fill1", 40), ("fill2", 41), ("fill3", 42),
                                     ("fill4", 43), ("tap1", 44)]


@pytest.mark.parametrize("sites, cells", [(5, ["fill_1"] * 5), (6, ["decap_6"]), (7, ["decap_6", "fill_1"]),
                                          (13, ["decap_6", "decap_6", "fill_1"])])
def test_gap_fillers(sites, cells):
    found = gap_fillers(10, 10 + sites)
    assert [placed.cell for placed in found] == cells
    assert found[0].site == 10 and found[-1].end == 10 + sites


# tap spacing

@pytest.mark.parametrize("adder, tie_low", MACROS)
def test_tap_spacing_holds_from_1_to_40_bits(adder, tie_low):
    for bits in range(1, 41):
        placed = place(([("tie0", "tie")] if tie_low else []) + slices(adder, bits), SIZES)
        taps = placed.taps()
        assert row.farthest_from_tap(taps, placed.sites) <= row.TAP_REACH_LIMIT
        assert all(right - left <= row.TAP_SPACING_SITES for left, right in zip(taps, taps[1:]))


def hand_row(taps, sites):
    cells, site = [], 0
    for tap in taps:
        cells += [Placed(f"fill{site + index}", "fill_1", site + index, 1) for index in range(tap - site)]
        cells.append(Placed(f"tap{tap}", "tap", tap, 1))
        site = tap + 1
    cells += [Placed(f"fill{index}", "fill_1", index, 1) for index in range(site, sites)]
    return Row(cells, sites)


def test_taps_62_sites_apart_pass():
    # centres 62 sites apart leave 31 sites, 14.88 um, to the midpoint
    check(hand_row([0, 62], 63))


def test_taps_63_sites_apart_fail():
    # 31.5 sites is 15.12 um, just past the 15 um reach
    with pytest.raises(TilerError, match="15.12 um"):
        check(hand_row([0, 63], 64))


def test_row_end_just_past_the_reach_fails():
    # the end lies 31.5 sites, 15.12 um, from the last tap's centre
    with pytest.raises(TilerError, match="15.12 um"):
        check(hand_row([0], 32))


def test_overlap_and_gap_fail():
    with pytest.raises(TilerError, match="overlaps"):
        check(Row([Placed("tap0", "tap", 0, 1), Placed("fill0", "fill_1", 0, 1)], 2))
    with pytest.raises(TilerError, match="gap"):
        check(Row([Placed("tap0", "tap", 0, 1), Placed("fill0", "fill_1", 2, 1)], 3))
    with pytest.raises(TilerError, match="end at site 1"):
        check(Row([Placed("tap0", "tap", 0, 1)], 2))


# top pins and the channel

@pytest.mark.parametrize("adder, tie_low", MACROS)
@pytest.mark.parametrize("bits", [1, 2, 3, 8, 13])
def test_top_pins_avoid_every_slice_pin_column_and_keep_bus_order(adder, tie_low, bits):
    found = tiler.plan(adder, bits, tie_low, "edge")
    taken = {placed.site + column for placed in found.row.cells if placed.cell in (adder, "tie")
             for column, _ in tiler.pin_columns(placed.cell).values()}
    assert not taken & set(found.channel.top)
    order = [net for _, net in sorted(found.channel.top.items())]
    assert order == [f"{pin}[{bit}]" for pin in "ABS" for bit in range(bits)]


@pytest.mark.parametrize("adder, tie_low", MACROS)
@pytest.mark.parametrize("bits", [1, 2, 8, 16])
def test_channel_takes_as_many_tracks_as_its_density(adder, tie_low, bits):
    routing = tiler.plan(adder, bits, tie_low, "edge").routing
    assert routing.graph.number_of_edges() == 0
    assert routing.tracks == routing.density
    assert not routing.empty and not routing.doglegs()


def test_crossing_by_hand():
    # a spans columns 1 to 6 and b 4 to 9, so columns 4 to 6 hold both
    assert tiler.crossing(10, {1: "a", 9: "b"}, {6: "a", 4: "b"}) == (2, 10)
    assert tiler.crossing(10, {1: "a", 9: "b"}, {3: "a", 7: "b"}) == (1, 4)


def brute_force(free, bottom, bits):
    nets = [f"{pin}[{bit}]" for pin in "ABS" for bit in range(bits)]
    columns = max(free + list(bottom)) + 1
    return min(tiler.crossing(columns, bottom, dict(zip(chosen, nets)))[0]
               for chosen in itertools.combinations(free, len(nets)))


@pytest.mark.parametrize("mirror", [False, True])
def test_top_pins_reach_the_least_density_of_a_small_channel(mirror):
    # The slice pins lie at one end of the channel, then at the other, so the best boundaries lie at
    # opposite ends of the grid.
    bottom = {0: "A[0]", 1: "B[0]", 2: "S[0]", 3: "A[1]", 4: "B[1]", 5: "S[1]"}
    width = 16
    if mirror:
        bottom = {width - 1 - column: net for column, net in bottom.items()}
    free = [column for column in range(width) if column not in bottom]
    top = tiler.top_pins(free, bottom, 2)
    assert tiler.crossing(width, bottom, top)[0] == brute_force(free, bottom, 2)


def test_too_few_free_columns_fail():
    with pytest.raises(TilerError, match="6 top pins need 6 free columns, and the channel has 5"):
        tiler.top_pins([0, 1, 2, 3, 4], {}, 2)


# bad requests

@pytest.mark.parametrize("adder, bits, message", [
    ("nand2", 8, "unknown adder nand2"),
    ("fa_hb_1", 8, "adder fa_hb_1 has no cell layout yet"),
    ("fa_fb_1", 0, "bit count 0 is not a whole number of 1 or more"),
    ("fa_fb_1", -1, "bit count -1"),
    ("fa_fb_1", 2.5, "bit count 2.5"),
    ("fa_fb_1", "8", "bit count '8'"),
    ("fa_fb_1", True, "bit count True"),
])
def test_bad_request_is_refused(adder, bits, message):
    with pytest.raises(TilerError, match=re.escape(message)):
        tiler.plan(adder, bits)


def test_unknown_pin_form_is_refused():
    with pytest.raises(TilerError, match="unknown pin form 'top': the macros take stack or edge"):
        tiler.plan("fa_fb_1", 8, pins="top")


# views

@pytest.fixture(scope="module")
def built():
    return {(adder, tie_low): tiler.views(adder, 3, tie_low) for adder, tie_low in MACROS}


@pytest.fixture(scope="module")
def edge():
    return tiler.views("fa_fb_1", 3, pins="edge")


def view(found, suffix):
    return next(value for path, value in found.items() if path.suffix == suffix)


def test_ci0_has_no_ci_pin_and_its_first_ci_is_the_tie_low(built):
    found = tiler.plan("fa_fb_1", 3, True)
    assert "CI" not in found.ports
    nets = {instance: ports for instance, _, ports in found.instances}
    assert nets["slice0"]["CI"] == nets["tie0"]["LO"] == tiler.TIE_NET
    views = built[("fa_fb_1", True)]
    assert "PIN CI" not in view(views, ".lef")
    assert re.search(r"\bCI\b", view(views, ".v").split("module", 1)[1].split(";", 1)[0]) is None
    assert f"xtie0 {tiler.TIE_HIGH_NET} {tiler.TIE_NET} " in view(views, ".spice")


def test_ci0_jumper_joins_the_tie_low_to_the_first_ci():
    found = tiler.plan("fa_fb_1", 3, True)
    (low, y), (ci, _) = tiler.pin_point(found, "tie0", "LO"), tiler.pin_point(found, "slice0", "CI")
    bars = {net: box for net, box in tiler.jumpers(found)}
    x0, y0, x1, y1 = bars[tiler.TIE_NET]
    assert x0 < low < ci < x1 and y0 < y < y1


def test_every_carry_has_one_jumper_and_ci_and_co_reach_the_edges():
    found = tiler.plan("fa_fb_1", 3, False)
    bars = dict(tiler.jumpers(found))
    assert sorted(bars) == ["CI", "CO", "carry[1]", "carry[2]"]
    assert bars["CI"][0] == 0 and bars["CO"][2] == found.width()


def test_schematic_and_verilog_hold_every_placed_cell(built):
    found = tiler.plan("fa_cfa_1", 3, False)
    views = built[("fa_cfa_1", False)]
    instances = re.findall(r"^x(\S+) .* (\S+)$", view(views, ".spice").split(".subckt rca3_cfa", 1)[1], re.M)
    assert instances == [(placed.instance, placed.cell) for placed in found.row.cells]
    cells = re.findall(r"^  (\S+) (\S+) \(", view(views, ".v"), re.M)
    assert [(instance, cell) for cell, instance in cells] == instances


def test_schematic_ports_follow_the_lef_pins(built):
    views = built[("fa_fb_1", False)]
    ports = re.search(r"^\.subckt rca3_fb (.*)$", view(views, ".spice"), re.M)[1].split()
    assert ports == re.findall(r"^  PIN (\S+)", view(views, ".lef"), re.M)
    assert ports == ["A[0]", "A[1]", "A[2]", "B[0]", "B[1]", "B[2]", "CI", "S[0]", "S[1]", "S[2]", "CO", "VPWR", "VGND"]


def test_verilog_includes_nothing_and_the_black_box_holds_the_ports_alone(built):
    views = built[("fa_fb_1", True)]
    text, box = views[Path("rca3_fb_ci0.v")], views[Path("blackbox/rca3_fb_ci0.v")]
    assert "`include" not in text
    header = text.split(";\n\n", 1)[0] + ";\n"
    assert box == box.splitlines()[0] + "\n(* blackbox *)\n" + header.split("\n", 1)[1] + "endmodule\n"


def test_lef_is_a_block_with_pins_on_their_metal(built):
    text = view(built[("fa_fb_1", False)], ".lef")
    assert "  CLASS BLOCK ;" in text
    assert re.search(r"PIN A\[0\].*?LAYER met2 ;", text, re.S)
    assert re.search(r"PIN CI\n.*?LAYER met1 ;", text, re.S)
    assert re.search(r"PIN VPWR\n    DIRECTION INOUT ;\n    USE POWER ;", text)
    assert re.search(r"^  OBS\n    LAYER li1 ;", text, re.M)


def test_lef_antenna_figures_are_the_slice_pins(built):
    text = view(built[("fa_fb_1", False)], ".lef")
    figures = antenna.figures(module("fa_fb_1").draw(schematic.read("fa_fb_1")), schematic.read("fa_fb_1"))
    for port, pin, keyword in (("A[1]", "A", "ANTENNAGATEAREA"), ("CI", "CI", "ANTENNAGATEAREA"),
                               ("S[2]", "S", "ANTENNADIFFAREA"), ("CO", "CO", "ANTENNADIFFAREA")):
        block = re.search(rf"PIN {re.escape(port)}\n(.*?)PORT", text, re.S)[1]
        assert re.findall(r"(ANTENNA\S+) (\S+) ;", block) == [(keyword, f"{figures[pin][keyword]:.4f}")]


@pytest.mark.parametrize("adder, tie_low", MACROS)
def test_stack_form_is_the_row_with_its_rails_on_the_edges(adder, tie_low):
    found = tiler.plan(adder, 3, tie_low)
    assert found.height() == row.ROW_HEIGHT
    assert found.width() == pytest.approx(found.row.sites * row.SITE_WIDTH)
    assert found.margins() == (0, 0)
    rails = tiler.rails(found)
    assert (rails["VGND"][1] + rails["VGND"][3]) / 2 == pytest.approx(0)
    assert (rails["VPWR"][1] + rails["VPWR"][3]) / 2 == pytest.approx(row.ROW_HEIGHT)


def test_edge_form_size_holds_every_shape(edge):
    found = tiler.plan("fa_fb_1", 3, pins="edge")
    (x0, y0), (x1, y1) = view(edge, ".gds").top_level()[0].bounding_box()
    assert x0 >= 0 and y0 >= 0 and x1 <= found.width() + 1e-9 and y1 <= found.height() + 1e-9


def stack_labels(library):
    top = library.top_level()[0]
    return {text.text: tuple(text.origin) for text in top.labels if (text.layer, text.texttype) == layer("met2.label")}


@pytest.mark.parametrize("adder, tie_low", MACROS)
def test_stack_pins_stand_on_each_slice_access_point(built, adder, tie_low):
    found = tiler.plan(adder, 3, tie_low)
    labels = stack_labels(view(built[(adder, tie_low)], ".gds"))
    cell = tiler.cell_pins(tiler._drawn(adder))
    expected = {}
    for bit in range(3):
        site = found.row.find(f"slice{bit}").site
        for pin in "ABS":
            x, y = cell[pin]
            expected[f"{pin}[{bit}]"] = (pytest.approx(site * row.SITE_WIDTH + x), pytest.approx(y))
    assert labels == expected


def test_stack_pin_shapes_cover_the_via_and_stay_in_the_row(built):
    found = tiler.plan("fa_fb_1", 3, False)
    top = view(built[("fa_fb_1", False)], ".gds").top_level()[0]
    vias = [polygon.bounding_box() for polygon in top.polygons if (polygon.layer, polygon.datatype) == layer("via")]
    shapes = tiler.stack_pin_shapes(found)
    assert len(vias) == len(shapes) == 9
    for net, (x, y) in tiler.stack_points(found).items():
        landing, stub = shapes[net]
        assert landing[0] < x < landing[2] and landing[1] < y < landing[3]
        assert stub[0] < x < stub[2] and 0 < stub[1] < y < stub[3] < row.ROW_HEIGHT
        assert sum(1 for (vx0, vy0), (vx1, vy1) in vias if vx0 < x < vx1 and vy0 < y < vy1) == 1


def test_edge_pin_labels_are_on_met2_at_the_top_edge(edge):
    found = tiler.plan("fa_fb_1", 3, pins="edge")
    labels = stack_labels(view(edge, ".gds"))
    assert sorted(labels) == sorted(found.channel.top.values())
    assert all(found.height() - 0.2 < y < found.height() for _, y in labels.values())


def test_gds_holds_the_cells_as_references(built, edge):
    top = view(built[("fa_fb_1", False)], ".gds").top_level()[0]
    assert {reference.cell.name for reference in top.references} == {"tap", "fa_fb_1"}
    assert isinstance(top.references[0], gdstk.Reference)
    top = view(edge, ".gds").top_level()[0]
    assert {reference.cell.name for reference in top.references} == {"tap", "fa_fb_1", "rca3_fb_edge_channel"}

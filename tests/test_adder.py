import types

import gdstk
import pytest

from irtile import schematic
from irtile import template as row
from irtile.cells import adder, module
from irtile.primitives import CellLayout, DrawError
from irtile.tech import layer, rule

ADDERS = ["fa_fb_1", "fa_cfa_1"]


def plan(name, **changes):
    """A copy of an adder's table with some entries replaced."""
    original = module(name)
    keys = ("SITES", "NODES", "STRIPS", "PADS", "CROSSINGS", "ROUTES", "PINS")
    values = {key: getattr(original, key) for key in keys}
    values.update(changes)
    return types.SimpleNamespace(**values)


def draw(name, table):
    return adder.draw(name, schematic.read(name), table)


def pins(cell):
    return {text.text: text.origin for text in cell.labels if (text.layer, text.texttype) == layer("li1.label")}


@pytest.mark.parametrize("name", ADDERS)
def test_adder_has_its_width_and_every_signal_pin(name):
    cell = draw(name, module(name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    boundary = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer("prBoundary")]
    assert boundary[0].bounding_box()[1][0] == pytest.approx(module(name).SITES * row.SITE_WIDTH)
    assert set(pins(cell)) == {"A", "B", "CI", "S", "CO"}


@pytest.mark.parametrize("name", ADDERS)
def test_carry_pins_sit_at_the_edges_on_the_carry_track(name):
    found = pins(draw(name, module(name)))
    width = module(name).SITES * row.SITE_WIDTH
    assert found["CI"][1] == pytest.approx(row.carry_y())
    assert found["CO"][1] == pytest.approx(row.carry_y())
    assert found["CI"][0] < row.CARRY_PIN_SITES * row.SITE_WIDTH
    assert found["CO"][0] > width - row.CARRY_PIN_SITES * row.SITE_WIDTH


def test_mirror_adder_fits_its_aim():
    assert module("fa_cfa_1").SITES <= 18


@pytest.mark.xfail(strict=True, reason="fa_fb_1 is 16 sites, one over its aim; the row plan:area:fa_fb_1 of signoff/pending")
def test_bridge_adder_fits_its_aim():
    assert module("fa_fb_1").SITES <= 15


def test_route_onto_another_net_is_refused():
    routes = [("A", "T4", ("pad", 2), ("pad", 5))] + module("fa_fb_1").ROUTES[1:]
    with pytest.raises(DrawError, match=r"a route of A ends on \('pad', 5\), which belongs to B"):
        draw("fa_fb_1", plan("fa_fb_1", ROUTES=routes))


def test_gate_column_without_a_contact_is_refused():
    pads = [pad for pad in module("fa_fb_1").PADS if pad[0] != (11,)]
    with pytest.raises(DrawError, match=r"gate columns \[11\] have no gate contact"):
        draw("fa_fb_1", plan("fa_fb_1", PADS=pads))


def test_one_contact_on_two_signals_is_refused():
    pads = [pad for pad in module("fa_fb_1").PADS if pad[0] not in ((10,), (11,))] + [((10, 11), ("column", 10))]
    with pytest.raises(DrawError, match=r"joins columns \(10, 11\) of signals \['B', 'CON'\]"):
        draw("fa_fb_1", plan("fa_fb_1", PADS=pads))


def test_device_the_schematic_lacks_is_refused():
    strips = list(module("fa_fb_1").STRIPS)
    first, nodes, gates = strips[1]
    strips[1] = (first, nodes, ["A", "B", "B"])
    with pytest.raises(DrawError, match="0 nfet devices join carry_down_right and CON with gate A"):
        draw("fa_fb_1", plan("fa_fb_1", STRIPS=strips))


def test_strip_with_a_gate_short_is_refused():
    strips = list(module("fa_fb_1").STRIPS)
    first, nodes, gates = strips[3]
    strips[3] = (first, nodes, [])
    with pytest.raises(DrawError, match="a strip from site 14 needs 1 gates"):
        draw("fa_fb_1", plan("fa_fb_1", STRIPS=strips))


@pytest.mark.parametrize("route, message", [
    (("carry_left", "P1", ("n", 3), ("n", 6)), "an n contact cannot reach P1"),
    (("carry_left", "T3", ("p", 3), ("p", 6)), "a p contact cannot reach T3"),
    (("A", "T7", ("pad", 2), ("pad", 6)), "a gate contact cannot reach T7"),
    (("CON", "M2", ("cross", 5), ("pad", 10)), "unknown route resource M2"),
    (("CON", "T3", ("cross", 4), ("pad", 10)), "belongs to carry_right"),
])
def test_route_that_cannot_be_drawn_is_refused(route, message):
    with pytest.raises(DrawError, match=message):
        draw("fa_fb_1", plan("fa_fb_1", ROUTES=[route]))


def test_pin_without_its_own_gate_contact_is_refused():
    pins = dict(module("fa_fb_1").PINS, A=(12, 4))
    with pytest.raises(DrawError, match="pin A at site 12 has no gate contact of its own beside it"):
        draw("fa_fb_1", plan("fa_fb_1", PINS=pins))


def test_route_to_a_pin_on_another_track_is_refused():
    pins = dict(module("fa_fb_1").PINS, A=(2, 3))
    with pytest.raises(DrawError, match="a route on T4 ends on pin A, whose access point is on T3"):
        draw("fa_fb_1", plan("fa_fb_1", PINS=pins))


def test_route_to_a_pin_the_plan_does_not_place_is_refused():
    pins = {name: place for name, place in module("fa_fb_1").PINS.items() if name != "B"}
    with pytest.raises(DrawError, match="a route ends on pin B, which the plan does not place"):
        draw("fa_fb_1", plan("fa_fb_1", PINS=pins))


def test_route_to_the_pin_of_another_net_is_refused():
    routes = [("A", "T5", ("pin", "B"), ("pad", 6))] + module("fa_fb_1").ROUTES
    with pytest.raises(DrawError, match=r"a route of A ends on \('pin', 'B'\), which belongs to B"):
        draw("fa_fb_1", plan("fa_fb_1", ROUTES=routes))


# Each route on a met1 track is a 0.14 um wire with 0.23 um landings only around its two mcons, so a via1
# landing on a pin of the next track clears it.
@pytest.mark.parametrize("name", ADDERS)
def test_met1_routes_are_minimum_width_between_their_landings(name):
    cell = draw(name, module(name))
    half = rule("ct.1") / 2 + rule("m1.5")
    for net, resource, start, end in module(name).ROUTES:
        if resource not in adder.TRACKS:
            continue
        y = row.met1_track(adder.TRACKS[resource])
        ends = [one for one in cell.polygons if (one.layer, one.datatype) == layer("mcon")
                and abs((one.bounding_box()[0][1] + one.bounding_box()[1][1]) / 2 - y) < 1e-6]
        xs = sorted((box[0][0] + box[1][0]) / 2 for box in (one.bounding_box() for one in ends))
        for left, right in zip(xs, xs[1:]):
            if right - left > 2 * half + rule("m1.2"):
                middle = gdstk.rectangle((left + half + 0.01, y - rule("ct.1") / 2 - rule("m1.4")),
                                         (right - half - 0.01, y + rule("ct.1") / 2 + rule("m1.4")))
                met1 = [one for one in cell.polygons if (one.layer, one.datatype) == layer("met1")]
                covered = gdstk.boolean(middle, met1, "and")
                height = max(box[1][1] - box[0][1] for box in (one.bounding_box() for one in covered)) if covered else 0
                assert height <= rule("m1.1") + 1e-6, (name, resource, left, right)


def rectangles(cell, name):
    merged = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer(name)]
    return [polygon.bounding_box() for polygon in merged]


def test_stack_changes_width_between_gates_with_poly7_and_poly4_kept():
    layout = CellLayout("probe", 4)
    layout.stack("nfet", 0, [0.42, 0.64, 0.42], 0.43)
    cell = layout.cell
    pieces = sorted(polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer("diff"))
    wide = [box for box in pieces if box[1][1] == pytest.approx(row.NMOS_BOTTOM + 0.64)][0]
    column = row.gate_column(2)
    reach = rule("poly.1a") / 2 + rule("poly.7")
    assert (wide[0][0], wide[1][0]) == pytest.approx((column - reach, column + reach))
    # the wider diffusion stops poly.4 or more short of the neighbouring gates
    assert wide[0][0] - (row.gate_column(1) + rule("poly.1a") / 2) >= rule("poly.4") - 1e-9
    assert (row.gate_column(3) - rule("poly.1a") / 2) - wide[1][0] >= rule("poly.4") - 1e-9


@pytest.mark.parametrize("width, message", [(0.415, "under 0.42 um"), (0.825, "wider than the template's band")])
def test_stack_refuses_a_device_the_band_or_models_cannot_take(width, message):
    layout = CellLayout("probe", 3)
    with pytest.raises(DrawError, match=message):
        layout.stack("nfet", 0, [0.42, width], 0.43)


def test_stack_refuses_licons_outside_a_narrow_diffusion():
    layout = CellLayout("probe", 3)
    with pytest.raises(DrawError, match="leave its diffusion"):
        layout.stack("nfet", 0, [0.42, 0.42], 0.6)


def test_stack_puts_one_licon_on_each_site():
    layout = CellLayout("probe", 4)
    layout.stack("pfet", 0, [1.0, 0.42, 0.64], 2.825)
    cuts = [polygon.bounding_box() for polygon in layout.cell.polygons if (polygon.layer, polygon.datatype) == layer("licon1")]
    assert len(cuts) == 4
    assert {round(box[0][1], 3) for box in cuts} == {2.825}

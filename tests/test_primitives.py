import pytest

from irtile import tech
from irtile import template as row
from irtile.primitives import CellLayout, DrawError, contact_span
from irtile.tech import TechError

EVERYWHERE = (-10, 10)


def diffusion_heights(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer("diff")]
    return sorted(round(top - bottom, 6) for (_, bottom), (_, top) in boxes)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_finger_under_model_minimum_is_refused(kind):
    layout = CellLayout("probe", 3)
    with pytest.raises(DrawError, match=r"0\.41 um is under 0\.42 um"):
        layout.diffusion(kind, 0, 2, 0.41, {0: EVERYWHERE})


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_finger_at_model_minimum_is_drawn(kind):
    layout = CellLayout("probe", 3)
    placed = layout.diffusion(kind, 0, 2, 0.42, {0: EVERYWHERE, 2: EVERYWHERE})
    assert [len(centres) for _, centres in placed.values()] == [1, 1]
    assert diffusion_heights(layout.finish()) == [0.42]


def test_model_minimum_width():
    assert tech.MODEL_MIN_WIDTH == 0.42


def test_missing_rule_raises_naming_it():
    with pytest.raises(TechError, match="'licon.99'"):
        tech.rule("licon.99")


def test_missing_layer_raises_naming_it():
    with pytest.raises(TechError, match="'met9'"):
        tech.layer("met9")


def test_rules_and_layers_use_kit_names():
    assert tech.rule("licon.1") == 0.17
    assert tech.layer("areaid.standardc") == (81, 4)


def test_unknown_kit_is_refused():
    with pytest.raises(TechError, match="'nokit'"):
        tech.check_kit("nokit")


def test_kit_is_read_from_pdk(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(TechError, match="'nokit'"):
        tech.check_kit()
    monkeypatch.delenv("PDK")
    assert tech.check_kit() == "sky130A"


# the last case lies on met1 track 0, under the VGND rail
@pytest.mark.parametrize("x, y", [(0.3, 1.665), (0.24, 1.6), (0.24, 0.185)])
def test_off_track_pin_is_refused(x, y):
    layout = CellLayout("probe", 3)
    with pytest.raises(DrawError, match="pin A at . = .* is off the"):
        layout.pin("A", x, y)


def test_pin_without_li1_under_its_access_point_is_refused():
    layout = CellLayout("probe", 3)
    layout.pin("A", row.li1_track(0), row.met1_track(4))
    with pytest.raises(DrawError, match="pin A has no li1"):
        layout.finish()


# M1M2_PR's met1 reaches 0.16 um along the track from the pin, past L1M1_PR's 0.145 um, and m1.2 keeps other
# met1 0.14 um further, so the first clear x is 0.24 + 0.16 + 0.14 = 0.54 um
@pytest.mark.parametrize("left, refused", [(0.535, True), (0.54, False)])
def test_cell_met1_must_keep_clear_of_pin_access(left, refused):
    layout = CellLayout("probe", 3)
    layout.li1(0.155, 1.4, 0.325, 1.9)
    layout.pin("A", row.li1_track(0), row.met1_track(4))
    layout.rect("met1", left, 1.5, left + 0.2, 1.8)
    if refused:
        with pytest.raises(DrawError, match="within m1.2 of the M1M2_PR landing on pin A"):
            layout.finish()
    else:
        layout.finish()


# Between 0.525 and 0.54 um only M1M2_PR's landing is too close, so the check names that via.
def test_access_check_holds_the_larger_landing():
    layout = CellLayout("probe", 3)
    layout.li1(0.155, 1.4, 0.325, 1.9)
    layout.pin("A", row.li1_track(0), row.met1_track(4))
    layout.rect("met1", 0.53, 1.5, 0.73, 1.8)
    with pytest.raises(DrawError, match="M1M2_PR") as caught:
        layout.finish()
    assert "L1M1_PR" not in str(caught.value)


# Across the track M1M2_PR's landing reaches 0.13 um, so a 0.14 um wire on the next track (its edge 0.30 um from
# the pin's track) passes a pin, and a 0.23 um mcon landing there (edge 0.255 um away) does not.
@pytest.mark.parametrize("half_width, refused", [(0.115, True), (0.105, True), (0.1, False), (0.07, False)])
def test_cell_met1_on_the_next_track_may_pass_a_pin(half_width, refused):
    layout = CellLayout("probe", 3)
    layout.li1(0.155, 1.4, 0.325, 1.9)
    layout.pin("A", row.li1_track(0), row.met1_track(4))
    y = row.met1_track(5)
    layout.rect("met1", 0.1, y - half_width, 1.0, y + half_width)
    if refused:
        with pytest.raises(DrawError, match="within m1.2 of the M1M2_PR landing on pin A"):
            layout.finish()
    else:
        layout.finish()


# 1.0 um holds three 0.17 um cuts at 0.17 um space (0.85 um), and a fourth would need 1.19 um
def test_contact_span_packs_cuts_from_low_end():
    assert contact_span(0.0, 1.0, 0.17, 0.17) == pytest.approx([0.085, 0.425, 0.765])


def test_contact_span_exact_fit():
    assert len(contact_span(0.0, 0.85, 0.17, 0.17)) == 3
    assert contact_span(0.0, 0.17, 0.17, 0.17) == pytest.approx([0.085])


def test_contact_span_too_short_for_one_cut_is_empty():
    assert contact_span(0.0, 0.165, 0.17, 0.17) == []


# the n band holds 0.82 um and the p band 1.215 um
@pytest.mark.parametrize("kind, widest", [("nfet", 0.82), ("pfet", 1.215)])
def test_finger_just_past_its_band_is_refused(kind, widest):
    CellLayout("probe", 3).diffusion(kind, 0, 2, widest, {0: EVERYWHERE})
    with pytest.raises(DrawError, match="wider than the template's"):
        CellLayout("probe", 3).diffusion(kind, 0, 2, widest + 0.005, {0: EVERYWHERE})


def test_diffusion_off_the_cell_is_refused():
    with pytest.raises(DrawError, match="does not fit 3 sites"):
        CellLayout("probe", 3).diffusion("nfet", 1, 3, 0.42, {1: EVERYWHERE})


def test_contact_range_too_short_for_a_licon_is_refused():
    layout = CellLayout("probe", 3)
    with pytest.raises(DrawError, match="no licon fits site 0"):
        layout.diffusion("nfet", 0, 2, 0.64, {0: (0.43, 0.599)})


def pin_with_own_route(joined, overlap):
    """A pin on track 4 whose li1 reaches met1 on the same track, through an mcon when joined."""
    layout = CellLayout("probe", 4)
    y = row.met1_track(4)
    layout.li1(0.155, 1.4, 1.285, 1.9)
    layout.pin("A", row.li1_track(0), y)
    if joined:
        layout.cut("mcon", row.li1_track(2), y)
    left = 0.24 if overlap else 0.46
    layout.rect("met1", left, y - 0.07, 1.4, y + 0.07)
    layout.rect("met1", row.li1_track(2) - 0.145, y - 0.115, row.li1_track(2) + 0.145, y + 0.115)
    return layout


def test_pin_may_take_its_landing_on_its_own_route():
    pin_with_own_route(joined=True, overlap=True).finish()


def test_route_of_another_net_under_a_landing_is_refused():
    with pytest.raises(DrawError, match="within m1.2 of the L1M1_PR landing on pin A"):
        pin_with_own_route(joined=False, overlap=True).finish()


# the pin's own met1 that stops 0.06 um short of M1M2_PR's landing would leave a gap under m1.2
def test_own_route_that_stops_short_of_the_landing_is_refused():
    layout = pin_with_own_route(joined=True, overlap=False)
    with pytest.raises(DrawError, match="within m1.2 of the L1M1_PR landing on pin A"):
        layout.finish()


def boxes_on(cell, name):
    return sorted(tuple(round(value, 6) for point in polygon.bounding_box() for value in point)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer(name))


def test_long_device_centres_its_gate_and_contacts_both_ends():
    layout = CellLayout("probe", 6)
    gate, ends = layout.long_device("pfet", 3, 2.08, 1.84, 3.095)
    assert gate == (0.4, 2.48)
    assert [x for x, _ in ends] == [0.26, 2.62]
    assert boxes_on(layout.finish(), "diff") == [(0.135, 1.84, 2.745, 3.095)]


@pytest.mark.parametrize("kind, bottom, top, refused", [
    ("nfet", 0.37, 1.19, False), ("nfet", 0.37, 1.195, True), ("nfet", 0.365, 0.8, True),
    ("pfet", 1.84, 3.095, False), ("pfet", 1.84, 3.1, True), ("pfet", 1.835, 2.5, True),
])
def test_long_device_just_past_its_band_is_refused(kind, bottom, top, refused):
    layout = CellLayout("probe", 6)
    if refused:
        with pytest.raises(DrawError, match="leaves its band"):
            layout.long_device(kind, 3, 2.08, bottom, top)
    else:
        layout.long_device(kind, 3, 2.08, bottom, top)


@pytest.mark.parametrize("length, refused", [(2.08, False), (2.09, True)])
def test_long_device_whose_contacts_pass_the_cell_side_is_refused(length, refused):
    layout = CellLayout("probe", 6)
    if refused:
        with pytest.raises(DrawError, match="difftap.3"):
            layout.long_device("nfet", 3, length, 0.37, 1.0)
    else:
        layout.long_device("nfet", 3, length, 0.37, 1.0)


def test_long_device_under_model_minimum_is_refused():
    with pytest.raises(DrawError, match=r"0\.415 um is under 0\.42 um"):
        CellLayout("probe", 6).long_device("nfet", 3, 2.08, 0.37, 0.785)


def test_gate_row_centres_its_licons_on_the_strip():
    layout = CellLayout("probe", 6)
    box = layout.gate_row(0.4, 1.335, 1.52)
    licons = boxes_on(layout.finish(), "licon1")
    # 0.775 um between the strip's insets holds two licons with 0.265 um over, split 0.13 and 0.135
    assert [(x0, x1) for x0, _, x1, _ in licons] == [(0.61, 0.78), (0.95, 1.12)]
    assert box == (0.53, 1.435, 1.2, 1.605)


@pytest.mark.parametrize("x1, count", [(0.73, 1), (0.725, 0)])
def test_gate_row_too_short_for_a_licon_is_refused(x1, count):
    layout = CellLayout("probe", 6)
    if count:
        layout.gate_row(0.4, x1, 1.52)
        assert len(boxes_on(layout.finish(), "licon1")) == count
    else:
        with pytest.raises(DrawError, match="no licon fits"):
            layout.gate_row(0.4, x1, 1.52)


@pytest.mark.parametrize("edge, refused", [(1.655, False), (1.65, True), (2.95, False), (2.955, True)])
def test_upper_implant_edge_just_past_the_template_is_refused(edge, refused):
    layout = CellLayout("probe", 6)
    if refused:
        with pytest.raises(DrawError, match="leaves the template"):
            layout.implants(upper_edge=edge)
    else:
        layout.implants(upper_edge=edge)
        cell = layout.finish()
        assert boxes_on(cell, "psdm")[0][1] == edge
        assert boxes_on(cell, "nsdm")[0][3] == min(edge, row.WELL_EDGE)

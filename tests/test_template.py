import pytest

from irtile import template as row
from irtile.tech import rule


def test_row_height_and_site():
    assert row.ROW_HEIGHT == 3.33
    assert row.SITE_NAME == "irtile_site"
    assert row.SITE_WIDTH == 0.48
    assert row.SITE_SYMMETRY == "Y"


def test_met1_tracks():
    assert row.MET1_PITCH == 0.37
    assert row.MET1_OFFSET == 0.185
    assert row.MET1_TRACKS == 9
    assert [row.met1_track(index) for index in range(9)] == pytest.approx([0.185 + 0.37 * index for index in range(9)])


def test_met1_tracks_are_the_same_in_a_flipped_row():
    assert row.met1_track(row.MET1_TRACKS - 1) == pytest.approx(row.ROW_HEIGHT - row.MET1_OFFSET)


def test_met1_track_outside_the_row_is_refused():
    with pytest.raises(ValueError, match="track 9"):
        row.met1_track(9)


def test_li1_and_met2_tracks():
    assert (row.LI1_PITCH, row.LI1_OFFSET) == (0.48, 0.24)
    assert (row.MET2_PITCH, row.MET2_OFFSET) == (0.48, 0.24)
    assert [row.li1_track(index) for index in range(3)] == pytest.approx([0.24, 0.72, 1.2])


def test_rail_width():
    assert row.RAIL_WIDTH == 0.48


def test_well_edge_and_overhang():
    assert row.WELL_EDGE == 1.66
    assert row.NWELL_OVERHANG == 0.19


def test_well_edge_clears_both_diffusion_bands():
    assert row.WELL_EDGE - row.NMOS_TOP >= rule("difftap.9") - 1e-9
    assert row.PMOS_BOTTOM - row.WELL_EDGE >= rule("difftap.8") - 1e-9


def test_carry_track():
    assert row.CARRY_TRACK == 4
    assert row.CARRY_PIN_SITES == 2
    assert row.carry_y() == pytest.approx(1.665)


def test_tap_spacing_values():
    assert row.TAP_SPACING_SITES == 60
    assert row.TAP_REACH_LIMIT == 15.0
    assert row.tap_spacing() == pytest.approx(28.8)


def test_stated_tap_spacing_passes():
    taps = [0, row.TAP_SPACING_SITES, 2 * row.TAP_SPACING_SITES]
    assert row.check_taps(taps, 2 * row.TAP_SPACING_SITES + 1) == pytest.approx(14.4)


# 62 sites between tap centres leave 14.88 um at the midpoint, 63 sites leave 15.12 um
def test_largest_legal_tap_spacing_passes():
    assert row.check_taps([0, 62], 63) == pytest.approx(14.88)


def test_one_site_past_largest_legal_tap_spacing_is_refused():
    with pytest.raises(ValueError, match="15.12 um"):
        row.check_taps([0, 63], 64)


@pytest.mark.parametrize("taps", [[0, 20, 80], [0, 60, 80]])
def test_tap_reach_takes_the_greatest_gap(taps):
    assert row.farthest_from_tap(taps, 81) == pytest.approx(14.4)


@pytest.mark.parametrize("taps", [[0, 20, 84], [0, 64, 84]])
def test_greatest_gap_over_the_limit_is_refused_in_either_order(taps):
    with pytest.raises(ValueError, match="15.36 um"):
        row.check_taps(taps, 85)


def test_tap_reach_counts_the_row_end():
    assert row.farthest_from_tap([0], 40) == pytest.approx(18.96)


def test_row_without_taps_is_refused():
    with pytest.raises(ValueError, match="at least one tap"):
        row.check_taps([], 60)


@pytest.mark.parametrize("taps", [[-1, 5], [0, 10]])
def test_tap_outside_the_row_is_refused(taps):
    with pytest.raises(ValueError, match="outside the row"):
        row.check_taps(taps, 10)

from pathlib import Path

import pytest

from lef_reader import Garbled, read_lef

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "lef_outline"
SITE_LEF = ROOT / "lef" / "irtile_site.lef"
LEFS = sorted(path for path in (ROOT / "lef").glob("*.lef") if path != SITE_LEF)
NAMES = ["inv_2", "tap", "tie", "fill_1", "decap_6", "fa_fb_1", "fa_cfa_1", "rca8_fb", "rca8_cfa", "rca8_fb_ci0"]

# VPWR and VGND are met1 rails centred on the bottom and top edges, so half of each 0.48 um rail lies outside
# the outline by design; they are held to the outline widened by that half (240 nm, the reader's unit) in y alone.
RAILS = ("VPWR", "VGND")
RAIL_REACH = 240

# The li1 rails under the met1 rails, 0.17 um wide, straddle the same edges by design and are listed under OBS, as
# in the kit's own cells.
LI1_RAIL_REACH = 85


def only_macro(path):
    macros = read_lef(path)
    assert list(macros) == [Path(path).stem]
    return macros[Path(path).stem]


def strays(macro, owner, shapes, reach_y=0, li1_reach_y=None):
    """The shapes that leave the outline, widened in y by reach_y (li1_reach_y on li1), as readable lines."""
    width, height = macro.size
    found = []
    for layer, (x0, y0, x1, y1) in shapes:
        reach = li1_reach_y if layer == "li1" and li1_reach_y is not None else reach_y
        if x0 < 0 or y0 < -reach or x1 > width or y1 > height + reach:
            found.append(f"{owner} {layer} {' '.join(f'{value / 1000:.3f}' for value in (x0, y0, x1, y1))}")
    return found


def pin_strays(macro):
    return [line for pin, shapes in macro.pins.items() if pin not in RAILS for line in strays(macro, pin, shapes)]


def rail_strays(macro):
    return [line for pin in RAILS for line in strays(macro, pin, macro.pins[pin], RAIL_REACH)]


def obstruction_strays(macro, li1_reach_y=None):
    return strays(macro, "OBS", macro.obstructions, li1_reach_y=li1_reach_y)


def case(name):
    (macro,) = read_lef(CASES / name).values()
    return macro


# committed views

def test_every_cell_and_macro_has_a_lef():
    assert set(NAMES) <= {path.stem for path in LEFS}


def test_site_lef_reads_and_holds_no_macro():
    assert read_lef(SITE_LEF) == {}


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_outline_starts_at_the_origin_and_holds_shapes(path):
    macro = only_macro(path)
    assert macro.origin == (0, 0)
    assert macro.size[0] > 0 and macro.size[1] > 0
    assert set(RAILS) <= set(macro.pins)
    assert all(macro.pins.values()) and macro.obstructions


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_pins_lie_inside_the_outline(path):
    assert pin_strays(only_macro(path)) == []


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_rails_lie_inside_the_outline_widened_by_half_a_rail(path):
    assert rail_strays(only_macro(path)) == []


@pytest.mark.parametrize("path", LEFS, ids=lambda path: path.stem)
def test_obstructions_lie_inside_the_outline_but_for_the_li1_rails(path):
    assert obstruction_strays(only_macro(path), LI1_RAIL_REACH) == []


# cases

def test_co_flush_with_the_outline_passes():
    macro = case("co_at_outline.lef")
    assert (pin_strays(macro), rail_strays(macro), obstruction_strays(macro)) == ([], [], [])


def test_co_just_past_the_outline_is_flagged():
    assert pin_strays(case("co_past_outline.lef")) == ["CO met1 9.215 1.550 10.085 1.780"]


def test_rail_just_past_half_a_rail_is_flagged():
    assert rail_strays(case("rail_past_reach.lef")) == ["VPWR met1 0.000 3.090 10.080 3.575"]


def test_rail_past_a_side_edge_is_flagged():
    assert rail_strays(case("rail_past_side.lef")) == ["VGND met1 -0.005 -0.240 10.080 0.240"]


def test_obstruction_polygon_past_the_outline_is_flagged():
    assert obstruction_strays(case("obstruction_past_outline.lef")) == ["OBS met1 3.160 0.440 4.450 3.335"]


@pytest.mark.parametrize("name, message", [("short_rect.lef", "RECT takes 4 numbers, not 3"),
                                           ("no_size.lef", "MACRO rca1_case has no SIZE")])
def test_garbled_lef_fails_the_reader(name, message):
    with pytest.raises(Garbled, match=message):
        read_lef(CASES / name)


def test_lef_cut_short_fails_the_reader(tmp_path):
    text = (CASES / "co_at_outline.lef").read_text()
    (tmp_path / "cut.lef").write_text(text[:text.index("  END VPWR")])
    with pytest.raises(Garbled, match="ends before END LIBRARY"):
        read_lef(tmp_path / "cut.lef")


def test_missing_lef_fails_the_reader(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_lef(tmp_path / "rca8_fb.lef")


def test_pin_statement_given_twice_fails_the_reader(tmp_path):
    text = (CASES / "co_at_outline.lef").read_text()
    twice = text.replace("    DIRECTION OUTPUT ;\n", "    DIRECTION OUTPUT ;\n    DIRECTION OUTPUT ;\n", 1)
    assert twice != text
    (tmp_path / "twice.lef").write_text(twice)
    with pytest.raises(Garbled, match="DIRECTION given twice for pin"):
        read_lef(tmp_path / "twice.lef")

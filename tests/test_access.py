import pytest

from irtile import access, schematic, tech
from irtile import template as row
from irtile.cells import CELLS, module
from irtile.tech import layer
from irtile.tiler.macro import ADDERS


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", tech.KIT)


def shapes(cell, name):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer(name)]


def test_every_pin_of_every_cell_but_the_adders_gets_a_test_cell(tmp_path):
    assert access.main(["--out", str(tmp_path)]) == 0
    expected = set()
    for name in CELLS:
        if name in ADDERS:
            continue
        for pin in access.cell_pins(module(name).draw(schematic.read(name))):
            expected.add(access.test_name(name, pin))
    assert {path.stem for path in (tmp_path / "gds").glob("*.gds")} == expected
    assert {path.stem for path in (tmp_path / "spice").glob("*.spice")} == expected
    assert {"access_inv_2_A", "access_inv_2_Y", "access_tie_HI", "access_tie_LO"} <= expected
    assert not any(name.startswith("access_fa_") for name in expected)


@pytest.mark.parametrize("adder", ["fa_fb_1", "fa_cfa_1"])
def test_named_adder_is_refused(tmp_path, capsys, adder):
    assert access.main(["inv_2", adder, "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"{adder} is an adder, whose pins the macros hold with their own L1M1_PR and M1M2_PR stacks" in error
    assert not list(tmp_path.rglob("*.gds"))


def test_the_stack_stands_on_the_pin_and_reaches_past_the_top_edge():
    wanted = schematic.read("inv_2")
    tap = module("tap").draw(schematic.read("tap"))
    library = access.draw("inv_2", "Y", wanted, tap)
    top = library.top_level()[0]
    x, y = access.cell_pins(module("inv_2").draw(wanted))["Y"]
    x += row.SITE_WIDTH
    for name in ("mcon", "via"):
        (x0, y0), (x1, y1) = shapes(top, name)[0]
        assert ((x0 + x1) / 2, (y0 + y1) / 2) == pytest.approx((x, y))
    landing = [box for box in shapes(top, "met1") if box[1][0] - box[0][0] == pytest.approx(0.32)]
    assert landing and landing[0][1][1] - landing[0][0][1] == pytest.approx(0.26)
    wire = max(shapes(top, "met2"), key=lambda box: box[1][1])
    assert wire[1][1] > row.ROW_HEIGHT
    labels = {text.text: (text.layer, text.texttype) for text in top.labels}
    assert labels["Y"] == layer("met2.label") and labels["A"] == layer("li1.label")


def test_schematic_ties_the_wells_to_the_rails():
    text = access.netlist("inv_2", "A", schematic.read("inv_2"))
    assert text.splitlines()[0] == f"* {access.GENERATOR}"
    assert ".subckt access_inv_2_A A Y VPWR VGND" in text
    assert "xcell A Y VPWR VGND VPWR VGND inv_2" in text


def test_unknown_cell_is_named(tmp_path, capsys):
    assert access.main(["nand2_1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "unknown cell nand2_1" in error and "inv_2" in error
    assert not list(tmp_path.rglob("*.gds"))


def test_missing_pin_is_refused():
    tap = module("tap").draw(schematic.read("tap"))
    with pytest.raises(access.AccessError, match="inv_2 has no pin Q; its pins are A, Y"):
        access.draw("inv_2", "Q", schematic.read("inv_2"), tap)


def test_unknown_kit_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert access.main(["inv_2", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err

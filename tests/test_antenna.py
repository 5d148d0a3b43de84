import dataclasses

import gdstk
import pytest

from irtile import build, schematic
from irtile.cells import CELLS, module
from irtile.tech import layer
from irtile.views import antenna
from irtile.views.antenna import DIFFUSION, GATE

# inv_2's pin A sits on its pad's li1, RECT 0.155 1.300 0.325 1.750, at the access point (0.24, 1.665)
A_ACCESS = (0.24, 1.665)
A_PAD_TOP = 1.75


def drawn(name):
    wanted = schematic.read(name)
    return module(name).draw(wanted), wanted


def redrawn(cell, labels, extra=()):
    """A copy of a drawn cell with the named labels moved, or dropped where the point is None, and more li1."""
    copy = gdstk.Cell(cell.name)
    copy.add(*(polygon.copy() for polygon in cell.polygons))
    number, datatype = layer("li1")
    copy.add(*(gdstk.rectangle(*corners, layer=number, datatype=datatype) for corners in extra))
    for text in cell.labels:
        point = labels.get(text.text, text.origin)
        if point is not None:
            copy.add(gdstk.Label(text.text, point, layer=text.layer, texttype=text.texttype))
    return copy


# hand figures

# Two nfet fingers of 0.64 um and two pfet fingers of 1.12 um, each under a 0.15 um poly column.
def test_inv_2_input_is_its_gates():
    assert antenna.figures(*drawn("inv_2"))["A"] == {GATE: pytest.approx(2 * (0.64 + 1.12) * 0.15)}


# Y is the shared drain in site 1 of each strip, between the gate columns on the site's edges. The columns are
# 0.48 um apart and 0.15 um wide, so each drain is 0.33 um long, 0.64 um wide in the nfet and 1.12 um in the pfet.
def test_inv_2_output_is_its_drains():
    length = 0.48 - 0.15
    assert antenna.figures(*drawn("inv_2"))["Y"] == {DIFFUSION: pytest.approx(length * 0.64 + length * 1.12)}


# Each tie output is the drain at a strip's end, which runs from the poly edge past licon.11 (0.055 um), the
# licon (0.17 um) and licon.5a (0.04 um), and each output also holds the other device's gate.
def test_tie_outputs_carry_both_figures():
    length = 0.055 + 0.17 + 0.04
    found = antenna.figures(*drawn("tie"))
    assert list(found["HI"]) == list(found["LO"]) == [GATE, DIFFUSION]
    assert found["HI"] == {GATE: pytest.approx(0.52 * 0.15), DIFFUSION: pytest.approx(0.74 * length)}
    assert found["LO"] == {GATE: pytest.approx(0.74 * 0.15), DIFFUSION: pytest.approx(0.52 * length)}


# CO is driven by an nfet of 0.82 um and a pfet of 0.64 um, each from the end of its strip.
@pytest.mark.parametrize("name", ["fa_fb_1", "fa_cfa_1"])
def test_adder_carry_out_is_diffusion_only(name):
    length = 0.055 + 0.17 + 0.04
    assert antenna.figures(*drawn(name))["CO"] == {DIFFUSION: pytest.approx((0.82 + 0.64) * length)}


@pytest.mark.parametrize("name", list(CELLS))
def test_every_signal_pin_has_positive_figures(name):
    cell, wanted = drawn(name)
    found = antenna.figures(cell, wanted)
    assert set(found) == set(wanted.ports) - set(antenna.SUPPLIES)
    assert all(found[pin] and all(area > 0 for area in found[pin].values()) for pin in found)


# labels and conductors

def test_label_just_inside_its_li1_counts():
    cell, wanted = drawn("inv_2")
    moved = redrawn(cell, {"A": (A_ACCESS[0], A_PAD_TOP - 0.005)})
    assert antenna.figures(moved, wanted)["A"] == antenna.figures(cell, wanted)["A"]


def test_label_just_off_all_li1_fails():
    cell, wanted = drawn("inv_2")
    with pytest.raises(antenna.AntennaError, match="pin A .* lies on no li1"):
        antenna.figures(redrawn(cell, {"A": (A_ACCESS[0], A_PAD_TOP + 0.005)}), wanted)


def test_missing_label_fails():
    cell, wanted = drawn("inv_2")
    with pytest.raises(antenna.AntennaError, match="pin Y has no li1 label"):
        antenna.figures(redrawn(cell, {"Y": None}), wanted)


# An li1 patch that overlaps the pad by 0.005 um joins it, and one that stops 0.005 um short is a net of its own.
def test_overlapping_li1_is_one_conductor():
    cell, wanted = drawn("inv_2")
    joined = redrawn(cell, {"A": (A_ACCESS[0], 1.9)}, [((0.155, A_PAD_TOP - 0.005), (0.325, 1.95))])
    assert antenna.figures(joined, wanted)["A"] == antenna.figures(cell, wanted)["A"]
    apart = redrawn(cell, {"A": (A_ACCESS[0], 1.9)}, [((0.155, A_PAD_TOP + 0.005), (0.325, 1.95))])
    with pytest.raises(antenna.AntennaError, match="pin A reaches neither"):
        antenna.figures(apart, wanted)


# schematic agreement

@pytest.mark.parametrize("nets, complaint", [({"gate": "Y"}, "pin Y does not reach a gate"),
                                             ({"drain": "A"}, "pin A does not reach a source or drain")])
def test_schematic_that_disagrees_with_the_layout_fails(nets, complaint):
    cell, wanted = drawn("inv_2")
    extra = dataclasses.replace(wanted.devices[0], name="XN9", **nets)
    with pytest.raises(antenna.AntennaError, match=complaint):
        antenna.figures(cell, dataclasses.replace(wanted, devices=[*wanted.devices, extra]))


def test_build_reports_a_label_off_its_li1(monkeypatch, tmp_path, capsys):
    cells = module("inv_2")
    draw = cells.draw
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setattr(cells, "draw", lambda wanted: redrawn(draw(wanted), {"A": (A_ACCESS[0], A_PAD_TOP + 0.005)}))
    assert build.main(["inv_2", "--out", str(tmp_path)]) == 1
    assert "pin A" in capsys.readouterr().err and not list(tmp_path.rglob("*.lef"))

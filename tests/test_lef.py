import re

from irtile import schematic
from irtile.build import GENERATOR
from irtile.cells import module
from irtile.views import lef


def inv_2_lef():
    wanted = schematic.read("inv_2")
    return lef.macro_lef(module("inv_2").draw(wanted), wanted, 1.44, "CORE", GENERATOR)


# two nfet fingers of 0.64 um and two pfet fingers of 1.12 um, all 0.15 um long
def test_gate_area_of_inv_2_matches_the_hand_figure():
    area = float(re.search(r"PIN A\n.*?ANTENNAGATEAREA (\S+) ;", inv_2_lef(), re.S)[1])
    assert abs(area - 2 * (0.64 + 1.12) * 0.15) < 1e-4


def test_pins_follow_the_schematic_order():
    assert re.findall(r"^  PIN (\S+)", inv_2_lef(), re.M) == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


def test_pin_directions():
    text = inv_2_lef()
    for pin, direction in (("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT")):
        assert re.search(rf"PIN {pin}\n    DIRECTION {direction} ;", text)


def test_tie_outputs_are_outputs():
    wanted = schematic.read("tie")
    assert [lef.direction(wanted, port) for port in ("HI", "LO")] == ["OUTPUT", "OUTPUT"]

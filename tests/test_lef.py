import re

from irtile import schematic
from irtile.build import GENERATOR
from irtile.cells import module
from irtile.views import lef


def inv_2_lef():
    wanted = schematic.read("inv_2")
    return lef.macro_lef(module("inv_2").draw(wanted), wanted, 1.44, "CORE", GENERATOR)


# The figure is the drawn poly over diffusion, two nfet fingers of 0.64 um and two pfet fingers of 1.12 um
# under 0.15 um gates.
def test_gate_area_of_inv_2_matches_the_hand_figure():
    area = float(re.search(r"PIN A\n.*?ANTENNAGATEAREA (\S+) ;", inv_2_lef(), re.S)[1])
    assert abs(area - 2 * (0.64 + 1.12) * 0.15) < 1e-4


def test_antenna_figures_stand_before_the_port():
    text = inv_2_lef()
    assert re.search(r"PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAGATEAREA \S+ ;\n    PORT\n", text)
    assert re.search(r"PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA \S+ ;\n    PORT\n", text)
    for pin in ("VPWR", "VGND", "VPB", "VNB"):
        assert "ANTENNA" not in re.search(rf"  PIN {pin}\n(.*?)\n  END {pin}", text, re.S)[1]


def test_pins_follow_the_schematic_order():
    assert re.findall(r"^  PIN (\S+)", inv_2_lef(), re.M) == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]


def test_pin_directions():
    text = inv_2_lef()
    for pin, direction in (("A", "INPUT"), ("Y", "OUTPUT"), ("VPWR", "INOUT")):
        assert re.search(rf"PIN {pin}\n    DIRECTION {direction} ;", text)


def test_tie_outputs_are_outputs():
    wanted = schematic.read("tie")
    assert [lef.direction(wanted, port) for port in ("HI", "LO")] == ["OUTPUT", "OUTPUT"]


def adder_lef(name):
    wanted = schematic.read(name)
    return lef.macro_lef(module(name).draw(wanted), wanted, module(name).SITES * 0.48, "CORE", GENERATOR)


def pin_block(text, pin):
    return re.search(rf"  PIN {pin}\n(.*?)\n  END {pin}", text, re.S)[1]


# B's route on track 5 runs through its access point, so the LEF lists that met1 with pin B and not as OBS
def test_met1_joined_to_a_pin_is_listed_with_the_pin():
    text = adder_lef("fa_fb_1")
    block = pin_block(text, "B")
    assert "LAYER li1 ;" in block and "LAYER met1 ;" in block
    obstruction = re.search(r"  OBS\n(.*?)\n  END", text, re.S)[1]
    for rect in re.findall(r"RECT [^;]+;", re.search(r"LAYER met1 ;\n(.*)", block, re.S)[1]):
        assert rect not in obstruction


def test_pin_without_met1_has_only_li1():
    block = pin_block(inv_2_lef(), "A")
    assert "LAYER li1 ;" in block and "LAYER met1 ;" not in block

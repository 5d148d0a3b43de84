import os
import re
from pathlib import Path

import pytest

from irtile import schematic
from irtile.characterise import library, session
from irtile.study import decap

ROOT = Path(__file__).resolve().parent.parent
KIT_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
MODEL_CARDS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
VACUUM_PERMITTIVITY = 8.854e-12

# the kit's decap_8, read from its SPICE: device, width and length in um
KIT_DEVICES = [("sky130_fd_pr__pfet_01v8_hvt", 0.87, 2.89), ("sky130_fd_pr__nfet_01v8", 0.55, 2.89)]


def kit_path(relative):
    return Path(os.environ["PDK_ROOT"]) / relative


def oxide(device):
    """toxe and epsrox of every bin of the device's model cards, which must agree."""
    text = kit_path(MODEL_CARDS).read_text()
    start = re.search(rf"^\.subckt\s+{device}\s", text, re.M)
    model = re.compile(r"^\.model\s+(\w+)\.\d+\s", re.M).search(text, start.end())[1]
    found = set()
    for card in re.finditer(rf"^\.model\s+{model}\.\d+\s.*?(?=^\.model|^\.subckt|\Z)", text, re.M | re.S):
        found.add((float(re.search(r"\btoxe\s*=\s*(\S+)", card[0])[1]), float(re.search(r"\bepsrox\s*=\s*(\S+)", card[0])[1])))
    assert len(found) == 1, f"{device}: the bins of {model} differ in oxide: {sorted(found)}"
    return found.pop()


def estimate_ff(devices):
    """Gate area over oxide thickness, with no overlap, fringe or inversion layer, in fF."""
    total = 0
    for device, width, length in devices:
        thickness, permittivity = oxide(device)
        total += permittivity * VACUUM_PERMITTIVITY * width * 1e-6 * length * 1e-6 / thickness
    return total * 1e15


@pytest.fixture(scope="module")
def typical():
    return next(corner for corner in library.corners() if corner.process == "tt")


def test_oxide_of_the_library_devices():
    assert oxide("sky130_fd_pr__nfet_01v8_lvt") == (4.148e-9, 3.9)
    assert oxide("sky130_fd_pr__pfet_01v8") == (4.23e-9, 3.9)


# The bench reads 8 % under the estimate on the schematic, where the inversion layer and poly depletion
# thicken the oxide. A factor of 2 or a lost device falls far outside 15 %.
def test_bench_on_the_schematic_is_near_the_oxide_estimate(tmp_path, typical):
    cell = schematic.read("decap_6")
    hand = estimate_ff((one.model, one.width, one.length) for one in cell.devices)
    assert hand == pytest.approx(33.0, abs=0.05)
    netlist = session.read_netlist("decap_6", None, path=cell.path)
    measured = decap.measure(netlist, typical, tmp_path)
    assert 0.85 < measured["cap_ff"] / hand < 1.0
    assert abs(measured["leakage_pa"]) < 1


# The kit cell stands in through a subcircuit that reorders its ports. A port mapped to the wrong rail would
# forward-bias a well or leave a device without its channel.
def test_kit_cell_under_the_bench_is_near_the_oxide_estimate(tmp_path, typical):
    netlist = session.read_netlist(decap.KIT_CELL, None, path=kit_path(KIT_SPICE))
    measured = decap.measure(netlist, typical, tmp_path)
    assert 0.85 < measured["cap_ff"] / estimate_ff(KIT_DEVICES) < 1.0
    assert abs(measured["leakage_pa"]) < 1


def test_deck_wraps_another_cell_under_the_bench_name(tmp_path, typical):
    netlist = session.Netlist(decap.KIT_CELL, tmp_path / "kit.spice", ("VGND", "VNB", "VPB", "VPWR"))
    text = decap.deck(netlist, typical, tmp_path / "models.lib")
    assert ".subckt decap_6 VPWR VGND VPB VNB\nx1 VGND VNB VPB VPWR sky130_fd_sc_hd__decap_8\n.ends decap_6" in text
    assert text.count(session.ONE_THREAD) == 1
    assert ".temp 25\n.param vdd=1.8\n" in text


def test_cell_with_other_ports_is_refused(tmp_path, typical):
    netlist = session.Netlist(decap.KIT_CELL, tmp_path / "kit.spice", ("VGND", "VPWR", "VPB", "KAPWR"))
    with pytest.raises(decap.DecapError, match="KAPWR"):
        decap.deck(netlist, typical, tmp_path / "models.lib")


def test_bench_without_a_control_block_is_refused(tmp_path, typical):
    bench = tmp_path / "bench.sp"
    bench.write_text("decap bench\nxdut vpwr 0 vpwr 0 decap_6\n")
    netlist = session.Netlist("decap_6", tmp_path / "decap_6.spice", decap.PORTS)
    with pytest.raises(decap.DecapError, match="0 .control blocks"):
        decap.deck(netlist, typical, tmp_path / "models.lib", bench)


def test_figures_are_read_from_the_log():
    assert decap.figures("leakage_pa = 1.387779e-05\nnoise\ncap_ff = 3.276294e+01\n", "run.log") == \
        {"leakage_pa": 1.387779e-05, "cap_ff": 32.76294}


@pytest.mark.parametrize("text, complaint", [
    ("leakage_pa = 1e-05\n", "no cap_ff"),
    ("leakage_pa = 1e-05\ncap_ff = 3.2e+01\ncap_ff = 3.3e+01\n", "second time"),
    ("leakage_pa = 1e-05\ncap_ff = 3.2e+0x\n", "cannot read"),
    ("leakage_pa = nan\ncap_ff = 3.2e+01\n", "reads nan"),
    ("", "no leakage_pa"),
])
def test_garbled_log_is_refused(text, complaint):
    with pytest.raises(decap.DecapError, match=complaint):
        decap.figures(text, "run.log")


def test_missing_kit_netlist_names_the_extract_command(tmp_path):
    with pytest.raises(decap.DecapError, match="signoff extract signoff/irtile.toml sky130_fd_sc_hd__decap_8"):
        decap.subjects(ROOT / "cells", tmp_path)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    code = decap.main(["--extracted", str(tmp_path), "--kit-extracted", str(tmp_path), "--report",
                       str(tmp_path / "decap.md")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "decap.md").exists()

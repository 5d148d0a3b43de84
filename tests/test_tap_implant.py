import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from irtile import tech
from irtile import template as row

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "tap_implant_at_well_edge.patch"
KIT_GDS = Path("platforms") / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"

# The tap's implant boxes and the template's neighbour edges, from whichever copy of irtile runs it.
PROBE = """
import json
from irtile import schematic, template
from irtile.cells import module
cell = module("tap").draw(schematic.read("tap"))
boxes = [[float(value) for point in polygon.bounding_box() for value in point] for polygon in cell.polygons
         if (polygon.layer, polygon.datatype) == (94, 20)]
print(json.dumps({"psdm": boxes, "psdm_bottom": template.NEIGHBOUR_PSDM_BOTTOM}))
"""


def named_kit_cells():
    config = tomllib.loads((ROOT / "signoff" / "irtile.toml").read_text())
    return config["library"]["abuts"]


def side_psdm_bottoms(names):
    """The lowest y of the upper psdm band within psdm.1 of either side of each kit cell."""
    library = gdstk.read_gds(Path(os.environ["FLOW_HOME"]) / KIT_GDS)
    cells = {cell.name: cell for cell in library.cells}
    found = {}
    for name in names:
        psdm = [polygon for polygon in cells[name].get_polygons() if (polygon.layer, polygon.datatype) == tech.layer("psdm")]
        width = max(polygon.bounding_box()[1][0] for polygon in psdm)
        space = tech.rule("psdm.1")
        strips = [gdstk.rectangle((0, -1), (space, row.ROW_HEIGHT + 1)),
                  gdstk.rectangle((width - space, -1), (width, row.ROW_HEIGHT + 1))]
        parts = gdstk.boolean(psdm, strips, "and")
        upper = [part.bounding_box()[0][1] for part in parts if part.bounding_box()[1][1] >= row.ROW_HEIGHT]
        found[name] = round(min(upper), 6)
    return found


def misses(probe, bottoms):
    """Each way in which a tap of the probed copy would come within psdm.1 of a named kit cell's psdm."""
    found = []
    lowest = min(bottoms.values())
    if abs(probe["psdm_bottom"] - lowest) > 1e-6:
        found.append(f"the template keeps psdm from y = {probe['psdm_bottom']:g}, and the named kit cells start it at {lowest:g}")
    lower = [box for box in probe["psdm"] if box[1] < row.WELL_EDGE]
    for box in lower:
        if lowest - box[3] < tech.rule("psdm.1") - 1e-6:
            found.append(f"the tap's p-tap psdm ends at y = {box[3]:g}, {lowest - box[3]:.3f} um under a kit cell's psdm")
    if not lower:
        found.append("the tap draws no psdm under the well edge")
    return found


def probe(root):
    done = subprocess.run([sys.executable, "-c", PROBE], cwd=root, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


@pytest.fixture(scope="module")
def bottoms():
    return side_psdm_bottoms(named_kit_cells())


def test_named_kit_cells_are_the_eight_hs_cells_of_the_abutment_finding():
    assert {name.removeprefix("sky130_fd_sc_hs__") for name in named_kit_cells()} >= {
        "inv_2", "nand2_1", "dfxtp_1", "tapvpwrvgnd_1", "conb_1", "fill_1", "decap_4", "fa_1"}


def test_kit_fill_and_decap_start_psdm_under_the_well_edge(bottoms):
    assert bottoms["sky130_fd_sc_hs__fill_1"] == bottoms["sky130_fd_sc_hs__decap_4"] == 1.655
    assert bottoms["sky130_fd_sc_hs__inv_2"] == row.WELL_EDGE


def test_tap_keeps_psdm_space_from_every_named_kit_cell(bottoms):
    assert misses(probe(ROOT), bottoms) == []


# The abutment check of signoff catches this fault in its run, but its faults check cannot register the catch
# (the pending row irtile:faults:tap_implant_at_well_edge), so this test plants the fault in a copy.
def test_fault_tap_implant_at_well_edge_is_caught(tmp_path, bottoms):
    shutil.copytree(ROOT / "irtile", tmp_path / "irtile", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = misses(probe(tmp_path), bottoms)
    assert any("1.66, and the named kit cells start it at 1.655" in line for line in found), found
    assert any("ends at y = 1.28, 0.375 um" in line for line in found), found


@pytest.mark.parametrize("tap_top, caught", [(1.275, False), (1.28, True)])
def test_psdm_space_just_past_the_rule_is_a_miss(tap_top, caught, bottoms):
    found = misses({"psdm": [[0, 0.19, 0.48, tap_top]], "psdm_bottom": 1.655}, bottoms)
    assert bool(found) == caught


@pytest.mark.parametrize("values", [{"a": 1.66, "b": 1.655}, {"a": 1.655, "b": 1.66}])
def test_lowest_kit_edge_is_taken_in_either_order(values):
    assert misses({"psdm": [[0, 0.19, 0.48, 1.275]], "psdm_bottom": 1.655}, values) == []
    assert misses({"psdm": [[0, 0.19, 0.48, 1.275]], "psdm_bottom": 1.66}, values) != []

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from irtile import build, tech

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "schematics"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", tech.KIT)


def run(capsys, *arguments):
    code = build.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def run_apart(script, *arguments):
    done = subprocess.run([sys.executable, "-c", script, *map(str, arguments)], cwd=ROOT, env={"PDK": tech.KIT},
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stderr


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def assert_one_line(error, *names):
    lines = error.strip().splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith("irtile.build: ")
    for name in names:
        assert str(name) in lines[0]


def test_good_build_writes_gds_and_lef(tmp_path, capsys):
    out = tmp_path / "build"
    code, error = run(capsys, "inv_2", "--out", out)
    assert (code, error) == (0, "")
    assert files(out) == [Path("gds/inv_2.gds"), Path("lef/inv_2.lef"), Path("lef/irtile_site.lef")]
    assert [cell.name for cell in gdstk.read_gds(out / "gds/inv_2.gds").top_level()] == ["inv_2"]


@pytest.mark.parametrize("view", ["inv_2.lef", "irtile_site.lef"])
def test_lef_first_line_names_its_command(tmp_path, capsys, view):
    run(capsys, "inv_2", "--out", tmp_path)
    assert (tmp_path / "lef" / view).read_text().splitlines()[0] == "# written by python -m irtile.build"


def test_site_lef_holds_the_template_site(tmp_path, capsys):
    run(capsys, "inv_2", "--out", tmp_path)
    text = (tmp_path / "lef/irtile_site.lef").read_text()
    assert "SITE irtile_site" in text
    assert "SIZE 0.480 BY 3.330 ;" in text
    assert "SYMMETRY Y ;" in text


def test_missing_schematic_stops_build(tmp_path, capsys):
    empty = tmp_path / "schematics"
    empty.mkdir()
    code, error = run(capsys, "inv_2", "--out", tmp_path / "build", "--schematics", empty)
    assert code == 1
    assert_one_line(error, empty / "inv_2.spice", "missing")
    assert files(tmp_path / "build") == []


# fill_1 is good and drawn first, so its views must not be written either
def test_garbled_schematic_stops_build(tmp_path, capsys):
    code, error = run(capsys, "fill_1", "inv_2", "--out", tmp_path, "--schematics", CASES)
    assert code == 1
    assert_one_line(error, f"{CASES / 'inv_2.spice'}:4", "'XN1 Y A VGND'")
    assert files(tmp_path) == []


@pytest.mark.parametrize("case, names", [
    ("narrow_finger", [":4", "XN1", "0.41 um", "0.42 um"]),
    ("long_gate", [":5", "XP0", "0.18 um"]),
    ("wrong_name", ["inv_1"]),
])
def test_bad_device_or_name_stops_build(tmp_path, capsys, case, names):
    folder = CASES / case
    code, error = run(capsys, "inv_2", "--out", tmp_path, "--schematics", folder)
    assert code == 1
    assert_one_line(error, folder / "inv_2.spice", *names)
    assert files(tmp_path) == []


@pytest.mark.parametrize("case, names", [
    ("decap_short_gate", [":3", "XN0", "0.145 um", "at least 0.15 um"]),
    ("decap_off_grid_gate", [":4", "XP0", "2.082 um", "grid"]),
    ("decap_wide_nfet", ["0.68 um", "1.05", "1.045"]),
    ("decap_two_nfets", ["one long device of each kind"]),
])
def test_decap_that_does_not_fit_its_drawing_stops_build(tmp_path, capsys, case, names):
    folder = CASES / case
    code, error = run(capsys, "decap_6", "--out", tmp_path, "--schematics", folder)
    assert code == 1
    assert_one_line(error, folder / "decap_6.spice", *names)
    assert files(tmp_path) == []


def test_decap_draws_the_lengths_of_its_schematic(tmp_path, capsys):
    code, error = run(capsys, "decap_6", "--out", tmp_path)
    assert (code, error) == (0, "")
    cell = gdstk.read_gds(tmp_path / "gds/decap_6.gds").top_level()[0]
    gates = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer("poly")]
    diffusions = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.layer("diff")]
    channels = [gdstk.boolean(gates, [diffusion], "and")[0].bounding_box() for diffusion in diffusions]
    assert sorted((round(x1 - x0, 6), round(y1 - y0, 6)) for (x0, y0), (x1, y1) in channels) == [(2.08, 0.675), (2.08, 1.255)]


def test_unknown_kit_stops_build(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    code, error = run(capsys, "inv_2", "--out", tmp_path)
    assert code == 1
    assert_one_line(error, "'nokit'")
    assert files(tmp_path) == []


def test_unknown_cell_stops_build(tmp_path, capsys):
    code, error = run(capsys, "inv_2", "inv_9", "--out", tmp_path)
    assert code == 1
    assert_one_line(error, "inv_9")
    assert files(tmp_path) == []


# each of these rules is read while inv_2 is drawn
@pytest.mark.parametrize("name", ["li.3", "licon.8a", "lvtn.4b", "m1.2"])
def test_missing_rule_stops_build(tmp_path, capsys, monkeypatch, name):
    monkeypatch.delitem(tech.RULES, name)
    code, error = run(capsys, "inv_2", "--out", tmp_path)
    assert code == 1
    assert_one_line(error, repr(name))
    assert files(tmp_path) == []


MISSING_LICON = """
import sys
from irtile import tech
del tech.RULES["licon.1"]
from irtile import build
sys.exit(build.main(["inv_2", "--out", sys.argv[1]]))
"""


def test_rule_read_at_import_stops_build_with_one_line(tmp_path):
    code, error = run_apart(MISSING_LICON, tmp_path)
    assert code == 1
    assert_one_line(error, "'licon.1'")
    assert files(tmp_path) == []


def test_unwritable_out_stops_build_with_one_line(tmp_path):
    (tmp_path / "lef").write_text("")
    code, error = run_apart("import sys\nfrom irtile import build\nsys.exit(build.main(sys.argv[1:]))",
                            "inv_2", "--out", tmp_path)
    assert code == 1
    assert_one_line(error, tmp_path / "lef")
    assert files(tmp_path) == [Path("lef")]

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from irtile.characterise import session
from irtile.study import report as reports

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = Path(__file__).resolve().parent / "cases" / "benches"
LIMITS = ROOT / "signoff" / "irtile.limits.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# case, spec row, what the case holds, and the bound it lies past
PAST = [
    ("tap_leaky", "tap_leakage", 1.1, "max"),
    ("tap_sourcing", "tap_leakage", -1.1, "min"),
    ("tap_wide", "tap_cap", 0.55, "max"),
    ("fill_1_leaky", "fill_1_leakage", 1.1, "max"),
    ("fill_1_sourcing", "fill_1_leakage", -1.1, "min"),
    ("fill_1_wells", "fill_1_cap", 0.55, "max"),
    ("decap_6_leaky", "decap_6_leakage", 1.1, "max"),
    ("decap_6_small", "decap_6_cap", 31.4, "min"),
    ("carry_bridge_slow", "carry_rise_bridge_over_mirror", 1.0196, "max"),
    ("carry_bridge_slow", "carry_fall_bridge_over_mirror", 1.0196, "max"),
]


def rows():
    return {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}


# The cell's netlist stands where signoff puts the extracted one, and vdd is set as a corner sets it.
def simulate(tmp_path, bench, netlist=None, vdd=1.8):
    title, *body = (BENCHES / f"{bench}.sp").read_text().splitlines()
    included = [f".include {netlist}"] if netlist else []
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join([title, f".param vdd={vdd}", *included, *body, ".end", ""]))
    (tmp_path / ".spiceinit").write_text(session.ONE_THREAD + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(tmp_path)}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.mark.parametrize("case, name, held, bound", PAST)
def test_case_just_past_a_limit_reads_past_it(tmp_path, case, name, held, bound):
    row = rows()[name]
    bench, figure = row["figure"].split(".")
    code, text = simulate(tmp_path, bench, CASES / f"{case}.spice")
    assert code == 0, text
    value = figures(text)[figure]
    assert value == pytest.approx(held, rel=1e-3)
    assert value > row[bound] if bound == "max" else value < row[bound]


def goal(name):
    return next(one for one in tomllib.loads(LIMITS.read_text())["goal"] if one["figure"] == name)


# The goal divides the tt figure of the stretch row by the area that the lvs check reports, the LEF outline.
def test_case_just_under_the_kit_density_misses_the_goal_and_meets_the_least_capacitance(tmp_path):
    row = goal("decap_6_cap_per_area")
    assert row["value"] == "spec.decap_6_cap_tt / decap_6.area_um2"
    assert rows()["decap_6_cap_tt"]["figure"] == "decap_6.cap_ff"
    code, text = simulate(tmp_path, "decap_6", CASES / "decap_6_under_kit.spice")
    assert code == 0, text
    value = figures(text)["cap_ff"]
    assert value == pytest.approx(33.3, rel=1e-3)
    assert value / reports.area(ROOT / "lef" / "decap_6.lef", "decap_6") < row["min"]
    assert value > rows()["decap_6_cap"]["min"]


def test_every_bound_of_the_benches_has_a_case_past_it():
    benches = {path.stem for path in BENCHES.glob("*.sp")}
    bounds = {(name, bound) for name, row in rows().items() if row["figure"].split(".")[0] in benches
              for bound in ("min", "max") if bound in row}
    assert bounds == {(name, bound) for _, name, _, bound in PAST}


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_bridge_a_little_faster_reads_under_the_carry_limit(tmp_path, edge):
    code, text = simulate(tmp_path, "carry", CASES / "carry_bridge_fast.spice")
    assert code == 0, text
    value = figures(text)[f"bridge_over_mirror_{edge}"]
    assert value == pytest.approx(0.9806, rel=1e-3)
    assert value < rows()[f"carry_{edge}_bridge_over_mirror"]["max"]


def test_carry_bench_without_the_adders_prints_no_figure(tmp_path):
    code, text = simulate(tmp_path, "carry")
    assert code != 0
    assert "unknown subckt" in text
    assert figures(text) == {}


@pytest.mark.parametrize("bench, case", [("tap", "tap_wide"), ("fill_1", "fill_1_wells"), ("decap_6", "decap_6_open")])
def test_cell_without_a_path_between_the_rails_prints_a_leakage_of_0(tmp_path, bench, case):
    code, text = simulate(tmp_path, bench, CASES / f"{case}.spice")
    assert code == 0, text
    assert re.findall(r"^leakage_pa = (\S+)$", text, re.M) == ["0.000000e+00"]


def test_leakage_follows_vdd(tmp_path):
    code, text = simulate(tmp_path, "tap", CASES / "tap_leaky.spice", vdd=1.6)
    assert code == 0, text
    assert figures(text)["leakage_pa"] == pytest.approx(1.1 * 1.6 / 1.8, rel=1e-3)


@pytest.mark.parametrize("bench", ["tap", "fill_1", "decap_6"])
def test_missing_cell_prints_no_figure(tmp_path, bench):
    code, text = simulate(tmp_path, bench)
    assert code != 0
    assert "unknown subckt: xdut" in text
    assert figures(text) == {}


def test_cell_with_other_ports_prints_no_figure(tmp_path):
    code, text = simulate(tmp_path, "decap_6", CASES / "decap_6_ports.spice")
    assert code != 0
    assert "Too many parameters for subcircuit" in text
    assert figures(text) == {}

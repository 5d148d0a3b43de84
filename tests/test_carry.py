import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError
from irtile.study import carry
from irtile.study.carry import CarryError, Subject

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "carry"
SIDES = ("A=0 B=1", "A=1 B=0")
SCHEMATICS = ROOT / "cells"

# inv_2 at tt_025C_1v80 in the committed Liberty library: cell_rise and cell_fall at an input slew of
# 0.025 ns and loads of 0.025 pF and 0.15 pF, and the capacitance of pin A
INV_2_LOADS = (0.025, 0.15)
INV_2_RISE = (0.0809253, 0.387416)
INV_2_FALL = (0.0495263, 0.22302)
INV_2_PIN = 0.00506512

# device widths in um, inv_2 as two fingers of each device, from the schematics
INV_2_N, INV_2_P = 2 * 0.64, 2 * 1.12
CARRY_N, CARRY_P = 0.47, 1.0
CO_N, CO_P = 0.82, 0.64
SUM = 0.42

# At 0.1 pF the CO inverter's term is 94 % of the rise estimate, so the parasitics that the estimate leaves
# out matter little there. At 5 fF the two edges are too close to tell apart.
HEAVY = 0.1

# The measured rise must lie within this factor either side of the estimate. Any band narrower than a
# factor of 2 from end to end (1.35 squared is 1.82) refuses a bench that is off by 2, wherever in the band
# the true delay lies.
TOLERANCE = 1.35


def slope(delays):
    return (delays[1] - delays[0]) / (INV_2_LOADS[1] - INV_2_LOADS[0])


def estimate(edge, load):
    """CI to CO delay in ns: the carry gate's three-device stack into CON, then the CO inverter into the load.

    Effective resistance per um comes from inv_2's delay against load, and gate capacitance per um from its
    pin capacitance. CON carries the CO inverter and the four sum gate devices that CON drives. Diffusion
    and wiring capacitance and the slow edge at CON are left out, so the estimate reads low.
    """
    nfet = slope(INV_2_FALL) * INV_2_N
    pfet = slope(INV_2_RISE) * INV_2_P
    con = INV_2_PIN / (INV_2_N + INV_2_P) * (CO_N + CO_P + 4 * SUM)
    if edge == "rise":
        return 3 * nfet / CARRY_N * con + pfet / CO_P * load
    return 3 * pfet / CARRY_P * con + nfet / CO_N * load


@pytest.fixture(scope="session")
def bridge():
    """The extracted netlist of fa_fb_1, built and extracted as the study reads it."""
    subprocess.run([sys.executable, "-m", "irtile.build", "fa_fb_1"], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/irtile.toml", "fa_fb_1"], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def model():
    return function.read(carry.MODEL)


@pytest.fixture(scope="module")
def corners():
    return library.corners()


@pytest.fixture
def cases():
    return carry.subjects(CASES / "extracted", CASES / "kit", CASES / "kit.spice", SCHEMATICS)


def case_arguments(tmp_path, kit=CASES / "kit"):
    return ["--extracted", str(CASES / "extracted"), "--schematics", str(SCHEMATICS), "--kit-extracted", str(kit),
            "--kit-spice",
            str(CASES / "kit.spice"), "--lef", str(CASES / "lef"), "--kit-lef", str(CASES / "kit.lef"),
            "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "carry.json"),
            "--report", str(tmp_path / "carry.md")]


def measured_delay(job):
    """Rise slowest at A=0 B=1 and fall slowest at A=1 B=0, and every fall slower than every rise."""
    side = carry.side(job.levels)
    if carry.edge(job.expected_after) == "rise":
        return 150e-12 + (10e-12 if side == "A=0 B=1" else 0)
    return 250e-12 + (10e-12 if side == "A=1 B=0" else 0)


def measured_charge(job):
    """Charge into VPWR's source, 10 fC on a rising CO and 4 fC on a falling one, 1 fC more at A=0 B=1."""
    side = carry.side(job.levels)
    return -(10e-15 if carry.edge(job.expected_after) == "rise" else 4e-15) - (1e-15 if side == "A=0 B=1" else 0)


def measured(job):
    return {"delay_CO": measured_delay(job), "supply_charge": measured_charge(job)}


# hand estimate

def test_hand_estimates_of_the_two_edges_lie_apart():
    assert TOLERANCE ** 2 < 2
    assert estimate("rise", HEAVY) / estimate("fall", HEAVY) > TOLERANCE ** 2


@pytest.fixture(scope="module")
def heavy(bridge, model, corners, tmp_path_factory):
    """fa_fb_1's row of the carry table at tt with HEAVY on each output."""
    tt = next(corner for corner in corners if corner.name == "tt_025C_1v80")
    subject = Subject(session.read_netlist("fa_fb_1", bridge), "extracted")
    row, = carry.measure([subject], [tt], model, tmp_path_factory.mktemp("heavy"), load=HEAVY)
    return row, tt


def test_carry_rise_against_hand_estimate(heavy):
    row, _ = heavy
    expected = estimate("rise", HEAVY)
    assert expected / TOLERANCE < row.rise * 1e9 < expected * TOLERANCE

    # a bench that swapped its edges would give this figure as the rise
    assert not expected / TOLERANCE < row.fall * 1e9 < expected * TOLERANCE


def test_cycle_energy_against_hand_estimate(heavy):
    """Over a CI rise and fall with A and B apart, S and CO each rise once, and the supply gives each load at
    least C V squared. At HEAVY the loads outweigh the cell, so the cycle must lie between that and 1.35
    times that, which refuses a bench off by 2 or of the wrong sign."""
    row, tt = heavy
    loads = 2 * HEAVY * 1e-12 * tt.vdd ** 2
    assert loads < row.energy < TOLERANCE * loads


# edges and side states

def test_each_edge_has_the_two_side_states_with_a_and_b_apart(model):
    edges = carry.carry_edges(model)
    assert {name: sorted(carry.side(one.side) for one in transitions) for name, transitions in edges.items()} == \
        {"rise": list(SIDES), "fall": list(SIDES)}
    assert {one.direction for one in edges["rise"]} == {"rise"}
    assert {one.direction for one in edges["fall"]} == {"fall"}


def test_jobs_move_ci_at_the_stated_ramp_and_load(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    assert len(made) == 4
    assert {(job.pin, job.slew, job.load) for job in made} == {("CI", 0.04, 0.005)}
    assert {(job.direction, carry.edge(job.expected_after)) for job in made} == {("rise", "rise"), ("fall", "fall")}


def test_a_model_where_ci_never_moves_co_fails(model):
    still = function.Model(model.name, model.inputs, model.outputs, model.supplies, model.functions,
                           {vector: {**levels, "CO": 0} for vector, levels in model.table.items()})
    with pytest.raises(CarryError, match="no CI edge makes CO rise"):
        carry.carry_edges(still)


# slowest side state

@pytest.mark.parametrize("delays, expected", [
    ({"A=0 B=1": 162e-12, "A=1 B=0": 161e-12}, "A=0 B=1"),
    ({"A=0 B=1": 161e-12, "A=1 B=0": 162e-12}, "A=1 B=0"),
    ({"A=1 B=0": 162e-12, "A=0 B=1": 161e-12}, "A=1 B=0"),
    ({"A=1 B=0": 161e-12, "A=0 B=1": 162e-12}, "A=0 B=1"),
])
def test_slowest_side_state(delays, expected):
    assert carry.slowest(delays) == (expected, 162e-12)


def test_slowest_of_nothing_fails():
    with pytest.raises(CarryError, match="no side state was measured"):
        carry.slowest({})


@pytest.mark.parametrize("rise_side", SIDES)
def test_each_edge_keeps_its_own_slowest_side_state(model, corners, cases, rise_side):
    fall_side = next(one for one in SIDES if one != rise_side)

    def delay(job):
        slow = rise_side if carry.edge(job.expected_after) == "rise" else fall_side
        base = 150e-12 if carry.edge(job.expected_after) == "rise" else 250e-12
        return base + (10e-12 if carry.side(job.levels) == slow else 0)

    made = carry.jobs(cases[0], corners[0], model)
    row, = carry.delays([(job, {"delay_CO": delay(job), "supply_charge": -1e-14}) for job in made], cases[:1],
                        corners[:1], model)
    assert (row.rise, row.rise_side, row.fall, row.fall_side) == \
        (pytest.approx(160e-12), rise_side, pytest.approx(260e-12), fall_side)


def test_a_side_state_not_measured_fails(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    found = [(job, measured(job)) for job in made[1:]]
    with pytest.raises(CarryError, match=r"fa_fb_1 \(extracted\) at tt_025C_1v80: CI to CO .* was not measured"):
        carry.delays(found, cases[:1], corners[:1], model)


def test_a_result_without_the_delay_fails(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    found = [(job, measured(job)) for job in made]
    found[2] = (made[2], {"delay_S": 1e-10, "supply_charge": -1e-14})
    with pytest.raises(CarryError, match="no delay_CO was measured"):
        carry.delays(found, cases[:1], corners[:1], model)


def test_a_result_without_the_supply_charge_fails(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    found = [(job, measured(job)) for job in made]
    found[1] = (made[1], {"delay_CO": 1e-10})
    with pytest.raises(CarryError, match="no supply_charge was measured"):
        carry.delays(found, cases[:1], corners[:1], model)


def test_cycle_energy_is_the_mean_of_the_side_states_of_each_edge(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    row, = carry.delays([(job, measured(job)) for job in made], cases[:1], corners[:1], model)
    assert row.energy == pytest.approx((10.5e-15 + 4.5e-15) * corners[0].vdd)


# result lines

def result_lines(jobs):
    return [f"{session.RESULT} {index} " + " ".join(f"{key} 1.5e-10" for key in session.expected_keys(job))
            for index, job in enumerate(jobs)]


def test_result_lines_of_the_bench_are_read(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    values = session.parse("\n".join(result_lines(made)), made, "session.log")
    assert [one["delay_CO"] for one in values] == [1.5e-10] * 4


@pytest.mark.parametrize("garbled", ["1.5e-10ps", "nan", ""])
def test_garbled_result_line_fails(model, corners, cases, garbled):
    made = carry.jobs(cases[0], corners[0], model)
    lines = result_lines(made)
    lines[1] = lines[1].replace("delay_CO 1.5e-10", f"delay_CO {garbled}")
    with pytest.raises(SessionError, match=r"session\.log:2: cannot read the result line"):
        session.parse("\n".join(lines), made, "session.log")


def test_missing_result_line_fails(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    lines = result_lines(made)
    with pytest.raises(SessionError, match="no first_S was measured"):
        session.parse("\n".join(lines[:2] + lines[3:]), made, "session.log")


def test_missing_delay_in_result_line_fails(model, corners, cases):
    made = carry.jobs(cases[0], corners[0], model)
    lines = result_lines(made)
    lines[3] = lines[3].replace(" delay_CO 1.5e-10", "")
    with pytest.raises(SessionError, match="no delay_CO was measured"):
        session.parse("\n".join(lines), made, "session.log")


# netlists and sessions

def test_case_netlists(cases):
    assert [(one.netlist.cell, one.kind, one.netlist.path.name) for one in cases] == [
        ("fa_fb_1", "extracted", "fa_fb_1.spice"),
        ("fa_fb_1", "schematic", "fa_fb_1.spice"),
        ("fa_cfa_1", "extracted", "fa_cfa_1.spice"),
        ("fa_cfa_1", "schematic", "fa_cfa_1.spice"),
        ("sky130_fd_sc_hd__fa_1", "spice", "kit.spice"),
        ("sky130_fd_sc_hd__fa_1", "extracted", "sky130_fd_sc_hd__fa_1.spice"),
    ]
    assert [cases[4].netlist.pin(port) for port in cases[4].netlist.ports] == \
        ["A", "B", "CI", "VGND", "VNB", "VPB", "VPWR", "CO", "S"]


def test_kit_netlists_run_in_sessions_of_their_own(cases):
    assert carry.sessions(cases) == [cases[0::2], cases[1::2]]


def test_missing_kit_extraction_names_the_extract_command(tmp_path):
    with pytest.raises(CarryError) as error:
        carry.subjects(CASES / "extracted", tmp_path, CASES / "kit.spice", SCHEMATICS)
    assert str(error.value) == (f"{tmp_path}/sky130_fd_sc_hd__fa_1.spice: the extracted netlist of "
                                f"sky130_fd_sc_hd__fa_1 is missing; run signoff extract signoff/irtile.toml "
                                f"sky130_fd_sc_hd__fa_1 --to {tmp_path} --out build/signoff/kit")


def test_missing_adder_netlist_fails(tmp_path):
    with pytest.raises(SessionError, match="the extracted netlist of fa_fb_1 is missing"):
        carry.subjects(tmp_path, CASES / "kit", CASES / "kit.spice", SCHEMATICS)


def test_missing_adder_schematic_fails(tmp_path):
    with pytest.raises(SessionError, match="the netlist of fa_fb_1 is missing"):
        carry.subjects(CASES / "extracted", CASES / "kit", CASES / "kit.spice", tmp_path)


def test_missing_kit_library_fails(tmp_path):
    with pytest.raises(SessionError, match="the netlist of sky130_fd_sc_hd__fa_1 is missing"):
        carry.subjects(CASES / "extracted", CASES / "kit", tmp_path / "sky130_fd_sc_hd.spice", SCHEMATICS)


def test_kit_library_without_the_adder_fails():
    with pytest.raises(SessionError, match="no .subckt line for sky130_fd_sc_hd__fa_1"):
        carry.subjects(CASES / "extracted", CASES / "kit", CASES / "no_adder.spice", SCHEMATICS)


def test_kit_library_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CarryError, match="PDK_ROOT is not set"):
        carry.kit_file(carry.KIT_SPICE, "--kit-spice")


# command, with the sessions replaced

@pytest.fixture
def sessions(monkeypatch):
    """Stands in for ngspice: records each session and gives measured_delay for each of its jobs."""
    calls = []

    def run(jobs, folder, model_file=None, fresh=False):
        calls.append((Path(folder).name, list(jobs)))
        return [measured(job) for job in jobs]

    monkeypatch.setattr(session, "run", run)
    return calls


def test_command_writes_the_figures(tmp_path, sessions, capsys):
    assert carry.main(case_arguments(tmp_path)) == 0
    figures = json.loads((tmp_path / "carry.json").read_text())
    assert set(figures) == {"generator", "commit", "slew_ns", "load_pf", "delays"}
    assert (figures["generator"], figures["slew_ns"], figures["load_pf"]) == ("python -m irtile.study.carry", 0.04, 0.005)
    assert re.fullmatch(r"[0-9a-f]{40}( with local changes)?", figures["commit"])
    assert [(one["cell"], one["netlist"], one["corner"]) for one in figures["delays"]] == [
        (cell, kind, corner) for cell, kind in (("fa_fb_1", "extracted"), ("fa_fb_1", "schematic"),
                                                ("fa_cfa_1", "extracted"), ("fa_cfa_1", "schematic"),
                                                ("sky130_fd_sc_hd__fa_1", "spice"),
                                                ("sky130_fd_sc_hd__fa_1", "extracted"))
        for corner in ("tt_025C_1v80", "ss_100C_1v60")]
    for one in figures["delays"]:
        assert {key: one[key] for key in ("rise_ps", "fall_ps", "rise_side", "fall_side")} == \
            {"rise_ps": 160.0, "fall_ps": 260.0, "rise_side": "A=0 B=1", "fall_side": "A=1 B=0"}

    report = (tmp_path / "carry.md").read_text().splitlines()
    assert report[0] == "<!-- written by python -m irtile.study.carry -->"
    assert figures["commit"] in "\n".join(report)
    rows = [line for line in report if line.startswith("| fa_") or line.startswith("| sky130")]
    assert rows[0] == "| fa_fb_1 | extracted | tt_025C_1v80 | 160.0 | A=0 B=1 | 260.0 | A=1 B=0 | 27.0 |"
    assert len(rows) == 12 + 3
    assert rows[12:] == ["| fa_fb_1 | 25.57 | tests/cases/carry/lef/fa_fb_1.lef |",
                        "| fa_cfa_1 | 27.17 | tests/cases/carry/lef/fa_cfa_1.lef |",
                        "| sky130_fd_sc_hd__fa_1 | 20.02 | tests/cases/carry/kit.lef |"]
    printed = capsys.readouterr().out.splitlines()
    assert [line for line in printed if line.startswith("| fa_") or line.startswith("| sky130")] == rows


def test_command_runs_two_sessions_each_corner_in_turn(tmp_path, sessions):
    assert carry.main(case_arguments(tmp_path)) == 0
    assert sorted(name for name, _ in sessions) == ["session0", "session1"]
    for _, jobs in sessions:
        paths = {}
        for job in jobs:
            assert paths.setdefault(job.netlist.cell, job.netlist.path) == job.netlist.path
        corners = [job.corner.name for job in jobs]
        assert corners == sorted(corners, key=["tt_025C_1v80", "ss_100C_1v60"].index)


def test_command_without_kit_extraction_fails_before_any_session(tmp_path, sessions, capsys):
    assert carry.main(case_arguments(tmp_path, kit=tmp_path)) == 1
    assert sessions == []
    assert "run signoff extract signoff/irtile.toml sky130_fd_sc_hd__fa_1" in capsys.readouterr().err
    assert not (tmp_path / "carry.json").exists()


def test_command_fails_when_a_session_fails(tmp_path, monkeypatch, capsys):
    def run(jobs, folder, model_file=None, fresh=False):
        raise SessionError(f"{folder}/session.log:40: cannot read the result line 'irtile 3 delay_CO x'")

    monkeypatch.setattr(session, "run", run)
    assert carry.main(case_arguments(tmp_path)) == 1
    assert "cannot read the result line" in capsys.readouterr().err
    assert not (tmp_path / "carry.json").exists()
    assert not (tmp_path / "carry.md").exists()

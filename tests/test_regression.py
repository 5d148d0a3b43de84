import dataclasses
import math
from pathlib import Path

import pytest

from irtile.characterise import function, library, regression, session
from irtile.characterise.regression import RegressionError
from irtile.characterise.session import Corner, Operating, SessionError, Transient

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "regression"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SS = Corner("ss_100C_1v60", "ss", 100.0, 1.6)
PORTS = ("A", "B", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB")


@pytest.fixture(scope="module")
def adders():
    model = function.read("fa_fb_1")
    return [library.Cell(name, session.Netlist(name, ROOT / "cells" / f"{name}.spice", PORTS), model, library.ADDER)
            for name in ("fa_fb_1", "fa_cfa_1")]


# jobs

def test_each_adder_runs_eight_states_and_twenty_four_transitions_at_each_corner(adders):
    runs = regression.jobs(adders, [TT, SS])
    for corner in (TT, SS):
        for cell in adders:
            mine = [job for job in runs if job.corner == corner and job.netlist.cell == cell.name]
            assert sum(isinstance(job, Operating) for job in mine) == 8
            transients = [job for job in mine if isinstance(job, Transient)]
            assert len(transients) == 24
            assert {(job.slew, job.load) for job in transients} == {(regression.SLEW, regression.LOAD)}


def test_every_tt_run_comes_before_every_ss_run(adders):
    corners = [job.corner for job in regression.jobs(adders, [TT, SS])]
    assert corners == sorted(corners, key=[TT, SS].index)


def test_deck_switches_corner_once(adders, tmp_path):
    text = session.Deck(regression.jobs(adders, [TT, SS]), tmp_path / "models.spice").text()
    assert text.count("alterparam corner_factor") == 2
    assert text.count("\nreset\n") == 2


def test_fresh_job_is_the_carry_edge_at_ss(adders):
    probe = regression.fresh_job(regression.jobs(adders, [TT, SS]))
    assert (probe.netlist.cell, probe.corner, probe.pin, probe.direction) == ("fa_fb_1", SS, "CI", "rise")
    assert dict(probe.levels) == {"A": 1, "B": 0, "CI": 0}


def test_fresh_job_without_a_slow_corner_fails(adders):
    with pytest.raises(RegressionError, match="ss corner"):
        regression.fresh_job(regression.jobs(adders, [TT]))


# fresh-session comparison

@pytest.mark.parametrize("fresh, within", [(100.0, True), (99.02, True), (98.98, False), (101.02, False)])
def test_delays_agree_within_one_percent_of_the_fresh_session(fresh, within):
    rows = regression.compare({"delay_CO": 100e-12}, {"delay_CO": fresh * 1e-12})
    assert [row[-1] for row in rows] == [within]


def test_every_fresh_delay_is_compared():
    rows = regression.compare({"delay_CO": 1e-10, "delay_S": 2e-10}, {"delay_CO": 1e-10, "delay_S": 2.1e-10})
    assert [(output, within) for output, *_, within in rows] == [("CO", True), ("S", False)]


def test_delay_missing_from_the_regression_fails():
    with pytest.raises(RegressionError, match="delay_S"):
        regression.compare({"delay_CO": 1e-10}, {"delay_CO": 1e-10, "delay_S": 2e-10})


def test_fresh_session_without_a_delay_fails():
    with pytest.raises(RegressionError, match="no delay"):
        regression.compare({"delay_CO": 1e-10}, {"first_CO": 0.0})


@pytest.mark.parametrize("ours, theirs", [(math.nan, 1e-10), (1e-10, math.inf), (-1e-10, 1e-10), (1e-10, 0.0)])
def test_delay_that_is_not_a_positive_number_fails(ours, theirs):
    with pytest.raises(RegressionError, match="positive"):
        regression.compare({"delay_CO": ours}, {"delay_CO": theirs})


# fresh deck

def test_fresh_deck_loads_its_corner_and_never_alters_corner_factor(adders, tmp_path):
    probe = regression.fresh_job(regression.jobs(adders, [TT, SS]))
    text = session.Deck([probe], tmp_path / "models.spice", fresh=True).text()
    assert f'.lib "{tmp_path / "models.spice"}" ss' in text
    assert "alterparam" not in text
    assert "option temp = 100" in text


def test_fresh_deck_of_two_corners_fails(adders, tmp_path):
    with pytest.raises(SessionError, match="one corner"):
        session.Deck(regression.jobs(adders, [TT, SS]), tmp_path / "models.spice", fresh=True)


# netlists

def test_named_cell_is_found_in_a_library_file_with_its_aliases():
    netlist = session.read_netlist("kit_adder", None, (("CIN", "CI"), ("COUT", "CO"), ("SUM", "S")),
                                   path=CASES / "library.spice")
    assert netlist.ports == ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
    assert [netlist.pin(port) for port in ("CIN", "COUT", "SUM", "A")] == ["CI", "CO", "S", "A"]


def test_named_cell_missing_from_a_library_file_fails():
    with pytest.raises(SessionError, match="no .subckt line for nokit_adder"):
        session.read_netlist("nokit_adder", None, path=CASES / "library.spice")


def test_aliased_ports_take_the_model_pins_nodes(adders, tmp_path):
    kit = session.read_netlist("kit_adder", None, (("CIN", "CI"), ("COUT", "CO"), ("SUM", "S")),
                               path=CASES / "library.spice")
    cell = dataclasses.replace(adders[0], name="kit_adder", netlist=kit)
    text = session.Deck(regression.jobs([cell], [TT]), tmp_path / "models.spice").text()
    assert "x0 c0_a c0_b c0_ci 0 0 c0_vpwr c0_vpwr c0_co c0_s kit_adder" in text


def test_two_netlists_of_one_cell_in_one_session_fail(adders, tmp_path):
    other = dataclasses.replace(adders[0], netlist=dataclasses.replace(adders[0].netlist, path=tmp_path / "x.spice"))
    with pytest.raises(SessionError, match="sessions of their own"):
        session.Deck(regression.jobs([adders[0], other], [TT]), tmp_path / "models.spice")


# command

def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert regression.main(["--extracted", str(tmp_path), "--out", str(tmp_path / "out"),
                            "--report", str(tmp_path / "transitions.md")]) == 1
    assert "fa_fb_1" in capsys.readouterr().err
    assert not (tmp_path / "transitions.md").exists()

import dataclasses
from pathlib import Path

import pytest

from irtile.cells import CELLS
from irtile.characterise import function, library, session
from irtile.characterise.__main__ import main
from irtile.characterise.session import Corner, Operating, SessionError, Transient

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characterise"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SS = Corner("ss_100C_1v60", "ss", 100.0, 1.6)


def schematic_netlist():
    return session.read_netlist("inv_2", ROOT / "cells")


def edge(netlist, corner, direction="rise", slew=0.06, load=0.004, **changes):
    high = 1 if direction == "rise" else 0
    job = Transient(netlist, corner, (("A", 1 - high),), "A", direction, (("Y", high),), (("Y", 1 - high),), slew, load)
    return dataclasses.replace(job, **changes)


def state(netlist, corner, level):
    return Operating(netlist, corner, (("A", level),), (("Y", 1 - level),))


# corner switch

FRESH = """* fresh ss session
.lib "{models}" ss
.include "{netlist}"
.temp {temp}
vdd vpwr 0 {vdd}
va a 0 pwl(0 0 {start} 0 {end} {vdd})
x1 a y vpwr 0 vpwr 0 inv_2
cl y 0 {load}
.control
set num_threads=1
tran 1e-12 {stop} 0 {step}
meas tran delay trig v(a) val={half} rise=1 targ v(y) val={half} fall=1
echo fresh $&delay
.endc
.end
"""


def test_ss_after_tt_matches_a_fresh_ss_session_within_one_percent(tmp_path, extracted, plain_ngspice):
    netlist = session.read_netlist("inv_2", extracted)
    switched = session.run([edge(netlist, TT), edge(netlist, SS)], tmp_path / "switched")[1]["delay_Y"]

    job = edge(netlist, SS)
    log = plain_ngspice(tmp_path, "fresh", FRESH.format(
        models=session.models(), netlist=netlist.path, temp=SS.temp, vdd=SS.vdd, start=session.RAMP_START,
        end=session.RAMP_START + session.ramp(job.slew), load=job.load * 1e-12, stop=job.stop(), step=job.step,
        half=SS.vdd / 2))
    fresh = float(next(line.split()[1] for line in log.splitlines() if line.startswith("fresh ")))
    assert abs(switched - fresh) <= 0.01 * fresh


# time step

# the point of inv_2's tables that the largest step moved most
def test_session_runs_one_thread_before_its_first_analysis(tmp_path):
    lines = session.Deck([edge(schematic_netlist(), TT)], tmp_path / "models.spice").text().splitlines()
    first = next(number for number, line in enumerate(lines) if line.split()[:1] in (["tran"], ["op"]))
    assert "set num_threads=1" in lines[lines.index(".control"):first]


def test_largest_step_keeps_a_delay_within_half_a_picosecond_of_a_one_picosecond_step(tmp_path, extracted):
    netlist = session.read_netlist("inv_2", extracted)
    coarse, fine = session.run([edge(netlist, SS, "fall", slew=0.01, load=0.15),
                                edge(netlist, SS, "fall", slew=0.01, load=0.15, step=1e-12)], tmp_path)
    assert abs(coarse["delay_Y"] - fine["delay_Y"]) <= 0.5e-12


# faults that ngspice reports only in its log

def test_garbled_netlist_line_fails(tmp_path):
    netlist = tmp_path / "inv_2.spice"
    netlist.write_text((CASES / "garbled" / "inv_2.spice").read_text())
    job = edge(session.read_netlist("inv_2", tmp_path), TT)
    with pytest.raises(SessionError, match="ignored"):
        session.run([job], tmp_path / "run")


def test_alter_of_a_load_that_does_not_exist_fails(tmp_path, monkeypatch):
    transient = session.Deck.transient
    monkeypatch.setattr(session.Deck, "transient",
                        lambda self, index, job: [line.replace("alter cl0_y", "alter cl9_y") for line in transient(self, index, job)])
    with pytest.raises(SessionError, match="inv_2 at tt_025C_1v80, A rise, slew 0.06 ns, load 0.004 pF: ngspice "
                                           "reported 'Error: no such device"):
        session.run([edge(schematic_netlist(), TT)], tmp_path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(SessionError, match="(?i)error"):
        session.run([edge(schematic_netlist(), TT)], tmp_path, model_file=tmp_path / "nokit.lib.spice")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SessionError, match="PDK_ROOT"):
        session.models()


def test_an_output_that_never_moves_fails_as_a_missing_measurement(tmp_path):
    # the model says Y follows A, which inv_2 does not do, so no delay can be measured
    job = Transient(schematic_netlist(), TT, (("A", 0),), "A", "rise", (("Y", 0),), (("Y", 1),), 0.06, 0.004)
    with pytest.raises(SessionError, match="delay_y|failed"):
        session.run([job], tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SessionError, match="ngspice is not on PATH"):
        session.run([edge(schematic_netlist(), TT)], tmp_path)


def test_no_runs_fails(tmp_path):
    with pytest.raises(SessionError, match="at least one run"):
        session.run([], tmp_path)


def test_unknown_process_fails():
    job = edge(schematic_netlist(), Corner("ff_n40C_1v95", "ff", -40.0, 1.95))
    with pytest.raises(SessionError, match="process ff"):
        session.Deck([job], Path("models.spice")).text()


def test_port_without_a_pin_fails(tmp_path):
    netlist = session.Netlist("inv_2", tmp_path / "inv_2.spice", ("A", "Y", "EN", "VPWR", "VGND", "VPB", "VNB"))
    with pytest.raises(SessionError, match="port EN"):
        session.Deck([edge(netlist, TT)], Path("models.spice")).text()


@pytest.mark.parametrize("text, match", [
    ("", "no .subckt"),
    (".subckt inv_4 A Y VPWR VGND VPB VNB\n.ends\n", "not inv_2"),
])
def test_unreadable_netlist_fails(tmp_path, text, match):
    (tmp_path / "inv_2.spice").write_text(text)
    with pytest.raises(SessionError, match=match):
        session.read_netlist("inv_2", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SessionError, match="signoff extract"):
        session.read_netlist("inv_2", tmp_path)


# log and result lines

@pytest.mark.parametrize("line", [
    "Error: no such device or model name cl9_y",
    "Warning: 'r9 n4' is not a valid resistor instance line, ignored!",
    "   command 'alterparam' skipped",
    "Could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    " meas tran delay_y trig v(a) val=0.9 rise=1 failed!",
])
def test_log_faults_fail(line):
    with pytest.raises(SessionError, match="ngspice reported"):
        session.check_log("Circuit: * irtile\n" + line + "\n", "session.log")


def test_log_fault_names_the_run_under_way():
    jobs = [state(schematic_netlist(), TT, 0), state(schematic_netlist(), SS, 1)]
    with pytest.raises(SessionError, match="session.log:4: inv_2 at ss_100C_1v60, state A=1: ngspice reported"):
        session.check_log("irtile-run 0\nirtile 0 level_Y 1.8\nirtile-run 1\nError: singular matrix\n", "session.log", jobs)


def test_log_fault_before_any_run_names_the_loading():
    with pytest.raises(SessionError, match="while loading the deck"):
        session.check_log("Error: too few nodes: r9 n4\nirtile-run 0\n", "session.log", [state(schematic_netlist(), TT, 0)])


def test_clean_log_passes():
    session.check_log("Circuit: * irtile\nNo. of Data Rows : 216\nirtile 0 delay_Y 2.5e-11\n", "session.log")


def results(jobs, *lines):
    return session.parse("\n".join(lines), jobs, "session.log")


def test_result_line_is_read():
    job = state(schematic_netlist(), TT, 0)
    assert results([job], "irtile 0 level_Y 1.8 supply_current -6.8e-12") == [{"level_Y": 1.8, "supply_current": -6.8e-12}]


@pytest.mark.parametrize("line", ["irtile 0 level_Y 1.8 supply_current", "irtile zero level_Y 1.8",
                                  "irtile 0 level_Y high supply_current 1", "irtile 3 level_Y 1.8 supply_current 1"])
def test_garbled_result_line_fails(line):
    with pytest.raises(SessionError, match="session.log:1: cannot read"):
        results([state(schematic_netlist(), TT, 0)], line)


@pytest.mark.parametrize("lines", [("irtile 0 level_Y 1.8 supply_current nan",),
                                   ("irtile 0 level_Y 1.8 supply_current 1", "irtile 0 level_Y 1.8 supply_current 1")])
def test_result_that_is_not_finite_or_comes_twice_fails(lines):
    with pytest.raises(SessionError, match=f"session.log:{len(lines)}: cannot read"):
        results([state(schematic_netlist(), TT, 0)], *lines)


def test_missing_value_names_cell_corner_and_vector():
    with pytest.raises(SessionError, match="inv_2 at ss_100C_1v60, state A=1: no supply_current"):
        results([state(schematic_netlist(), SS, 1)], "irtile 0 level_Y 0")


def test_missing_run_fails():
    jobs = [state(schematic_netlist(), TT, 0), state(schematic_netlist(), TT, 1)]
    with pytest.raises(SessionError, match="state A=1: no level_Y"):
        results(jobs, "irtile 0 level_Y 1.8 supply_current -1e-12")


# the 10 % band round each rail

@pytest.mark.parametrize("direction, level, passes", [("rise", 0.17, True), ("rise", 0.19, False),
                                                      ("fall", 1.63, True), ("fall", 1.61, False)])
def test_output_must_settle_within_a_tenth_of_the_supply_of_its_rail(direction, level, passes):
    job = edge(schematic_netlist(), TT, direction)
    values = {"first_Y": 1.8 if direction == "rise" else 0.0, "last_Y": level}
    if passes:
        session.check_levels(job, values)
    else:
        with pytest.raises(SessionError, match="not the (high|low) rail"):
            session.check_levels(job, values)


# sessions

@pytest.mark.parametrize("transients, count", [(300, 1), (301, 2), (600, 2), (601, 3)])
def test_split_keeps_sessions_to_the_most_transients(transients, count):
    jobs = [edge(schematic_netlist(), TT, load=index * 1e-4) for index in range(transients)]
    parts = library.split(jobs, 300)
    assert len(parts) == count
    assert [job for part in parts for job in part] == jobs
    assert max(len(part) for part in parts) <= 300


def test_split_gives_each_cell_its_own_session_and_cells_without_transients_one_between_them():
    inverter, tie = schematic_netlist(), session.Netlist("tie", ROOT / "cells" / "tie.spice", ())
    tied = [Operating(tie, corner, (), (("HI", 1), ("LO", 0))) for corner in (TT, SS)]
    first = [state(inverter, TT, 0)] + [edge(inverter, TT, load=index * 1e-4) for index in range(3)]
    second = [edge(dataclasses.replace(inverter, cell="inv_4"), SS)]
    assert library.split(tied[:1] + first + tied[1:] + second, 300) == [first, second, tied]


# picks over side states

ADDER = Path(__file__).resolve().parent / "cases" / "function" / "full_adder"


def fake_measurements(cell, corner, delay_of):
    """Made-up values for every run of a cell, with the delay of each run given by delay_of(job)."""
    measured = {}
    for job in cell.jobs(corner):
        if isinstance(job, Operating):
            measured[job] = {"supply_current": -1e-12}
            continue
        values = {"supply_charge": -1e-15, "input_charge": -2e-15 if job.direction == "rise" else 2e-15}
        for name, before, after in job.outputs():
            if before != after:
                values[f"delay_{name}"] = delay_of(job)
                values[f"slew_{name}"] = delay_of(job) / 2
        measured[job] = values
    return measured


@pytest.mark.parametrize("first, second", [(10e-12, 40e-12), (40e-12, 10e-12)])
def test_arc_delay_and_slew_are_the_slowest_side_state_in_either_order(first, second):
    # A rising moves CO up at two side states, B=0 CI=1 and B=1 CI=0
    netlist = session.Netlist("fa_fb_1", ADDER / "fa_fb_1.spice", ("A", "B", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB"))
    cell = library.Cell("fa_fb_1", netlist, function.read("fa_fb_1", ADDER), library.ADDER)

    def delay_of(job):
        return first if dict(job.levels)["B"] == 0 else second

    figures = library.tables(cell, TT, fake_measurements(cell, TT, delay_of))
    carry = next(arc for arc in figures["arcs"] if (arc["related"], arc["pin"]) == ("A", "CO"))
    assert carry["cell_rise"][0][0] == pytest.approx(40e-3)
    assert carry["rise_transition"][0][0] == pytest.approx(20e-3)


@pytest.mark.parametrize("first, second", [(-2e-15, -3e-15), (-3e-15, -2e-15)])
def test_pin_capacitance_is_the_largest_side_state_in_either_order(first, second):
    netlist = session.Netlist("fa_fb_1", ADDER / "fa_fb_1.spice", ("A", "B", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB"))
    cell = library.Cell("fa_fb_1", netlist, function.read("fa_fb_1", ADDER), library.ADDER)
    measured = fake_measurements(cell, TT, lambda job: 1e-11)
    for job, values in measured.items():
        if isinstance(job, Transient) and job.pin == "A" and job.direction == "rise":
            values["input_charge"] = first if dict(job.levels)["B"] == 0 else second
    figures = library.tables(cell, TT, measured)
    assert figures["capacitance_pf"]["A"]["rise"] == pytest.approx(3e-15 / 1.8 * 1e12)


def test_missing_leakage_state_fails():
    cell = library.Cell("inv_2", schematic_netlist(), function.read("inv_2"), library.SINGLE_STAGE)
    measured = fake_measurements(cell, TT, lambda job: 1e-11)
    del measured[next(job for job in measured if isinstance(job, Operating))]
    with pytest.raises(SessionError, match="1 of 2 leakage states"):
        library.tables(cell, TT, measured)


def test_missing_table_point_fails():
    cell = library.Cell("inv_2", schematic_netlist(), function.read("inv_2"), library.SINGLE_STAGE)
    measured = fake_measurements(cell, TT, lambda job: 1e-11)
    del measured[next(job for job in measured if isinstance(job, Transient) and job.load == 0.15)]
    with pytest.raises(SessionError, match="load 0.15 pF: not measured"):
        library.tables(cell, TT, measured)


def test_signal_ports_without_a_function_model_fail(tmp_path):
    (tmp_path / "inv_2.spice").write_text((ROOT / "cells" / "inv_2.spice").read_text())
    with pytest.raises(SessionError, match="no function model"):
        library.load_cell("inv_2", tmp_path, tmp_path)


@pytest.mark.parametrize("text, match", [("", "no \\[\\[corner\\]\\]|cannot read"),
                                         ("[[corner]]\nname = 'tt_025C_1v80'\n", "cannot read")])
def test_unreadable_corners_fail(tmp_path, text, match):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(SessionError, match=match):
        library.corners(limits)


def test_corners_come_from_the_limits():
    assert [(one.name, one.process, one.temp, one.vdd) for one in library.corners()] == [
        ("tt_025C_1v80", "tt", 25.0, 1.8), ("ss_100C_1v60", "ss", 100.0, 1.6)]


# energy and charge signs

def test_energy_takes_the_load_off_a_rising_output_only():
    netlist = schematic_netlist()
    rising, falling = edge(netlist, TT, "fall"), edge(netlist, TT, "rise")
    leakage = {(("A", 0),): 0.0, (("A", 1),): 0.0}
    drawn = {"supply_charge": -20e-15}
    load_energy = rising.load * 1e-12 * 1.8 ** 2
    assert library.energy(rising, drawn, leakage) == pytest.approx(20e-15 * 1.8 - load_energy)
    assert library.energy(falling, drawn, leakage) == pytest.approx(20e-15 * 1.8)


def test_pin_charge_is_positive_for_a_gate_on_both_edges():
    netlist = schematic_netlist()
    assert library.pin_charge(edge(netlist, TT, "rise"), {"input_charge": -9e-15}) == pytest.approx(5e-15)
    assert library.pin_charge(edge(netlist, TT, "fall"), {"input_charge": 9e-15}) == pytest.approx(5e-15)


# a whole characterisation of a two-input gate

NAND = CASES / "nand2"


def test_two_input_gate_gives_its_arcs_leakage_and_capacitance(tmp_path):
    cell = dataclasses.replace(library.load_cell("nand2", NAND, NAND), grid=library.Grid((0.01, 0.15), (0.0005, 0.01)))
    measured = library.run_all(cell.jobs(TT), tmp_path, 1)
    figures = library.tables(cell, TT, measured)
    assert [(arc["related"], arc["pin"], arc["sense"]) for arc in figures["arcs"]] == [
        ("A", "Y", "negative_unate"), ("B", "Y", "negative_unate")]
    assert [entry["state"] for entry in figures["leakage_nw"]] == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    for arc in figures["arcs"]:
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rows = arc[table]
            assert all(value > 0 for row in rows for value in row)
            assert rows[0][1] > rows[0][0] and rows[1][0] > rows[0][0]
    for pin in ("A", "B"):
        assert 0.001 < figures["capacitance_pf"][pin]["rise"] < 0.01


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = main(["inv_2", "--extracted", str(tmp_path), "--out", str(tmp_path / "char")])
    assert code == 1
    assert "the extracted netlist of inv_2 is missing" in capsys.readouterr().err
    assert not (tmp_path / "char" / "results").exists()


@pytest.mark.parametrize("cells", [["nand2_1"], ["inv_2", "nand2_1"]], ids=["alone", "after a drawn cell"])
def test_command_names_an_unknown_cell_and_the_drawn_ones(tmp_path, capsys, cells):
    code = main([*cells, "--extracted", str(tmp_path), "--out", str(tmp_path / "char")])
    assert code == 1
    assert capsys.readouterr().err == (f"python -m irtile.characterise: unknown cell nand2_1: irtile draws "
                                       f"{', '.join(CELLS)}\n")
    assert not (tmp_path / "char").exists()

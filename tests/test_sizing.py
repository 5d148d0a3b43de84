from pathlib import Path

import pytest

from irtile import schematic
from irtile.characterise import function, session, sizing
from irtile.characterise.session import Corner, Operating, SessionError, Transient
from irtile.characterise.sizing import Result, Sizing, SizingError

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
TT = Corner("tt_025C_1v80", "tt", sizing.TEMP, sizing.VDD)
ADDERS = {"fa_fb_1": 24, "fa_cfa_1": 28}

# Both simulations start every edge from its own operating point at the same step, and agreed within 0.001 ps
# when the test was written, so a picosecond is loose for them and tight for a swapped edge.
AGREEMENT = 1e-12

# x1 to x5 of the plan's bridge gates, and the output that each gate drives
BRIDGES = {"CARRY": (("A", "B", "B", "A", "CI"), "CON"), "SUM": (("A", "CON", "CON", "CI", "B"), "SN")}


def adder_levels(vector):
    a, b, carry_in = vector
    return (("S", (a + b + carry_in) % 2), ("CO", int(a + b + carry_in >= 2)))


# schematics

@pytest.mark.parametrize("name", ADDERS)
def test_schematic_reads_with_its_transistor_count(name):
    cell = schematic.read(name)
    assert cell.ports == ["A", "B", "CI", "S", "CO", "VPWR", "VGND", "VPB", "VNB"]
    assert len(cell.devices) == ADDERS[name]
    assert len({device.name for device in cell.devices}) == ADDERS[name]


@pytest.mark.parametrize("name", ADDERS)
def test_schematic_keeps_one_width_per_gate_within_the_layout_limits(name):
    sizing.check(sizing.widths(schematic.read(name)), name)


@pytest.mark.parametrize("gate", BRIDGES)
@pytest.mark.parametrize("kind, network, rail", [("N", "down", "VGND"), ("P", "up", "VPWR")])
def test_bridge_gate_follows_the_plan(gate, kind, network, rail):
    devices = {device.name: device for device in schematic.read("fa_fb_1").devices}
    inputs, output = BRIDGES[gate]
    left, right = f"{gate.lower()}_{network}_left", f"{gate.lower()}_{network}_right"
    ends = [(output, left), (left, rail), (output, right), (right, rail), (left, right)]
    for number, (gate_net, (drain, source)) in enumerate(zip(inputs, ends), 1):
        device = devices[f"X{gate}_{kind}{number}"]
        assert (device.gate, device.drain, device.source) == (gate_net, drain, source)


@pytest.mark.parametrize("name", ADDERS)
def test_function_model_gives_the_adder(name):
    model = function.read(name)
    assert (model.inputs, model.outputs) == (("A", "B", "CI"), ("S", "CO"))
    assert {vector: tuple(levels.items()) for vector, levels in model.table.items()} == {
        vector: adder_levels(vector) for vector in model.table}
    assert len(model.table) == 8


def test_schematics_reach_the_function_model_at_every_state(tmp_path):
    jobs = []
    for name in ADDERS:
        netlist = session.read_netlist(name, schematic.CELLS)
        model = function.read(name)
        for state in function.states(model):
            levels = tuple((pin, state[pin]) for pin in model.inputs)
            vector = tuple(state[pin] for pin in model.inputs)
            jobs.append(Operating(netlist, TT, levels, tuple(model.table[vector].items())))
    assert len(session.run(jobs, tmp_path)) == 16


# groups and limits

def test_uneven_gate_fails():
    cell = schematic.read("fa_fb_1", CASES / "uneven")
    with pytest.raises(SizingError, match="carry group differ in width: \\[0.47, 0.64\\]"):
        sizing.widths(cell)


def test_device_of_no_group_fails(tmp_path):
    text = (schematic.CELLS / "fa_fb_1.spice").read_text().replace("XS_N ", "XOUT_N ")
    (tmp_path / "fa_fb_1.spice").write_text(text)
    with pytest.raises(SizingError, match="XOUT_N belongs to none of the groups"):
        sizing.widths(schematic.read("fa_fb_1", tmp_path))


LIMIT_CASES = [(key, low, high) for key, (low, high) in sizing.LIMITS.items()]


@pytest.mark.parametrize("key, low, high", LIMIT_CASES)
def test_width_at_each_limit_passes(key, low, high):
    sizing.check({key: low}, "case")
    sizing.check({key: high}, "case")


@pytest.mark.parametrize("key, low, high", LIMIT_CASES)
def test_width_one_grid_step_past_each_limit_fails(key, low, high):
    for width in (round(low - 0.005, 3), round(high + 0.005, 3)):
        with pytest.raises(SizingError, match=f"the {key[0]} {key[1]} width {width:g} um is outside"):
            sizing.check({key: width}, "case")


def test_sweep_refuses_a_row_past_a_limit(tmp_path):
    wide = Sizing((0.645, 1.0), (0.42, 0.42), (0.82, 0.64))
    with pytest.raises(SizingError, match="sizing 2: the carry nfet width 0.645 um is outside"):
        sizing.run([sizing.SIZINGS[0], wide], tmp_path)
    assert not (tmp_path / "sizing.log").exists()


def test_schematic_sizing_is_a_row_of_the_sweep():
    number = sizing.chosen(sizing.SIZINGS, schematic.read("fa_fb_1"))
    assert sizing.SIZINGS[number - 1] == sizing.sizing_of(sizing.widths(schematic.read("fa_fb_1")))


def test_schematic_sizing_outside_the_sweep_fails(tmp_path, capsys):
    with pytest.raises(SizingError, match="is not one of the sweep's rows"):
        sizing.chosen(sizing.SIZINGS, schematic.read("fa_fb_1", CASES / "unlisted"))
    assert sizing.main(["--schematics", str(CASES / "unlisted"), "--out", str(tmp_path)]) == 1
    assert "is not one of the sweep's rows" in capsys.readouterr().err


# measurements

def test_complete_result_line_reads():
    (values,) = sizing.parse((CASES / "complete.txt").read_text(), 1, "complete.txt")
    assert set(values) == set(sizing.keys())
    assert values["delay_0_rise"] == pytest.approx(161.764e-12)
    sizing.check_levels(values, 1)


def test_missing_measurement_fails():
    with pytest.raises(SizingError, match="sizing 1: no delay_1_fall was measured"):
        sizing.parse((CASES / "missing.txt").read_text(), 1, "missing.txt")


def test_garbled_measurement_fails():
    text = (CASES / "garbled.txt").read_text()
    with pytest.raises(SizingError, match="cannot read the result line"):
        sizing.parse(text, 1, "garbled.txt")
    with pytest.raises(SessionError, match="no such variable"):
        session.check_log(text, "garbled.txt")


def test_sizing_without_a_result_line_fails():
    with pytest.raises(SizingError, match="sizing 2: no delay_0_rise was measured"):
        sizing.parse((CASES / "complete.txt").read_text(), 2, "complete.txt")


@pytest.mark.parametrize("value", ["nan", "inf", "1.0e-10x"])
def test_unreadable_value_fails(value):
    text = (CASES / "complete.txt").read_text().replace("delay_0_fall 1.73844E-10", f"delay_0_fall {value}")
    with pytest.raises(SizingError, match="cannot read the result line"):
        sizing.parse(text, 1, "case")


def test_result_line_twice_fails():
    line = (CASES / "complete.txt").read_text().splitlines()[1]
    with pytest.raises(SizingError, match=":2: cannot read"):
        sizing.parse(f"{line}\n{line}\n", 1, "case")


@pytest.mark.parametrize("key, value", [("level_CO_0_rise_after", 1.61), ("level_S_1_fall_before", 0.19)])
def test_output_off_its_rail_fails(key, value):
    (values,) = sizing.parse((CASES / "complete.txt").read_text(), 1, "complete.txt")
    values[key] = value
    with pytest.raises(SizingError, match="sizing 1: (CO|S) reads"):
        sizing.check_levels(values, 1)


@pytest.mark.parametrize("delays", [{"A=1 B=0": 60e-12, "A=0 B=1": 75e-12}, {"A=0 B=1": 75e-12, "A=1 B=0": 60e-12}])
def test_worse_side_state_is_taken_in_either_order(delays):
    assert sizing.worst(delays) == (75e-12, "A=0 B=1")


def test_no_side_state_fails():
    with pytest.raises(SizingError, match="no side state"):
        sizing.worst({})


def test_ngspice_fault_fails(tmp_path):
    with pytest.raises(SessionError, match="ngspice reported"):
        sizing.run([sizing.SIZINGS[0]], tmp_path, model_file=tmp_path / "nokit.lib.spice")


def test_table_lists_each_row_in_order():
    results = [Result(Sizing((0.42, 0.42), (0.42, 0.42), (0.42, 0.42)), 164.5e-12, 301.44e-12, "A=1 B=0", "A=1 B=0"),
               Result(Sizing((0.47, 1.0), (0.42, 0.42), (0.82, 0.64)), 161.76e-12, 173.84e-12, "A=1 B=0", "A=0 B=1")]
    lines = sizing.table(results).splitlines()
    assert len(lines) == 6 and lines[0] == lines[2] == lines[5]
    assert lines[3].split() == ["1", "0.42/0.42", "0.42/0.42", "0.42/0.42", "164.5", "301.4"]
    assert lines[4].split() == ["2", "0.47/1.00", "0.42/0.42", "0.82/0.64", "161.8", "173.8"]


# second simulation

def test_reported_delays_match_the_characteriser_on_the_schematic(tmp_path):
    held = sizing.sizing_of(sizing.widths(schematic.read("fa_fb_1")))
    (result,) = sizing.run([held], tmp_path / "sweep")

    netlist = session.read_netlist("fa_fb_1", schematic.CELLS)
    jobs = []
    for _, a, b in sizing.SIDES:
        for direction in sizing.EDGES:
            before = int(direction == "fall")
            jobs.append(Transient(netlist, TT, (("A", a), ("B", b), ("CI", before)), "CI", direction,
                                  adder_levels((a, b, before)), adder_levels((a, b, 1 - before)),
                                  sizing.SLEW, sizing.LOAD * 1e12, sizing.STEP))
    measured = session.run(jobs, tmp_path / "characteriser")
    delays = {direction: max(values["delay_CO"] for job, values in zip(jobs, measured) if job.direction == direction)
              for direction in sizing.EDGES}

    # a swap of the two edges would move each by more than the agreement
    assert abs(delays["rise"] - delays["fall"]) > 2 * AGREEMENT
    assert abs(result.rise - delays["rise"]) <= AGREEMENT
    assert abs(result.fall - delays["fall"]) <= AGREEMENT

import random
import re
from pathlib import Path

import pytest

from irtile.characterise.session import Corner
from irtile.tiler import timing
from irtile.tiler.timing import GRID, TimingError
from irtile.views import verilog
from irtile.views.liberty import DELAY_TABLES

CASES = Path(__file__).resolve().parent / "cases" / "macro_timing"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
PIN = re.compile(r"[AB]\[\d+\]|CI")


def evaluate(function, levels):
    return eval(PIN.sub(lambda match: str(levels[match[0]]), function), {"__builtins__": {}})


def read(tmp_path, name, macro="rca8_fb"):
    return timing.read_model(CASES / name, macro)


def table(base):
    """A 5 by 5 table with every value its own: base + row / 10 + column / 100."""
    return [[base + row / 10 + column / 100 for column in range(len(GRID.loads))] for row in range(len(GRID.slews))]


def model(slew, senses=None):
    """One write_timing_model reading at slew index slew, its values marking the slew and the arc."""
    senses = senses or {("CI", "CO"): "positive_unate", ("CI", "S[0]"): "non_unate"}
    arcs = {}
    for number, (key, sense) in enumerate(senses.items()):
        arcs[key] = {"sense": sense}
        for place, kind in enumerate(DELAY_TABLES):
            arcs[key][kind] = [10 * number + place + slew / 10 + column / 100 for column in range(len(GRID.loads))]
    return {"CI": 0.0039}, arcs


# carry functions

@pytest.mark.parametrize("tie_low", [False, True])
def test_carry_functions_add_as_python_does(tie_low):
    functions = timing.carry_functions(8, tie_low)
    assert set(functions) == {f"S[{bit}]" for bit in range(8)} | {"CO"}
    assert all(("CI" in function) != tie_low for function in functions.values())
    chosen = random.Random(1)
    for _ in range(200):
        a, b, ci = chosen.randrange(256), chosen.randrange(256), 0 if tie_low else chosen.randrange(2)
        levels = {f"A[{bit}]": a >> bit & 1 for bit in range(8)}
        levels.update({f"B[{bit}]": b >> bit & 1 for bit in range(8)}, CI=ci)
        total = a + b + ci
        assert evaluate(functions["CO"], levels) == total >> 8 & 1
        for bit in range(8):
            assert evaluate(functions[f"S[{bit}]"], levels) == total >> bit & 1


def test_bus_order_puts_bits_in_number_order_after_their_bus():
    names = ["CO", "S[1]", "S[0]", "CI", "B[10]", "B[2]", "A[0]"]
    assert timing.bus_order(names) == ["A[0]", "B[2]", "B[10]", "CI", "S[0]", "S[1]", "CO"]


# reading one timing model

def test_good_model_is_read(tmp_path):
    capacitance, arcs = read(tmp_path, "good.lib")
    assert capacitance == {"CI": 0.0039}
    assert set(arcs) == {("CI", "S[0]"), ("CI", "CO")}
    assert arcs["CI", "S[0]"]["sense"] == "non_unate"
    assert arcs["CI", "CO"]["sense"] == "positive_unate"
    assert arcs["CI", "CO"]["cell_rise"] == [0.171, 0.172, 0.173, 0.174, 0.175]
    assert arcs["CI", "CO"]["fall_transition"] == [0.051, 0.052, 0.053, 0.054, 0.055]
    assert arcs["CI", "S[0]"]["cell_fall"] == [0.301, 0.302, 0.303, 0.304, 0.305]


def test_missing_model_fails(tmp_path):
    with pytest.raises(TimingError, match="wrote no timing model"):
        timing.read_model(tmp_path / "rca8_fb.0.lib", "rca8_fb")


def test_model_of_another_cell_fails(tmp_path):
    with pytest.raises(TimingError, match="expected one cell rca8_cfa, read 0"):
        read(tmp_path, "good.lib", "rca8_cfa")


@pytest.mark.parametrize("name, message", [
    ("garbled.lib", "the file ends inside a group"),
    ("other_loads.lib", r"loads \[0.0005, 0.002, 0.008, 0.025, 0.1\], not the slices'"),
    ("index_2.lib", "not one value for each load"),
    ("repeated_arc.lib", "a second arc CI to CO"),
])
def test_bad_model_fails(tmp_path, name, message):
    with pytest.raises(TimingError, match=message):
        read(tmp_path, name)


@pytest.mark.parametrize("name", ["garbled_capacitance.lib", "garbled_value.lib"])
def test_garbled_number_fails_as_a_timing_error(tmp_path, name):
    with pytest.raises(TimingError):
        read(tmp_path, name)


def test_input_without_capacitance_fails(tmp_path):
    with pytest.raises(TimingError):
        read(tmp_path, "no_capacitance.lib")


# merging the models of the five slews

def test_five_models_merge_into_tables_with_rows_in_slew_order():
    capacitance, arcs = timing.merge([model(slew) for slew in range(len(GRID.slews))], Path("rca8_fb.lib"))
    assert capacitance == {"CI": 0.0039}
    assert {key: arc["sense"] for key, arc in arcs.items()} == {("CI", "CO"): "positive_unate",
                                                               ("CI", "S[0]"): "non_unate"}
    for number, key in enumerate([("CI", "CO"), ("CI", "S[0]")]):
        for place, kind in enumerate(DELAY_TABLES):
            assert arcs[key][kind] == table(10 * number + place)


@pytest.mark.parametrize("odd", [0, 3])
def test_model_with_an_extra_arc_fails(odd):
    models = [model(slew) for slew in range(len(GRID.slews))]
    models[odd] = model(odd, {("CI", "CO"): "positive_unate", ("CI", "S[0]"): "non_unate",
                              ("CI", "S[1]"): "non_unate"})
    with pytest.raises(TimingError, match="other pins or arcs"):
        timing.merge(models, Path("rca8_fb.lib"))


def test_model_with_a_changed_sense_fails():
    models = [model(slew) for slew in range(len(GRID.slews))]
    models[2] = model(2, {("CI", "CO"): "positive_unate", ("CI", "S[0]"): "negative_unate"})
    with pytest.raises(TimingError, match="arc CI to S\\[0\\] changes its sense"):
        timing.merge(models, Path("rca8_fb.lib"))


def test_model_missing_at_one_slew_fails():
    with pytest.raises(TimingError):
        timing.merge([model(slew) for slew in range(len(GRID.slews) - 1)], Path("rca8_fb.lib"))


# Liberty and specify pairs

def test_liberty_of_a_tiny_macro_parses_again(tmp_path):
    capacitance, arcs = timing.merge([model(slew) for slew in range(len(GRID.slews))], Path("rca1_fb.lib"))
    functions = timing.carry_functions(1, False)
    path = tmp_path / "rca1_fb__tt_025C_1v80.lib"
    path.write_text(timing.liberty("rca1_fb", TT, 1.5, capacitance, arcs, functions, bits=1))

    top = verilog.Parser(path).library()
    cell, = top.children("cell")
    assert cell.arguments == ["rca1_fb"]
    assert float(cell.attributes["area"]) == 1.5
    pins = {pin.arguments[0]: pin for pin in timing.pins_of(cell)}
    assert set(pins) == {"CI", "S[0]", "CO"}
    assert float(pins["CI"].attributes["capacitance"]) == 0.0039
    assert pins["CO"].attributes["function"] == functions["CO"]
    assert pins["S[0]"].attributes["function"] == functions["S[0]"]
    found = [(group.attributes["related_pin"], name, group.attributes["timing_sense"])
             for name, pin in pins.items() for group in pin.children("timing")]
    assert sorted(found) == sorted((related, pin, arc["sense"]) for (related, pin), arc in arcs.items())
    rise = verilog.middle(pins["CO"].children("timing")[0], "cell_rise", path, "CI to CO")
    assert rise == pytest.approx(arcs["CI", "CO"]["cell_rise"][2][2])


def test_specify_pairs_take_the_middle_grid_point_of_each_edge():
    arcs = {("CI", "CO"): {"cell_rise": table(1), "cell_fall": table(2)},
            ("A[0]", "S[0]"): {"cell_rise": table(3), "cell_fall": table(4)},
            ("CI", "S[0]"): {"cell_rise": table(5), "cell_fall": table(6)}}
    pairs = timing.specify_pairs(arcs)
    assert pairs == {("A[0]", "S[0]"): pytest.approx((3.22, 4.22)), ("CI", "S[0]"): pytest.approx((5.22, 6.22)),
                     ("CI", "CO"): pytest.approx((1.22, 2.22))}
    assert list(pairs) == [("A[0]", "S[0]"), ("CI", "S[0]"), ("CI", "CO")]


# table lookup

SMALL = ([0.1, 0.3], [0.01, 0.05], [[1.0, 2.0], [5.0, 10.0]])


@pytest.mark.parametrize("slew, load, value", [
    (0.1, 0.01, 1.0), (0.1, 0.05, 2.0), (0.3, 0.01, 5.0), (0.3, 0.05, 10.0),
    (0.2, 0.01, 3.0), (0.1, 0.03, 1.5), (0.2, 0.03, 4.5),
])
def test_lookup_is_linear_between_grid_points_and_exact_on_them(slew, load, value):
    assert timing.lookup(SMALL, slew, load) == pytest.approx(value)


@pytest.mark.parametrize("slew, load", [(0.099, 0.03), (0.301, 0.03), (0.2, 0.0099), (0.2, 0.0501)])
def test_lookup_just_outside_the_grid_fails(slew, load):
    with pytest.raises(TimingError, match="outside the table"):
        timing.lookup(SMALL, slew, load)


def test_written_tables_are_read_back(tmp_path):
    capacitance, arcs = timing.merge([model(slew) for slew in range(len(GRID.slews))], tmp_path / "merged.lib")
    path = tmp_path / "rca1_fb.lib"
    path.write_text(timing.liberty("rca1_fb", TT, 1.5, capacitance, arcs, timing.carry_functions(1, False), bits=1))
    found = timing.read_tables(path, "rca1_fb")
    assert set(found) == set(arcs)
    slews, loads, rows = found["CI", "CO"]["cell_fall"]
    assert (tuple(slews), tuple(loads)) == (GRID.slews, GRID.loads)
    for row, written in zip(rows, arcs["CI", "CO"]["cell_fall"], strict=True):
        assert row == pytest.approx(written)


def test_tables_of_a_missing_or_other_cell_fail(tmp_path):
    with pytest.raises(TimingError, match="missing"):
        timing.read_tables(tmp_path / "none.lib", "rca1_fb")
    capacitance, arcs = timing.merge([model(slew) for slew in range(len(GRID.slews))], tmp_path / "merged.lib")
    path = tmp_path / "rca1_fb.lib"
    path.write_text(timing.liberty("rca1_fb", TT, 1.5, capacitance, arcs, timing.carry_functions(1, False), bits=1))
    with pytest.raises(TimingError, match="expected one cell rca8_fb"):
        timing.read_tables(path, "rca8_fb")

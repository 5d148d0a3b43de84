import itertools
import os
import re
from pathlib import Path

import pytest

from irtile.characterise import function, session
from irtile.characterise.function import FunctionError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "function"
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


def adder(case="full_adder"):
    return function.read("fa_fb_1", CASES / case)


def summary(arcs):
    return [(arc.related, arc.pin, arc.sense) for arc in arcs]


def fake_vvp(folder, monkeypatch, script):
    path = folder / "vvp"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_inv_2_model():
    model = function.read("inv_2")
    assert (model.name, model.inputs, model.outputs, model.supplies) == ("inv_2", ("A",), ("Y",), SUPPLIES)
    assert model.functions == {"Y": "!A"}
    assert model.table == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert function.states(model) == [{"A": 0}, {"A": 1}]


def test_inv_2_transitions():
    rise, fall = function.transitions(function.read("inv_2"))
    assert (rise.pin, rise.direction, rise.side, rise.before, rise.after) == ("A", "rise", (), (("Y", 1),), (("Y", 0),))
    assert (fall.pin, fall.direction, fall.before, fall.after) == ("A", "fall", (("Y", 0),), (("Y", 1),))
    assert (rise.vector_before, rise.vector_after) == ({"A": 0}, {"A": 1})
    assert (fall.vector_before, fall.vector_after) == ({"A": 1}, {"A": 0})
    assert rise.changed == fall.changed == ("Y",)


def test_inv_2_has_one_negative_arc():
    model = function.read("inv_2")
    rise, fall = function.transitions(model)
    (arc,) = function.arcs(model)
    assert (arc.related, arc.pin, arc.sense) == ("A", "Y", "negative_unate")
    assert (arc.rise, arc.fall) == ((fall,), (rise,))


def test_tie_has_one_state_and_no_arcs():
    model = function.read("tie")
    assert (model.inputs, model.outputs, model.supplies) == ((), ("HI", "LO"), SUPPLIES)
    assert model.functions == {"HI": "1", "LO": "0"}
    assert model.table == {(): {"HI": 1, "LO": 0}}
    assert function.states(model) == [{}]
    assert function.transitions(model) == []
    assert function.arcs(model) == []


@pytest.mark.parametrize("name", ["tap", "fill_1", "decap_6"])
def test_cell_without_logic_has_a_model_of_the_schematic_power_pins(name):
    model = function.read(name)
    assert (model.inputs, model.outputs, model.functions, model.table) == ((), (), {}, {(): {}})
    assert model.supplies == session.read_netlist(name, ROOT / "cells").ports
    assert function.states(model) == [{}]
    assert function.transitions(model) == function.arcs(model) == []


def test_adder_table_and_functions():
    model = adder()
    assert (model.inputs, model.outputs, model.supplies) == (("A", "B", "CI"), ("S", "CO"), SUPPLIES)
    assert model.functions == {"S": "A^B^CI", "CO": "(A&B) | (A&CI) | (B&CI)"}
    vectors = list(itertools.product((0, 1), repeat=3))
    assert list(model.table) == vectors
    for vector in vectors:
        assert model.table[vector] == {"S": sum(vector) % 2, "CO": int(sum(vector) >= 2)}
    assert function.states(model)[:2] == [{"A": 0, "B": 0, "CI": 0}, {"A": 0, "B": 0, "CI": 1}]


def test_adder_transitions_in_order():
    found = function.transitions(adder())
    assert len(found) == 24
    expected = [(pin, side, direction) for pin in ("A", "B", "CI")
                for side in itertools.product((0, 1), repeat=2) for direction in ("rise", "fall")]
    assert [(move.pin, tuple(level for _, level in move.side), move.direction) for move in found] == expected
    assert found[2].side == (("B", 0), ("CI", 1))
    assert found[2].vector_after == {"A": 1, "B": 0, "CI": 1}
    assert (found[2].before, found[2].after) == ((("S", 1), ("CO", 0)), (("S", 0), ("CO", 1)))


def test_adder_arcs():
    arcs = function.arcs(adder())
    assert summary(arcs) == [(pin, output, sense) for pin in ("A", "B", "CI")
                             for output, sense in (("S", "positive_unate"), ("S", "negative_unate"),
                                                   ("CO", "positive_unate"))]
    for arc in arcs:
        assert len(arc.rise) == len(arc.fall) == 2
        follows = arc.sense == "positive_unate"
        assert all(move.pin == arc.related and move.level(arc.pin) == 1
                   and (move.direction == "rise") == follows for move in arc.rise)
        assert all(move.pin == arc.related and move.level(arc.pin) == 0
                   and (move.direction == "fall") == follows for move in arc.fall)


def test_carry_only_when_the_other_inputs_differ():
    carry = function.arcs(adder())[2]
    assert [move.side for move in carry.rise] == [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0))]


def test_port_list_sets_the_order_of_inputs_outputs_and_arcs():
    model = adder("carry_first")
    assert (model.inputs, model.outputs) == (("CI", "B", "A"), ("CO", "S"))
    assert list(model.functions) == ["CO", "S"]
    assert model.table[(1, 0, 0)] == {"CO": 0, "S": 1}
    assert function.transitions(model)[0].side == (("B", 0), ("A", 0))
    assert summary(function.arcs(model)) == [(pin, output, sense) for pin in ("CI", "B", "A")
                                             for output, sense in (("CO", "positive_unate"), ("S", "positive_unate"),
                                                                   ("S", "negative_unate"))]


@pytest.mark.parametrize("case, inputs, table, arcs", [
    ("a_first", ("A", "B"), {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0},
     [("A", "Y", "positive_unate"), ("B", "Y", "negative_unate")]),
    ("b_first", ("B", "A"), {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0},
     [("B", "Y", "negative_unate"), ("A", "Y", "positive_unate")]),
])
def test_both_input_orders_of_an_asymmetric_gate(case, inputs, table, arcs):
    model = function.read("and_not", CASES / case)
    assert model.inputs == inputs
    assert model.functions == {"Y": "A&!B"}
    assert {vector: levels["Y"] for vector, levels in model.table.items()} == table
    assert summary(function.arcs(model)) == arcs
    assert function.states(model)[1] == {inputs[0]: 0, inputs[1]: 1}


def test_translation_keeps_verilog_precedence():
    model = function.read("mixed", CASES / "precedence")
    assert model.functions == {"X": "(A&B)^C", "Y": "A | (B&C)", "Z": "(!A&(B^C)) | !(A | C)"}


# the same translation without parentheses reads A&(B^C) in Liberty, which differs from Icarus at A=0 B=0 C=1
def test_disagreeing_liberty_string_is_refused(monkeypatch):
    translate = function._liberty
    monkeypatch.setattr(function, "_liberty", lambda tree: translate(tree).replace("(", "").replace(")", ""))
    with pytest.raises(FunctionError, match=r"X = 'A&B\^C' gives 0 at A=0 B=0 C=1, where Icarus gives 1"):
        function.read("mixed", CASES / "precedence")


def test_undriven_output_is_refused():
    with pytest.raises(FunctionError, match=r"inv_2\.v: Y of inv_2 is z, not 0 or 1, at A=0"):
        function.read("inv_2", CASES / "undriven")


@pytest.mark.parametrize("case, name, message", [
    ("garbled", "inv_2", "inv_2.v:7: cannot read 'assgin Y = !A'"),
    ("missing_semicolon", "inv_2", "inv_2.v:7: 'assign Y = !A' has no ';' before endmodule"),
    ("no_endmodule", "inv_2", "inv_2.v: no complete module ... endmodule"),
    ("ternary", "inv_2", "inv_2.v:7: cannot translate '?' in \"A ? 1'b0 : 1'b1\""),
    ("sized_constant", "tie", "tie.v:6: cannot translate \"2'b01\""),
    ("vector_port", "inv_2", "inv_2.v:3: cannot read 'input [1:0] A'"),
    ("unknown_name", "inv_2", "inv_2.v:7: VPWR in '!A & VPWR' is not an input"),
    ("wrong_name", "inv_2", "inv_2.v:2: the module is inv_1, not inv_2"),
    ("no_output", "inv_2", "inv_2.v: inv_2 declares no output"),
    ("keyword_port", "inv_2", "iverilog failed on the model of inv_2"),
])
def test_bad_model_is_refused(case, name, message):
    with pytest.raises(FunctionError) as error:
        function.read(name, CASES / case)
    assert str(error.value).startswith(str(CASES / case / f"{name}.v"))
    assert message in str(error.value)


def test_missing_model_is_refused(tmp_path):
    with pytest.raises(FunctionError, match="inv_2.v: the function model of inv_2 is missing"):
        function.read("inv_2", tmp_path)


def test_missing_iverilog_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FunctionError, match="iverilog is not on PATH"):
        function.read("inv_2")


def test_fake_simulator_with_whole_output_is_read(tmp_path, monkeypatch):
    fake_vvp(tmp_path, monkeypatch, "printf 'vector 0 1\\nvector 1 0\\n'")
    assert function.read("inv_2").table == {(0,): {"Y": 1}, (1,): {"Y": 0}}


@pytest.mark.parametrize("script, message", [
    ("echo 'vector 0'", "cannot read line 1 of the simulation of inv_2: 'vector 0'"),
    ("echo 'vector 0 1 1'", "cannot read line 1"),
    ("echo 'VCD info: dumpfile bench.vcd opened'", "cannot read line 1"),
    ("echo 'vector 0 1'", "printed 1 of 2 vectors"),
    ("printf 'vector 0 1\\nvector 1 0\\nvector 0 1\\n'", "cannot read line 3"),
    ("printf 'vector 1 0\\nvector 0 1\\n'", "expected the inputs at A=0"),
    ("printf 'vector 0 1\\nvector 1 x\\n'", "Y of inv_2 is x, not 0 or 1, at A=1"),
    ("echo 'vector 0 1'; echo 'vector 1 0'; exit 2", "vvp failed on the model of inv_2 with exit code 2"),
    ("printf 'vector 0 1\\nvector 1 0\\n'; echo 'VVP warning' >&2", "vvp failed on the model of inv_2 with exit code 0"),
])
def test_broken_simulation_output_is_refused(tmp_path, monkeypatch, script, message):
    fake_vvp(tmp_path, monkeypatch, script)
    with pytest.raises(FunctionError, match=re.escape(message)):
        function.read("inv_2")


def test_simulator_past_its_time_limit_is_refused(tmp_path, monkeypatch):
    fake_vvp(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(function, "TIMEOUT", 0.5)
    with pytest.raises(FunctionError, match="vvp did not finish within 0.5 s on the model of inv_2"):
        function.read("inv_2")

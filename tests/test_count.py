import subprocess
import sys
from pathlib import Path

import pytest

from irtile.study.count import CountError, count, main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "count"
ADDERS = {"fa_fb_1": 24, "fa_cfa_1": 28}


@pytest.fixture(scope="module")
def adders():
    """The extracted netlists of the two central adders, built and extracted as the study reads them."""
    subprocess.run([sys.executable, "-m", "irtile.build", *ADDERS], cwd=ROOT, check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/irtile.toml", *ADDERS], cwd=ROOT, check=True, capture_output=True)
    return ROOT / "build" / "extracted"


def case(name):
    return CASES / name / "fa_fb_1.spice"


# hand-written adders

def test_bridge_netlist_counts_24():
    assert count(case("bridge"), "fa_fb_1") == 24


@pytest.mark.parametrize("name", ["fingered", "fingered_swapped"])
def test_parallel_fingers_count_once(name):
    assert count(case(name), "fa_fb_1") == 24


def test_one_extra_device_counts_25():
    assert count(case("extra"), "fa_fb_1") == 25


# merging

@pytest.mark.parametrize("cell, expected", [
    ("same_order", 1),
    ("swapped_order", 1),
    ("length_in_other_units", 1),
    ("shared_drain", 2),
    ("drain_on_source", 2),
    ("other_gate", 2),
    ("other_body", 2),
    ("other_length", 2),
    ("other_model", 2),
    ("empty", 0),
])
def test_pairs_merge_only_when_every_key_agrees(cell, expected):
    assert count(CASES / "pairs.spice", cell) == expected


# faults

@pytest.mark.parametrize("name, line, words", [
    ("garbled", 15, "expected 'Xname drain gate source body model'"),
    ("no_length", 23, "expected 'Xname drain gate source body model'"),
    ("bad_length", 10, "'0.15x' is not a number"),
    ("unknown_model", 12, "sky130_fd_pr__pfet_01v8_hvt"),
    ("resistor", 32, "cannot read 'Rfloat0 VNB 0 1e15'"),
    ("short_capacitor", 29, "expected 'Cname net net value'"),
    ("second_subcircuit", 33, "a second subcircuit fa_fb_1, the first began on line 2"),
    ("continuation_first", 2, "a continuation line with nothing before it"),
    ("outside", 2, "stands outside any subcircuit"),
    ("nested", 13, "a .subckt inside fa_fb_1"),
    ("wrong_ends", 32, "'.ends fa_cfa_1' does not close fa_fb_1"),
])
def test_unreadable_line_names_file_and_line(name, line, words):
    with pytest.raises(CountError) as error:
        count(case(name), "fa_fb_1")
    assert str(error.value).startswith(f"{case(name)}:{line}: ")
    assert words in str(error.value)


def test_unclosed_subcircuit_fails():
    with pytest.raises(CountError, match="the subcircuit fa_fb_1 has no .ends"):
        count(case("unclosed"), "fa_fb_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CountError, match="no such netlist"):
        count(tmp_path / "fa_fb_1.spice", "fa_fb_1")


def test_missing_subcircuit_fails():
    with pytest.raises(CountError, match="no subcircuit fa_fb_1"):
        count(CASES / "pairs.spice", "fa_fb_1")


def test_fault_in_another_subcircuit_still_fails():
    with pytest.raises(CountError, match=r"fa_fb_1\.spice:15: "):
        count(case("garbled"), "other")


# command

def test_command_prints_both_counts(capsys):
    code = main(["fa_fb_1", "--schematics", str(CASES / "bridge"), "--extracted", str(CASES / "fingered_swapped")])
    output = capsys.readouterr()
    assert (code, output.out, output.err) == (0, "fa_fb_1  schematic 24  extracted 24\n", "")


def test_command_counts_inv_2_fingers_once(capsys, extracted):
    code = main(["inv_2", "--extracted", str(extracted)])
    assert (code, capsys.readouterr().out) == (0, "inv_2  schematic 2  extracted 2\n")


def test_command_fails_on_a_count_it_cannot_make(capsys):
    code = main(["fa_fb_1", "--schematics", str(CASES / "bridge"), "--extracted", str(CASES / "garbled")])
    output = capsys.readouterr()
    assert (code, output.out) == (1, "")
    assert output.err.startswith(f"python -m irtile.study.count: {case('garbled')}:15: ")


def test_command_fails_on_a_missing_cell(capsys):
    code = main(["no_such_cell", "--extracted", str(CASES)])
    assert code == 1
    assert "no_such_cell.spice: no such netlist" in capsys.readouterr().err


def test_command_run_as_a_module_exits_nonzero():
    done = subprocess.run([sys.executable, "-m", "irtile.study.count", "fa_fb_1", "--schematics", CASES / "bridge",
                           "--extracted", CASES / "unknown_model"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert f"{case('unknown_model')}:12: " in done.stderr


# real adders

@pytest.mark.parametrize("cell", ADDERS)
def test_adder_schematic_count(cell):
    assert count(ROOT / "cells" / f"{cell}.spice", cell) == ADDERS[cell]


@pytest.mark.parametrize("cell", ADDERS)
def test_adder_extracted_count(cell, adders):
    assert count(adders / f"{cell}.spice", cell) == ADDERS[cell]

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from irtile.study import paper, report
from irtile.study.paper import Delay, ReportError
from irtile.views import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "paper"
FIXTURES = Path(__file__).resolve().parent / "fixtures" / "paper"
LIB = CASES / "irtile__tt_025C_1v80.lib"
CARRY = CASES / "carry.json"
LEGIBLE = {
    "transistors": ("(14%)", "24", "(14%)"),
    "area": ("(5%)",),
    "A": ("(32%)", "1.77"),
    "B": ("(32%)", "1.74"),
    "C": ("(25%)",),
}


def variant(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new, 1))
    return path


def arguments(tmp_path, **changed):
    given = {"schematics": ROOT / "cells", "lef": CASES / "lef", "lib": LIB, "carry": CARRY,
             "out": tmp_path / "reports" / "paper.md"}
    given.update(changed)
    return [word for key, value in given.items() for word in (f"--{key}", str(value))]


# the paper's Table 1

def test_table_1_is_the_fixture_copied_from_the_paper():
    assert paper.TABLE_1 + "\n" == (FIXTURES / "table_1.txt").read_text()


def test_legible_figures_of_each_row():
    assert paper.legible((FIXTURES / "table_1.txt").read_text()) == LEGIBLE


def test_placed_figures_are_the_legible_ones_in_order():
    assert {key: tuple(figure.text for figure in figures) for key, figures in paper.TABLE.items()} == LEGIBLE


def test_percentages_never_stand_under_cfa():
    for figures in paper.TABLE.values():
        for figure in figures:
            assert set(figure.columns) <= {"FB", "HB"}
            assert figure.columns


def test_transistor_percentages_go_one_to_each_bridge_column():
    changes = [figure.columns for figure in paper.TABLE["transistors"] if figure.change]
    assert changes == [("FB",), ("HB",)]


def test_fourteen_percent_is_a_share_of_cfa():
    # the paper's text gives CFA 28 transistors, and its Table 1 prints 14 % for the bridge cells' 24
    assert round(paper.reduction(28, 24)) == 14
    assert round(-paper.reduction(24, 28)) == 17


@pytest.mark.parametrize("old, new, words", [
    ("No. of Transistors", "No. of Devices", "cannot read 'No.'"),
    ("(5%)", "(5 %)", "cannot read '(5'"),
    ("Parameters Cell Type", "(3%) Parameters Cell Type", "cannot read '(3%)'"),
    (" C (25%)", "", "the label 'C' is missing"),
    ("1.74 C", "1.74 Input Parasitic C", "cannot read 'Input'"),
])
def test_table_text_that_does_not_parse_fails(old, new, words):
    text = (FIXTURES / "table_1.txt").read_text()
    assert old in text
    with pytest.raises(ReportError, match=re.escape(words)):
        paper.legible(text.replace(old, new, 1))


def test_delay_statement_is_the_fixture_copied_from_the_paper():
    assert paper.DELAY_STATEMENT + "\n" == (FIXTURES / "delay.txt").read_text()
    assert paper.PAPER_ORDER == ("FB", "HB", "CFA")


# reductions

def test_reduction_of_a_smaller_figure_is_positive():
    assert paper.reduction(28, 24) == pytest.approx(100 * 4 / 28)


def test_reduction_of_a_larger_figure_is_negative():
    assert paper.reduction(24, 28) == pytest.approx(-100 * 4 / 24)


def test_reduction_against_nothing_fails():
    with pytest.raises(ReportError, match="has no meaning"):
        paper.reduction(0, 24)


# transistors

@pytest.mark.parametrize("cell, expected", [("fa_fb_1", 24), ("fa_cfa_1", 28)])
def test_transistors_of_the_adder_schematics(cell, expected):
    assert paper.transistors(ROOT / "cells" / f"{cell}.spice", cell) == expected


def test_transistors_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(ReportError, match="no such netlist"):
        paper.transistors(tmp_path / "fa_fb_1.spice", "fa_fb_1")


def test_transistors_of_a_garbled_netlist_fail():
    path = CASES / "garbled" / "fa_fb_1.spice"
    with pytest.raises(ReportError, match=re.escape(f"{path}:5: expected 'Xname drain gate source body model'")):
        paper.transistors(path, "fa_fb_1")


def test_subcircuit_without_transistors_fails(tmp_path):
    path = tmp_path / "fa_fb_1.spice"
    path.write_text(".subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB\n.ends fa_fb_1\n")
    with pytest.raises(ReportError, match="has no transistors"):
        paper.transistors(path, "fa_fb_1")


# area

@pytest.mark.parametrize("cell, expected", [("fa_fb_1", 7.2 * 3.33), ("fa_cfa_1", 8.16 * 3.33)])
def test_area_is_the_size_product(cell, expected):
    assert report.area(CASES / "lef" / f"{cell}.lef", cell) == pytest.approx(expected)


def test_area_of_a_missing_lef_fails(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        report.area(tmp_path / "fa_fb_1.lef", "fa_fb_1")


@pytest.mark.parametrize("old, new, words", [
    ("SIZE 7.200 BY 3.330 ;", "SIZE 7.200 BY ;", "6: cannot read 'SIZE 7.200 BY ;'"),
    ("SIZE 7.200 BY 3.330 ;", "SIZE 7.2OO BY 3.330 ;", "6: '7.2OO' is not a number"),
    ("SIZE 7.200 BY 3.330 ;", "SIZE -7.200 BY 3.330 ;", "6: '-7.200' is not a positive number"),
    ("SIZE 7.200 BY 3.330 ;", "SIZE nan BY 3.330 ;", "6: 'nan' is not a positive number"),
    ("  SIZE 7.200 BY 3.330 ;\n", "", "has 0 SIZE statements, not one"),
    ("  SIZE 7.200 BY 3.330 ;\n", "  SIZE 7.200 BY 3.330 ;\n  SIZE 7.200 BY 3.330 ;\n", "has 2 SIZE statements"),
    ("END fa_fb_1", "END", "MACRO fa_fb_1 has no END fa_fb_1"),
    ("MACRO fa_fb_1", "MACRO fa_fb_2", "no MACRO fa_fb_1"),
    ("END LIBRARY", "MACRO fa_fb_1\nEND fa_fb_1\nEND LIBRARY", "12: a second MACRO fa_fb_1"),
])
def test_garbled_lef_fails(tmp_path, old, new, words):
    path = variant(tmp_path, CASES / "lef" / "fa_fb_1.lef", old, new)
    with pytest.raises(ReportError, match=re.escape(words)):
        report.area(path, "fa_fb_1")


# input capacitance

def test_capacitances_of_the_adders_in_ff():
    assert paper.capacitances(LIB, ["fa_fb_1", "fa_cfa_1"]) == {
        "fa_fb_1": pytest.approx({"A": 4.1, "B": 3.9, "CI": 3.6}),
        "fa_cfa_1": pytest.approx({"A": 6.2, "B": 6.0, "CI": 3.0}),
    }


def test_capacitance_of_inv_2_as_the_liberty_writer_gives_it(tmp_path):
    results = ROOT / "tests" / "cases" / "results" / "made_up"
    assert liberty.main(["--results", str(results), "--out", str(tmp_path)]) == 0
    found = paper.capacitances(tmp_path / "irtile__tt_025C_1v80.lib", ["inv_2"], ["A"])
    assert found == {"inv_2": {"A": pytest.approx(2.25)}}


def test_capacitance_in_a_library_of_ff(tmp_path):
    path = variant(tmp_path, LIB, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    assert paper.capacitances(path, ["fa_fb_1"])["fa_fb_1"]["A"] == pytest.approx(0.0041)


def test_capacitance_of_a_missing_liberty_fails(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        paper.capacitances(tmp_path / "irtile__tt_025C_1v80.lib", ["fa_fb_1"])


@pytest.mark.parametrize("old, new, words", [
    ("      capacitance : 0.0039;", "      capacitance : ;", ":25: expected a value, read ';'"),
    ("      capacitance : 0.0039;", "      capacitance : 0.0039", ":26: expected ';', read '}'"),
    ("      capacitance : 0.0039;", "      capacitance : 0.0O39;", ":22: '0.0O39' is not a number"),
    ("      capacitance : 0.0039;", "      capacitance : 0;", ":22: '0' is not a positive number"),
    ("      capacitance : 0.0039;", "", ":22: pin B of cell fa_fb_1 has no capacitance"),
    ("      capacitance : 0.0039;", "      capacitance : 0.0039;\n      capacitance : 0.0038;",
     ":25: a second capacitance in pin B"),
    ('pin ("CI")', 'pin ("C")', "cell fa_fb_1 has no pin CI"),
    ('cell ("fa_fb_1")', 'cell ("fa_fb_2")', "no cell fa_fb_1"),
    ('cell ("fa_cfa_1")', 'cell ("fa_fb_1")', ":48: a second cell fa_fb_1 in the library"),
    ("capacitive_load_unit (1, pf);", "", "the library has 0 capacitive_load_unit attributes"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, nf);", "cannot read capacitive_load_unit ['1', 'nf']"),
    ('    area : 27.1728;', '    area : "27.1728;', ':49: cannot read \'"27.1728;\''),
    ('          values ( \\\n', '          values ( \\ x\n', ":37: cannot read '\\\\ x'"),
    ("/* made-up", "/ * made-up", ":1: cannot read '/ * made-up"),
    ("liberty */", "liberty", ":1: cannot read '/* made-up"),
    ("    }\n  }\n}\n", "    }\n  }\n", "the file ends inside a group"),
    ("    }\n  }\n}\n", "    }\n  }\n}\n}\n", ":64: read '}' after the library group"),
    ('library ("irtile__tt_025C_1v80") {', 'library ("irtile__tt_025C_1v80") {}\nlibrary ("x") {',
     ":3: read 'library' after the library group"),
])
def test_garbled_liberty_fails(tmp_path, old, new, words):
    path = variant(tmp_path, LIB, old, new)
    with pytest.raises(ReportError, match=re.escape(words)):
        paper.capacitances(path, ["fa_fb_1", "fa_cfa_1"])


# carry delays

def test_carry_reads_every_delay():
    read = paper.carry(CARRY)
    assert (read["slew_ns"], read["load_pf"], len(read["delays"])) == (0.04, 0.005, 9)
    assert read["delays"][1] == Delay("fa_cfa_1", "extracted", "tt_025C_1v80", 190.5, 175.0)


def test_carry_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        paper.carry(tmp_path / "carry.json")


def test_carry_that_is_not_json_fails(tmp_path):
    path = variant(tmp_path, CARRY, '"delays": [', '"delays": [[')
    with pytest.raises(ReportError, match="not JSON"):
        paper.carry(path)


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("delays"), "delays is missing"),
    (lambda data: data.__setitem__("generator", "python -m irtile.study.ripple"),
     "written by 'python -m irtile.study.ripple'"),
    (lambda data: data.__setitem__("commit", ""), "commit is ''"),
    (lambda data: data.__setitem__("slew_ns", True), "slew_ns: True is not a number"),
    (lambda data: data.__setitem__("load_pf", -0.005), "load_pf: -0.005 is not a positive number"),
    (lambda data: data.__setitem__("delays", {}), "delays is not a list"),
    (lambda data: data["delays"].append(7), "delays[9] is not an object"),
    (lambda data: data["delays"][2].pop("fall_ps"), "delays[2]: fall_ps is missing"),
    (lambda data: data["delays"][2].__setitem__("rise_ps", "150.3"), "delays[2]: rise_ps: '150.3' is not a number"),
    (lambda data: data["delays"][2].__setitem__("rise_ps", 0), "delays[2]: rise_ps: 0 is not a positive number"),
    (lambda data: data["delays"][2].__setitem__("fall_ps", False), "delays[2]: fall_ps: False is not a number"),
    (lambda data: data["delays"][2].__setitem__("netlist", "layout"), "delays[2]: netlist is 'layout'"),
    (lambda data: data["delays"][2].__setitem__("corner", None), "delays[2]: corner is None"),
    (lambda data: data["delays"].append(dict(data["delays"][0])),
     "delays[9]: a second delay of fa_fb_1 on the extracted netlist at tt_025C_1v80"),
], ids=["no delays", "other generator", "no commit", "boolean slew", "negative load", "delays not a list",
        "entry not an object", "no fall", "rise as text", "zero rise", "boolean fall", "unknown netlist",
        "no corner", "repeated entry"])
def test_garbled_carry_fails(tmp_path, change, words):
    data = json.loads(CARRY.read_text())
    change(data)
    path = tmp_path / "carry.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=re.escape(words)):
        paper.carry(path)


# ranking

def delays(*figures, netlist="extracted", corner="tt_025C_1v80"):
    return [Delay(cell, netlist, corner, rise, fall) for cell, rise, fall in figures]


def order(ranking, corner="tt_025C_1v80"):
    return [(place, delay.cell) for place, delay in ranking[corner]]


@pytest.mark.parametrize("first, second", [("x", "y"), ("y", "x")])
def test_ranking_puts_the_faster_cell_first_in_either_order(first, second):
    given = delays((first, 100.0, 110.0), (second, 120.0, 105.0))
    assert order(paper.rank(given, ["x", "y"], ["tt_025C_1v80"])) == [(1, first), (2, second)]
    assert order(paper.rank(given, ["y", "x"], ["tt_025C_1v80"])) == [(1, first), (2, second)]


@pytest.mark.parametrize("rise, fall", [(130.0, 90.0), (90.0, 130.0)])
def test_ranking_takes_the_slower_edge_in_either_order(rise, fall):
    given = delays(("x", rise, fall), ("y", 120.0, 120.0))
    ranking = paper.rank(given, ["x", "y"], ["tt_025C_1v80"])
    assert order(ranking) == [(1, "y"), (2, "x")]
    assert ranking["tt_025C_1v80"][1][1].slower_ps == 130.0


def test_ranking_reads_the_extracted_netlists_only():
    given = delays(("x", 100.0, 100.0), ("y", 200.0, 200.0))
    given += delays(("x", 300.0, 300.0), ("y", 50.0, 50.0), netlist="spice")
    assert order(paper.rank(given, ["x", "y"], ["tt_025C_1v80"])) == [(1, "x"), (2, "y")]


def test_equal_delays_share_a_place():
    given = delays(("x", 100.0, 90.0), ("y", 90.0, 100.0), ("z", 80.0, 80.0))
    assert order(paper.rank(given, ["x", "y", "z"], ["tt_025C_1v80"])) == [(1, "z"), (2, "x"), (2, "y")]


def test_ranking_fails_on_a_missing_cell():
    with pytest.raises(ReportError, match="0 delays of y on the extracted netlist at tt_025C_1v80"):
        paper.rank(delays(("x", 100.0, 100.0), ("y", 90.0, 90.0), netlist="spice") + delays(("x", 1.0, 1.0)),
                   ["x", "y"], ["tt_025C_1v80"])


def test_ranking_fails_on_a_missing_corner():
    given = delays(("x", 100.0, 100.0), ("y", 90.0, 90.0))
    with pytest.raises(ReportError, match="0 delays of x on the extracted netlist at ss_100C_1v60"):
        paper.rank(given, ["x", "y"], ["tt_025C_1v80", "ss_100C_1v60"])


def test_ranking_of_the_case_file():
    ranking = paper.rank(paper.carry(CARRY)["delays"], ["fa_fb_1", "fa_cfa_1", "sky130_fd_sc_hd__fa_1"])
    assert order(ranking) == [(1, "sky130_fd_sc_hd__fa_1"), (2, "fa_fb_1"), (3, "fa_cfa_1")]
    assert order(ranking, "ss_100C_1v60") == [(1, "sky130_fd_sc_hd__fa_1"), (2, "fa_cfa_1"), (3, "fa_fb_1")]


# command

def test_command_writes_the_report(tmp_path, capsys):
    assert paper.main(arguments(tmp_path)) == 0
    assert capsys.readouterr().err == ""
    lines = (tmp_path / "reports" / "paper.md").read_text().splitlines()
    assert lines[0] == "<!-- written by python -m irtile.study.paper -->"
    assert re.fullmatch(r"`python -m irtile\.study\.paper` wrote this report at commit [0-9a-f]{40}"
                        r"( with local changes)?, from the files below\.", lines[3])
    text = "\n".join(lines)
    assert f"| {LIB} | pin capacitance of A, B, CI of fa_cfa_1 and fa_fb_1 |" in text
    assert "written by python -m irtile.study.carry at commit 0123456789abcdef0123456789abcdef01234567 |" in text
    assert ("| transistors | missing in the reference copy | missing or unplaced | missing or unplaced | 24, FB or HB "
            "| 28 | 24 | not drawn yet |") in lines
    assert "| transistors, reduction (%) | base | 14 | 14 | none | base | 14.3 | not drawn yet |" in lines
    assert ("| layout area, reduction (%) | base | missing or unplaced | missing or unplaced | 5, FB or HB | base "
            f"| {100 * (8.16 - 7.2) / 8.16:.1f} | not drawn yet |") in lines
    assert ("| input capacitance of A (fF) | missing in the reference copy | missing or unplaced | missing or unplaced "
            "| 1.77, FB or HB | 6.20 | 4.10 | not drawn yet |") in lines
    assert ("| input capacitance of C, our CI (fF) | missing in the reference copy | missing in the reference copy "
            "| missing in the reference copy | none | 3.00 | 3.60 | not drawn yet |") in lines
    assert ("| capacitance of C, reduction (%) | base | missing or unplaced | missing or unplaced | 25, FB or HB "
            "| base | -20.0 | not drawn yet |") in lines
    assert "| ss_100C_1v60 | 3 | fa_fb_1 | 420.0 | 455.5 | 455.5 |" in lines
    assert "At tt_025C_1v80 fa_fb_1 is 10.3 ps faster than fa_cfa_1, in the paper's order of FB before CFA." in lines
    assert ("At ss_100C_1v60 fa_fb_1 is 15.4 ps slower than fa_cfa_1, against the paper's order of FB "
            "before CFA.") in lines
    assert lines[-1] == ("None of these figures is a pass mark. They are printed for comparison only, and no check "
                         "reads this report.")


def test_no_figure_of_ours_is_blank_or_zero(tmp_path, capsys):
    assert paper.main(arguments(tmp_path)) == 0
    rows = [line.split(" | ") for line in (tmp_path / "reports" / "paper.md").read_text().splitlines()
            if line.startswith("| ") and line.count("|") == 9]
    assert len(rows) == 11
    for row in rows:
        assert all(cell.strip(" |") not in ("", "0", "0.0", "0.00") for cell in row)


@pytest.mark.parametrize("changed, words", [
    ({"carry": "missing.json"}, "missing.json: no such file"),
    ({"lef": "nowhere"}, "nowhere/fa_cfa_1.lef: no such file"),
    ({"lib": ROOT / "lib" / "no_such.lib"}, "no_such.lib: no such file"),
    ({"schematics": CASES / "garbled"}, "fa_cfa_1.spice: no such netlist"),
])
def test_command_fails_on_a_missing_input_and_writes_nothing(tmp_path, capsys, changed, words):
    assert paper.main(arguments(tmp_path, **changed)) == 1
    error = capsys.readouterr().err
    assert error.startswith("python -m irtile.study.paper: ") and words in error
    assert not (tmp_path / "reports").exists()


def test_command_fails_on_a_liberty_without_the_adders(tmp_path, capsys):
    path = variant(tmp_path, LIB, 'cell ("fa_cfa_1")', 'cell ("inv_2")')
    assert paper.main(arguments(tmp_path, lib=path)) == 1
    assert f"{path}: the library has no cell fa_cfa_1" in capsys.readouterr().err


def test_command_fails_once_fa_hb_1_has_a_schematic(tmp_path, capsys):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    for cell in ("fa_fb_1", "fa_cfa_1"):
        (schematics / f"{cell}.spice").write_text((ROOT / "cells" / f"{cell}.spice").read_text())
    (schematics / "fa_hb_1.spice").write_text((ROOT / "cells" / "fa_fb_1.spice").read_text())
    assert paper.main(arguments(tmp_path, schematics=schematics)) == 1
    assert "fa_hb_1 has a schematic now" in capsys.readouterr().err


def test_command_run_as_a_module(tmp_path):
    done = subprocess.run([sys.executable, "-m", "irtile.study.paper", *arguments(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stderr) == (0, "")
    first = (tmp_path / "reports" / "paper.md").read_text().splitlines()[0]
    assert first == "<!-- written by python -m irtile.study.paper -->"

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irtile import template as row
from irtile.views import liberty

CASES = Path(__file__).resolve().parent / "cases" / "results"
GOOD = CASES / "made_up"
ADDER = CASES / "made_up_adder"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
ORDER = ["inv_2", "tie", "tap", "fill_1", "decap_6"]


def run(capsys, *arguments):
    code = liberty.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def written(tmp_path, capsys, results=GOOD):
    code, error = run(capsys, "--results", results, "--out", tmp_path / "lib")
    assert (code, error) == (0, "")
    return tmp_path / "lib"


def result(corner, cell, results=GOOD):
    return json.loads((results / corner / f"{cell}.json").read_text())


def cell_text(text, cell):
    return text.split(f'\n  cell ("{cell}") {{\n')[1].split("\n  }\n")[0]


def attribute(text, name):
    return float(re.search(rf"^\s*{name} : (\S+);", text, re.M)[1])


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def test_one_library_per_corner_folder(tmp_path, capsys):
    out = written(tmp_path, capsys)
    assert files(out) == [Path(f"irtile__{corner}.lib") for corner in sorted(CORNERS)]
    for corner in CORNERS:
        lines = (out / f"irtile__{corner}.lib").read_text().splitlines()
        assert lines[0] == "/* written by python -m irtile.views.liberty */"
        assert lines[1] == f'library ("irtile__{corner}") {{'


def test_cells_follow_the_library_order(tmp_path, capsys):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    assert re.findall(r'^  cell \("(\w+)"\)', text, re.M) == ORDER


def test_cells_outside_the_list_follow_by_name():
    assert liberty.order({"fa_hb_1", "tie", "buf_4", "inv_2"}) == ["inv_2", "tie", "buf_4", "fa_hb_1"]


@pytest.mark.parametrize("case, corner", [("made_up", "tt_025C_1v80"), ("made_up", "ss_100C_1v60"),
                                          ("made_up_two_senses", "tt_025C_1v80"), ("made_up_5x5", "tt_025C_1v80"),
                                          ("made_up_adder", "tt_025C_1v80")])
def test_opensta_reads_the_library_cleanly(tmp_path, capsys, case, corner):
    library = written(tmp_path, capsys, CASES / case) / f"irtile__{corner}.lib"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nforeach cell [get_lib_cells */*] {{ puts \"cell [get_name $cell]\" }}\n")
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    expected = sorted(path.stem for path in (CASES / case / corner).glob("*.json"))
    assert sorted(re.findall(r"^cell (\w+)$", output, re.M)) == expected


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_reads_the_library(tmp_path, capsys, corner):
    library = written(tmp_path, capsys) / f"irtile__{corner}.lib"
    assert shutil.which("yosys"), "yosys is not on PATH"
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.I), output
    assert f"Imported {len(ORDER)} cell types from liberty file." in output


@pytest.mark.parametrize("corner, vdd, temp", [("tt_025C_1v80", "1.8", "25"), ("ss_100C_1v60", "1.6", "100")])
def test_header_states_the_corner(tmp_path, capsys, corner, vdd, temp):
    text = (written(tmp_path, capsys) / f"irtile__{corner}.lib").read_text()
    assert f'default_operating_conditions : "{corner}";' in text
    assert f'  operating_conditions ("{corner}") {{\n    process : 1;\n    voltage : {vdd};\n    temperature : {temp};\n' in text
    assert f"nom_voltage : {vdd};" in text and f"nom_temperature : {temp};" in text
    assert re.findall(r'voltage_map \("(\w+)", (\S+)\);', text) == [("VPWR", vdd), ("VGND", "0"), ("VPB", vdd), ("VNB", "0")]
    for edge in ("rise", "fall"):
        assert f"slew_lower_threshold_pct_{edge} : 20;" in text and f"slew_upper_threshold_pct_{edge} : 80;" in text


@pytest.mark.parametrize("cell, sites", [("inv_2", 3), ("tap", 1), ("decap_6", 6)])
def test_area_is_sites_by_row_height(tmp_path, capsys, cell, sites):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    assert attribute(cell_text(text, cell), "area") == pytest.approx(sites * row.SITE_WIDTH * row.ROW_HEIGHT, abs=1e-6)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ORDER)
def test_cell_leakage_power_is_the_mean_of_the_states(tmp_path, capsys, corner, cell):
    text = cell_text((written(tmp_path, capsys) / f"irtile__{corner}.lib").read_text(), cell)
    values = [state["value"] for state in result(corner, cell)["leakage_nw"]]
    assert attribute(text, "cell_leakage_power") == pytest.approx(sum(values) / len(values), rel=1e-4)


def test_leakage_states_carry_when_and_supply(tmp_path, capsys):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    states = re.findall(r'leakage_power \(\) \{\n(?:\s+when : "(\S+)";\n)?\s+value : (\S+);\n\s+related_pg_pin : "VPWR";',
                        cell_text(text, "inv_2"))
    assert states == [("!A", "0.71"), ("A", "0.55")]
    assert re.findall(r"leakage_power \(\) \{\n\s+(\w+)", cell_text(text, "tie")) == ["value"]


def test_adder_has_the_leakage_of_every_input_state(tmp_path, capsys):
    text = cell_text((written(tmp_path, capsys, ADDER) / "irtile__tt_025C_1v80.lib").read_text(), "fa_fb_1")
    states = re.findall(r'leakage_power \(\) \{\n\s+when : "(\S+)";\n\s+value : (\S+);', text)
    assert states == [("!A&!B&!CI", "0.61"), ("!A&!B&CI", "0.265"), ("!A&B&!CI", "0.29"), ("!A&B&CI", "1.31"),
                      ("A&!B&!CI", "0.274"), ("A&!B&CI", "1.32"), ("A&B&!CI", "0.438"), ("A&B&CI", "0.103")]


def test_input_pin_capacitance(tmp_path, capsys):
    pin = cell_text((written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text(), "inv_2").split('pin ("A")')[1]
    assert [attribute(pin, name) for name in ("capacitance", "rise_capacitance", "fall_capacitance")] == [0.00225, 0.0023, 0.0022]


def test_max_capacitance_is_the_largest_load(tmp_path, capsys):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    for cell, pin in (("inv_2", "Y"), ("tie", "HI"), ("tie", "LO")):
        part = cell_text(text, cell).split(f'pin ("{pin}")')[1]
        assert attribute(part, "max_capacitance") == max(result("tt_025C_1v80", cell)["loads_pf"])


def test_pg_pins_follow_the_supplies(tmp_path, capsys):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    kinds = re.findall(r'pg_pin \("(\w+)"\) \{\n\s+pg_type : "(\w+)";', cell_text(text, "inv_2"))
    assert kinds == [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")]
    assert re.findall(r'pg_pin \("(\w+)"\)', cell_text(text, "tap")) == ["VPWR", "VGND"]
    assert 'pin ("' not in cell_text(text, "tap").replace('pg_pin ("', "")


def test_each_sense_has_its_own_timing_and_power_group(tmp_path, capsys):
    text = cell_text((written(tmp_path, capsys, CASES / "made_up_two_senses") / "irtile__tt_025C_1v80.lib").read_text(), "inv_2")
    assert re.findall(r'timing \(\) \{\n\s+related_pin : "A";\n\s+timing_sense : "(\w+)";\n\s+timing_type : "combinational";',
                      text) == ["positive_unate", "negative_unate"]
    assert len(re.findall(r'internal_power \(\) \{\n\s+related_pin : "A";', text)) == 2


@pytest.mark.parametrize("case", ["made_up", "made_up_5x5"])
def test_tables_keep_every_value_and_index(tmp_path, capsys, case):
    text = (written(tmp_path, capsys, CASES / case) / "irtile__tt_025C_1v80.lib").read_text()
    data = result("tt_025C_1v80", "inv_2", CASES / case)
    tables = re.findall(r'(\w+) \("(\w+)"\) \{\n\s+index_1 \("([^"]*)"\);\n\s+index_2 \("([^"]*)"\);\n\s+values \( \\\n(.*?)\);',
                        text, re.S)
    assert [name for name, *_ in tables] == list(liberty.DELAY_TABLES + liberty.POWER_TABLES)
    shape = f"{len(data['slews_ns'])}x{len(data['loads_pf'])}"
    for name, template, slews, loads, values in tables:
        assert template == ("power_" if name.endswith("power") else "delay_") + shape
        assert [float(one) for one in slews.split(",")] == data["slews_ns"]
        assert [float(one) for one in loads.split(",")] == data["loads_pf"]
        rows = [[float(one) for one in line.split(",")] for line in re.findall(r'"([^"]*)"', values)]
        assert [len(line) for line in rows] == [len(data["loads_pf"])] * len(data["slews_ns"])
        assert sum(rows, []) == pytest.approx(sum(data["arcs"][0][name], []), rel=1e-4)


@pytest.mark.parametrize("value", [0.123456789, 0.99999951, 1.23456789e-9, -0.00487291234, 123456.789, 0.0])
def test_numbers_round_by_at_most_a_hundredth_of_a_percent(value):
    text = liberty.number(value)
    assert "e" not in text
    assert abs(float(text) - value) <= 1e-4 * abs(value)


def test_negative_zero_is_written_as_zero():
    assert liberty.number(-0.0) == "0"


def broken(tmp_path, change, cell="inv_2", corner="tt_025C_1v80", case=GOOD):
    results = tmp_path / "results"
    shutil.copytree(case, results)
    path = results / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return results, path


def assert_fails(capsys, tmp_path, results, *names):
    code, error = run(capsys, "--results", results, "--out", tmp_path / "lib")
    assert code == 1
    lines = error.strip().splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith("irtile.views.liberty: ")
    for name in names:
        assert str(name) in lines[0]
    assert files(tmp_path / "lib") == []


def short_row(data):
    data["arcs"][0]["cell_rise"][2].pop()


def long_row(data):
    data["arcs"][0]["cell_fall"][6].append(1.0)


@pytest.mark.parametrize("change, key", [
    (lambda data: data.pop("capacitance_pf"), "capacitance_pf is missing"),
    (lambda data: data.pop("vdd"), "vdd is missing"),
    (lambda data: data["arcs"][0].pop("fall_power"), "arcs[0].fall_power is missing"),
    (lambda data: data["leakage_nw"][1].pop("value"), "leakage_nw[1].value is missing"),
    (lambda data: data["capacitance_pf"]["A"].pop("fall"), "capacitance_pf.A.fall is missing"),
    (lambda data: data["arcs"][0]["cell_rise"].pop(), "arcs[0].cell_rise has 6 rows, not 7"),
    (lambda data: data["arcs"][0]["rise_transition"].append([0.1] * 7), "arcs[0].rise_transition has 8 rows, not 7"),
    (short_row, "arcs[0].cell_rise[2] has 6 values, not 7"),
    (long_row, "arcs[0].cell_fall[6] has 8 values, not 7"),
    (lambda data: data["arcs"][0]["cell_rise"][3].__setitem__(3, "0.08"), "arcs[0].cell_rise[3][3] is '0.08'"),
    (lambda data: data["arcs"][0]["rise_power"][0].__setitem__(0, None), "arcs[0].rise_power[0][0] is None"),
    (lambda data: data["capacitance_pf"]["A"].__setitem__("rise", True), "capacitance_pf.A.rise is True"),
    (lambda data: data.__setitem__("vdd", "1.8"), "vdd is '1.8'"),
    (lambda data: data["loads_pf"].__setitem__(4, data["loads_pf"][3]), "loads_pf does not increase"),
    (lambda data: data["slews_ns"].reverse(), "slews_ns does not increase"),
    (lambda data: data["arcs"][0].__setitem__("sense", "unate"), "arcs[0] runs 'A' to 'Y' as 'unate'"),
    (lambda data: data["leakage_nw"][0]["state"].__setitem__("A", 2), "leakage_nw[0].state"),
    (lambda data: data["leakage_nw"].pop(0), "leakage_nw holds 1 of the 2 input states and lacks A=0"),
    (lambda data: data["leakage_nw"].pop(1), "leakage_nw holds 1 of the 2 input states and lacks A=1"),
    (lambda data: data["leakage_nw"][1]["state"].__setitem__("A", 0), "leakage_nw[1].state repeats the state"),
    (lambda data: data.__setitem__("cell", "inv_4"), "cell is 'inv_4'"),
    (lambda data: data.__setitem__("temp", 27), "temp is 27"),
], ids=["no capacitance", "no vdd", "no power table", "no leakage value", "no fall capacitance", "six rows",
        "eight rows", "six columns", "eight columns", "text value", "null value", "boolean value", "text vdd",
        "equal loads", "falling slews", "unknown sense", "state level 2", "no state A=0", "no state A=1",
        "repeated state", "wrong cell", "other temperature"])
def test_broken_result_stops_the_writer(tmp_path, capsys, change, key):
    results, path = broken(tmp_path, change)
    assert_fails(capsys, tmp_path, results, path, key)


def test_adder_lacking_a_leakage_state_stops_the_writer(tmp_path, capsys):
    results = CASES / "made_up_adder_lacks_a_state"
    assert_fails(capsys, tmp_path, results, results / "tt_025C_1v80" / "fa_fb_1.json",
                 "leakage_nw holds 7 of the 8 input states and lacks A=1 B=0 CI=1")


@pytest.mark.parametrize("index", range(8))
def test_each_leakage_state_of_an_adder_is_needed(tmp_path, capsys, index):
    state = result("tt_025C_1v80", "fa_fb_1", ADDER)["leakage_nw"][index]["state"]
    results, path = broken(tmp_path, lambda data: data["leakage_nw"].pop(index), "fa_fb_1", case=ADDER)
    named = " ".join(f"{pin}={level}" for pin, level in state.items())
    assert_fails(capsys, tmp_path, results, path, f"holds 7 of the 8 input states and lacks {named}")


def test_cell_without_inputs_needs_its_one_leakage_state(tmp_path, capsys):
    results, path = broken(tmp_path, lambda data: data["leakage_nw"].clear(), "tie")
    assert_fails(capsys, tmp_path, results, path, "leakage_nw is [], not a list of states")


def test_garbled_json_stops_the_writer(tmp_path, capsys):
    results = tmp_path / "results"
    shutil.copytree(GOOD, results)
    path = results / "ss_100C_1v60" / "tie.json"
    path.write_text(path.read_text()[:200])
    assert_fails(capsys, tmp_path, results, path, "not JSON")


@pytest.mark.parametrize("corner, other", [("tt_025C_1v80", "ss_100C_1v60"), ("ss_100C_1v60", "tt_025C_1v80")])
def test_cell_missing_from_one_corner_stops_the_writer(tmp_path, capsys, corner, other):
    results = tmp_path / "results"
    shutil.copytree(GOOD, results)
    (results / other / "tie.json").unlink()
    assert_fails(capsys, tmp_path, results, results / corner / "tie.json", results / other)


def test_cell_without_a_layout_stops_the_writer(tmp_path, capsys):
    results = tmp_path / "results"
    shutil.copytree(GOOD, results)
    for corner in CORNERS:
        data = result(corner, "inv_2")
        data["cell"] = "inv_9"
        (results / corner / "inv_9.json").write_text(json.dumps(data))
    assert_fails(capsys, tmp_path, results, "inv_9.json", "irtile/cells/inv_9.py")


def test_empty_results_folder_stops_the_writer(tmp_path, capsys):
    results = tmp_path / "results"
    results.mkdir()
    assert_fails(capsys, tmp_path, results, results, "no corner folder")


def test_empty_corner_folder_stops_the_writer(tmp_path, capsys):
    results = tmp_path / "results"
    shutil.copytree(GOOD, results)
    (results / "ff_n40C_1v95").mkdir()
    assert_fails(capsys, tmp_path, results, results / "ff_n40C_1v95", "no CELL.json")


def test_missing_results_folder_stops_the_writer(tmp_path, capsys):
    assert_fails(capsys, tmp_path, tmp_path / "results", tmp_path / "results", "missing")


def test_library_states_the_largest_step_beside_its_tables(tmp_path, capsys):
    text = (written(tmp_path, capsys) / "irtile__tt_025C_1v80.lib").read_text()
    assert 'largest transient step of 5 ps";' in text.splitlines()[3]


def test_cells_measured_with_different_steps_fail(tmp_path, capsys):
    results = tmp_path / "results"
    shutil.copytree(GOOD, results)
    path = results / "tt_025C_1v80" / "tie.json"
    data = json.loads(path.read_text())
    data["largest_step_ps"] = 10
    path.write_text(json.dumps(data))
    code, error = run(capsys, "--results", results, "--out", tmp_path / "lib")
    assert code == 1
    assert "step is 10" in error

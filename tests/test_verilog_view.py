import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irtile.schematic import CELLS as MODELS
from irtile.views import liberty, verilog

CASES = Path(__file__).resolve().parent / "cases" / "results"
CORNER = "tt_025C_1v80"

BENCH = """`timescale 1ns / 1ps
module bench;
  reg a = 1'b1;
  wire y;
  inv_2 dut (.A(a), .Y(y), .VPWR(), .VGND(), .VPB(), .VNB());
  initial begin
    #10 a = 1'b0;
    #10 a = 1'b1;
    #10 $finish;
  end
  always @(y) $display("y %b at %0.3f", y, $realtime);
endmodule
"""

# a row of the cells without logic around an inverter, on the rails of a supply1 and a supply0 net
PLACED = """`timescale 1ns / 1ps
module placed;
  supply1 vpwr;
  supply0 vgnd;
  reg a = 1'b0;
  wire y;
  tap tap0 (.VPWR(vpwr), .VGND(vgnd));
  fill_1 fill0 (.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  inv_2 inverter (.A(a), .Y(y), .VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  decap_6 decap0 (.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr), .VNB(vgnd));
  initial begin
    #1 $display("y %b", y);
    a = 1'b1;
    #1 $display("y %b", y);
  end
endmodule
"""
WITHOUT_LOGIC = ["tap", "fill_1", "decap_6"]
COMMITTED = Path(__file__).resolve().parent.parent / "verilog"


def library(tmp_path, results):
    assert liberty.main(["--results", str(results), "--out", str(tmp_path / "lib")]) == 0
    return tmp_path / "lib" / f"irtile__{CORNER}.lib"


def models(tmp_path, *names):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in names:
        shutil.copy(MODELS / f"{name}.v", folder)
    return folder


def run(capsys, *arguments):
    code = verilog.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().err


def written(tmp_path, capsys, results, *names):
    lib = library(tmp_path, results)
    capsys.readouterr()
    code, error = run(capsys, "--lib", lib, "--out", tmp_path / "verilog", "--models", models(tmp_path, *names))
    assert (code, error) == (0, "")
    return tmp_path / "verilog"


def specify(text):
    return re.findall(r"^    \((\w+) => (\w+)\) = \((\S+), (\S+)\);$", text, re.M)


def middle(table):
    return table[len(table) // 2][len(table[0]) // 2]


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def test_every_function_model_gets_a_view(tmp_path, capsys):
    out = written(tmp_path, capsys, CASES / "made_up", "inv_2", "tie")
    assert files(out) == [Path("inv_2.v"), Path("tie.v")]
    for name in ("inv_2", "tie"):
        lines = (out / f"{name}.v").read_text().splitlines()
        assert lines[:2] == ["// written by python -m irtile.views.verilog", "`timescale 1ns / 1ps"]


def test_model_is_unchanged_but_for_the_specify_block(tmp_path, capsys):
    text = (written(tmp_path, capsys, CASES / "made_up", "inv_2", "tie") / "inv_2.v").read_text()
    body = text.split("\n", 2)[2]
    assert re.sub(r"\n\n  specify\n.*?  endspecify\n", "\n", body, flags=re.S) == (MODELS / "inv_2.v").read_text()
    assert body.rstrip().endswith("  endspecify\nendmodule")


def test_cell_without_arcs_gets_no_specify_block(tmp_path, capsys):
    text = (written(tmp_path, capsys, CASES / "made_up", "inv_2", "tie") / "tie.v").read_text()
    assert "specify" not in text
    assert text.split("\n", 2)[2] == (MODELS / "tie.v").read_text()


def test_cells_without_logic_get_their_power_pins_and_no_specify_block(tmp_path, capsys):
    out = written(tmp_path, capsys, CASES / "made_up", "inv_2", *WITHOUT_LOGIC)
    assert files(out) == sorted(Path(f"{name}.v") for name in ["inv_2", *WITHOUT_LOGIC])
    for name in WITHOUT_LOGIC:
        text = (out / f"{name}.v").read_text()
        assert text.split("\n", 2)[2] == (MODELS / f"{name}.v").read_text()
        assert "specify" not in text


def simulate(tmp_path, netlist, views):
    (tmp_path / "placed.v").write_text(netlist)
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    sources = [str(views / f"{name}.v") for name in ["inv_2", *WITHOUT_LOGIC]]
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "placed"), str(tmp_path / "placed.v"),
                               *sources], capture_output=True, text=True, timeout=60)
    if compiled.returncode or compiled.stderr:
        return compiled.returncode or 1, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(tmp_path / "placed")], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("source", ["written", "committed"])
def test_netlist_placing_the_cells_without_logic_simulates(tmp_path, capsys, source):
    views = written(tmp_path, capsys, CASES / "made_up", "inv_2", *WITHOUT_LOGIC) if source == "written" else COMMITTED
    code, output = simulate(tmp_path, PLACED, views)
    assert code == 0, output
    assert re.findall(r"^y (\S)$", output, re.M) == ["1", "0"]


def test_netlist_tying_a_well_pin_that_tap_lacks_fails(tmp_path, capsys):
    views = written(tmp_path, capsys, CASES / "made_up", "inv_2", *WITHOUT_LOGIC)
    netlist = PLACED.replace("tap tap0 (.VPWR(vpwr), .VGND(vgnd));", "tap tap0 (.VPWR(vpwr), .VGND(vgnd), .VPB(vpwr));")
    code, output = simulate(tmp_path, netlist, views)
    assert code != 0
    assert "VPB" in output and "tap0" in output


@pytest.mark.parametrize("case, point", [("made_up", (3, 3)), ("made_up_5x5", (2, 2))])
def test_delay_is_the_middle_grid_point(tmp_path, capsys, case, point):
    text = (written(tmp_path, capsys, CASES / case, "inv_2") / "inv_2.v").read_text()
    arc = json.loads((CASES / case / CORNER / "inv_2.json").read_text())["arcs"][0]
    row, column = point
    rise, fall = arc["cell_rise"][row][column], arc["cell_fall"][row][column]
    assert (middle(arc["cell_rise"]), middle(arc["cell_fall"])) == (rise, fall)
    assert specify(text) == [("A", "Y", liberty.number(rise), liberty.number(fall))]


# the positive arc is the slower to rise and the negative arc the slower to fall
@pytest.mark.parametrize("reverse", [False, True], ids=["positive first", "negative first"])
def test_larger_sense_wins_in_either_order(tmp_path, capsys, reverse):
    data = json.loads((CASES / "made_up_two_senses" / CORNER / "inv_2.json").read_text())
    positive, negative = sorted(data["arcs"], key=lambda arc: arc["sense"] != "positive_unate")
    assert middle(positive["cell_rise"]) > middle(negative["cell_rise"])
    assert middle(negative["cell_fall"]) > middle(positive["cell_fall"])
    if reverse:
        data["arcs"].reverse()
    results = tmp_path / "results"
    (results / CORNER).mkdir(parents=True)
    (results / CORNER / "inv_2.json").write_text(json.dumps(data))
    text = (written(tmp_path, capsys, results, "inv_2") / "inv_2.v").read_text()
    expected = ("A", "Y", liberty.number(middle(positive["cell_rise"])), liberty.number(middle(negative["cell_fall"])))
    assert specify(text) == [expected]


def test_icarus_applies_the_delays(tmp_path, capsys):
    out = written(tmp_path, capsys, CASES / "made_up", "inv_2", "tie")
    arc = json.loads((CASES / "made_up" / CORNER / "inv_2.json").read_text())["arcs"][0]
    (tmp_path / "bench.v").write_text(BENCH)
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench"), str(tmp_path / "bench.v"),
                               str(out / "inv_2.v")], capture_output=True, text=True, timeout=60)
    assert (compiled.returncode, compiled.stderr) == (0, "")
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench")], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    # y leaves x for 0 at time zero, after the fall delay
    changes = [(level, float(time)) for level, time in re.findall(r"^y (\S) at (\S+)$", done.stdout, re.M)]
    rise, fall = round(middle(arc["cell_rise"]), 3), round(middle(arc["cell_fall"]), 3)
    assert [level for level, _ in changes] == ["0", "1", "0"]
    assert [time for _, time in changes] == pytest.approx([fall, 10 + rise, 20 + fall], abs=1e-3)


def assert_fails(capsys, tmp_path, lib, folder, *names):
    code, error = run(capsys, "--lib", lib, "--out", tmp_path / "verilog", "--models", folder)
    assert code == 1
    lines = error.strip().splitlines()
    assert len(lines) == 1, error
    assert lines[0].startswith("irtile.views.verilog: ")
    for name in names:
        assert str(name) in lines[0]
    assert files(tmp_path / "verilog") == []


def test_model_without_a_liberty_cell_is_named_and_gets_no_view(tmp_path, capsys):
    lib = library(tmp_path, CASES / "made_up_two_senses")
    folder = models(tmp_path, "inv_2", "tie")
    code = verilog.main(["--lib", str(lib), "--out", str(tmp_path / "verilog"), "--models", str(folder)])
    out = capsys.readouterr().out
    assert code == 0
    assert files(tmp_path / "verilog") == [Path("inv_2.v")]
    assert f"no Verilog view for tie: {lib} has no such cell yet" in out



def test_missing_liberty_stops_the_writer(tmp_path, capsys):
    assert_fails(capsys, tmp_path, tmp_path / "missing.lib", MODELS, tmp_path / "missing.lib", "missing")


def test_model_of_another_module_stops_the_writer(tmp_path, capsys):
    lib = library(tmp_path, CASES / "made_up")
    folder = models(tmp_path, "inv_2")
    (folder / "tie.v").write_text((MODELS / "inv_2.v").read_text())
    assert_fails(capsys, tmp_path, lib, folder, folder / "tie.v", "module tie")


def first_values_row(text):
    return re.search(r'values \( \\\n\s+"', text).end()


@pytest.mark.parametrize("change, names", [
    (lambda text: re.sub(r'(values \( \\\n\s+")[-0-9.]+, ', r"\1", text, count=1), ["7 rows of 6 and 7 values"]),
    (lambda text: re.sub(r'(values \( \\\n\s+")[-0-9.]+', r"\1fast", text, count=1), ["'fast, "]),
    (lambda text: re.sub(r'(values \( \\\n\s+"[^"]*)"', r'\1, 0.1"', text, count=1), ["7 rows of 7 and 8 values"]),
    (lambda text: re.sub(r'\n\s+index_2 \("[^"]*"\);', "", text, count=1), ["expected one index_2, read 0"]),
    (lambda text: re.sub(r'\n\s+values \( \\\n.*?\);', "", text, count=1, flags=re.S), ["expected one values, read 0"]),
    (lambda text: text.replace("cell_fall (", "cell_falls (", 1), ["cell_fall: expected one table, read 0"]),
    (lambda text: text[:first_values_row(text) - 1], ["the file ends inside a group"]),
    (lambda text: text[:first_values_row(text) + 30], ["cannot read '\"0.01605, "]),
    (lambda text: text.replace('"delay_7x7") {', '"delay_7x7") [', 1), ["cannot read '['"]),
    (lambda text: re.sub(r'(\n\s+related_pin : "A";)', r"\1\1", text, count=1), ["a second related_pin in timing"]),
], ids=["short row", "word in values", "long row", "no index_2", "no values", "no cell_fall", "cut short",
        "cut in a row", "bracket", "repeated attribute"])
def test_unreadable_table_stops_the_writer(tmp_path, capsys, change, names):
    lib = library(tmp_path, CASES / "made_up")
    start = lib.read_text().index('cell ("inv_2")')
    text = lib.read_text()
    lib.write_text(text[:start] + change(text[start:]))
    assert_fails(capsys, tmp_path, lib, models(tmp_path, "inv_2"), lib, *names)

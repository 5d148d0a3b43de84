import re
import shutil
import subprocess
from pathlib import Path

import pytest

from irtile.tiler import macro as tiler

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog_set"
VERILOG = ROOT / "verilog"
BLACKBOX = VERILOG / "blackbox"
MACROS = [("fa_fb_1", False, "rca8_fb"), ("fa_cfa_1", False, "rca8_cfa"), ("fa_fb_1", True, "rca8_fb_ci0")]
GENERATOR = "written by python -m irtile.tiler"
TIMING = "written by python -m irtile.tiler.timing"
FOLDERS = {".lef": ROOT / "lef", ".v": VERILOG, ".spice": ROOT / "spice"}

# (a, b, ci) that carry from bit 0 into bit 7
RIPPLES = {(0xFF, 0x01, 0), (0xFF, 0x01, 1), (0x01, 0xFF, 0), (0xFF, 0x00, 1), (0x00, 0xFF, 1), (0x55, 0xAA, 1),
           (0x7F, 0x81, 0)}


def without_timing(text):
    """The committed structural Verilog less the generator line, the time scale and the specify block that
    python -m irtile.tiler.timing adds."""
    lines = text.split("\n")
    assert lines[0] == f"// {TIMING}" and lines[1] == "`timescale 1ns / 1ps"
    start, end = lines.index("  specify"), lines.index("  endspecify")
    return "\n".join(lines[2:start - 1] + lines[end + 1:])


def compile_set(tmp_path, top, files):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    compiled = tmp_path / top
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), "-s", top, *map(str, files)],
                          capture_output=True, text=True, timeout=60)
    return compiled, done


def simulate(tmp_path, files):
    """[{field: text}] of each vector line that the bench prints."""
    compiled, done = compile_set(tmp_path, "bench", [CASES / "bench.v", *files])
    assert (done.returncode, done.stderr) == (0, "")
    ran = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert (ran.returncode, ran.stderr) == (0, "")
    lines = [dict(re.findall(r"(\S+)=(\S+)", line)) for line in ran.stdout.splitlines() if line.startswith("a=")]
    assert f"done {len(lines)}" in ran.stdout.splitlines()
    return lines


def expected(a, b, ci):
    bit = (a & 1) + (b & 1) + ci
    return {"rca8_fb": a + b + ci, "rca8_cfa": a + b + ci, "rca8_fb_ci0": a + b, "fa_fb_1": bit, "fa_cfa_1": bit,
            "inv_2": 1 - (a & 1), "tie": "10"}


def misses(lines):
    found = []
    for line in lines:
        a, b, ci = (int(line[name]) for name in ("a", "b", "ci"))
        for name, value in expected(a, b, ci).items():
            if line.get(name) != str(value):
                found.append(f"a={a} b={b} ci={ci}: {name} gave {line.get(name)}, Python {value}")
    return found


def ripples(a, b, ci):
    generated = a & b & 1 or ((a ^ b) & 1 and ci)
    return bool(generated) and (a ^ b) & 0xFE == 0xFE


def cell_models():
    return [path for path in sorted(VERILOG.glob("*.v")) if not (BLACKBOX / path.name).exists()]


# simulation of the whole set

def test_every_cell_and_macro_is_in_the_set():
    names = {path.stem for path in VERILOG.glob("*.v")}
    assert {"inv_2", "tie", "tap", "fill_1", "decap_6", "fa_fb_1", "fa_cfa_1", *(name for *_, name in MACROS)} <= names
    assert {path.stem for path in BLACKBOX.glob("*.v")} == {name for *_, name in MACROS}


def test_set_adds_as_python_does(tmp_path):
    lines = simulate(tmp_path, sorted(VERILOG.glob("*.v")))
    vectors = {(int(line["a"]), int(line["b"]), int(line["ci"])) for line in lines}
    assert len(lines) == 16
    assert RIPPLES <= vectors and all(ripples(*vector) for vector in RIPPLES)
    assert {(a & 1, b & 1, ci) for a, b, ci in vectors} == {(a, b, ci) for a in (0, 1) for b in (0, 1) for ci in (0, 1)}
    assert misses(lines) == []


def test_carry_that_skips_ci_is_caught(tmp_path):
    model = (VERILOG / "fa_fb_1.v").read_text()
    carry = "  assign CO = (A & B) | (A & CI) | (B & CI);"
    assert carry in model
    (tmp_path / "fa_fb_1.v").write_text(model.replace(carry, "  assign CO = A & B;"))
    files = [tmp_path / "fa_fb_1.v" if path.name == "fa_fb_1.v" else path for path in sorted(VERILOG.glob("*.v"))]
    found = misses(simulate(tmp_path, files))
    assert "a=255 b=1 ci=0: rca8_fb gave 252, Python 256" in found
    assert not any("rca8_cfa" in line for line in found)


# black boxes

def test_black_boxes_elaborate_with_the_cell_models(tmp_path):
    _, done = compile_set(tmp_path, "blackbox_top", [CASES / "blackbox_top.v", *sorted(BLACKBOX.glob("*.v")),
                                                     *cell_models()])
    assert (done.returncode, done.stderr) == (0, "")


def test_set_short_of_a_black_box_fails_to_elaborate(tmp_path):
    files = [path for path in BLACKBOX.glob("*.v") if path.stem != "rca8_cfa"]
    _, done = compile_set(tmp_path, "blackbox_top", [CASES / "blackbox_top.v", *files, *cell_models()])
    assert done.returncode != 0 and "rca8_cfa" in done.stderr


@pytest.mark.parametrize("name", [name for *_, name in MACROS])
def test_black_box_holds_its_ports_and_no_instance(name):
    text = (BLACKBOX / f"{name}.v").read_text()
    body = text.split("(* blackbox *)\n", 1)[1]
    module, *declarations, end = [line for line in body.splitlines() if line.strip()]
    assert module.startswith(f"module {name} (") and end == "endmodule"
    assert all(re.fullmatch(r"  (input|output|inout) (\[\d+:0\] )?\w+;", line) for line in declarations)
    structural = (VERILOG / f"{name}.v").read_text().splitlines()
    start = structural.index(module)
    assert structural[start:start + 1 + len(declarations)] == [module, *declarations]


# committed views against a fresh 8-bit build

@pytest.mark.parametrize("adder, tie_low, name", MACROS, ids=[name for *_, name in MACROS])
def test_committed_views_are_the_built_ones(adder, tie_low, name):
    views = tiler.views(adder, 8, tie_low, generator=GENERATOR)
    text = {path: view for path, view in views.items() if path.suffix != ".gds"}
    assert sorted(map(str, text)) == sorted([f"{name}.lef", f"{name}.v", f"blackbox/{name}.v", f"{name}.spice"])
    for path, view in text.items():
        committed = FOLDERS[path.suffix] / path
        found = committed.read_text()
        if path == Path(f"{name}.v"):
            found, view = without_timing(found), view.split("\n", 1)[1]
        assert found == view, f"{committed} is not the built view"

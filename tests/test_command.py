import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from irtile import command, tech

ROOT = Path(__file__).resolve().parent.parent
UNCHECKED = "-dac_override,-dac_read_search"


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", tech.KIT)


def run(capsys, *arguments):
    code = command.main(["macro", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def assert_refused(capsys, out, *arguments):
    """Runs the command, expects status 1, one line on stderr and no file in out, and gives that line."""
    code, _, error = run(capsys, *arguments, "--out", out)
    lines = error.strip().splitlines()
    assert code == 1
    assert len(lines) == 1, error
    assert lines[0].startswith("irtile macro: ")
    assert files(out) == []
    return lines[0]


def views(name, *models):
    """The views of a macro and the function models of the cells that its Verilog instantiates, sorted."""
    return sorted([Path(f"{name}.{suffix}") for suffix in ("gds", "lef", "spice", "v")] + [Path("blackbox") / f"{name}.v"]
                  + [Path(f"{cell}.v") for cell in models])


def test_macro_writes_its_views(tmp_path, capsys):
    code, output, error = run(capsys, "--adder", "fa_fb_1", "--bits", 8, "--out", tmp_path)
    assert (code, error) == (0, "")
    assert files(tmp_path) == views("rca8_fb", "fa_fb_1", "tap")
    assert sorted(output.splitlines()) == sorted(f"wrote {tmp_path / path}" for path in views("rca8_fb", "fa_fb_1", "tap"))
    assert [cell.name for cell in gdstk.read_gds(tmp_path / "rca8_fb.gds").top_level()] == ["rca8_fb"]
    text = (tmp_path / "rca8_fb.lef").read_text()
    assert re.search(r"^MACRO rca8_fb$", text, re.M)
    assert re.search(r"^\s*PIN CI$", text, re.M)


def test_mirror_adder_macro_takes_its_own_name(tmp_path, capsys):
    code, _, error = run(capsys, "--adder", "fa_cfa_1", "--bits", 8, "--out", tmp_path)
    assert (code, error) == (0, "")
    assert files(tmp_path) == views("rca8_cfa", "fa_cfa_1", "tap")


def test_tied_carry_in_leaves_out_the_ci_pin(tmp_path, capsys):
    code, _, error = run(capsys, "--adder", "fa_fb_1", "--bits", 8, "--tie-ci-low", "--out", tmp_path)
    assert (code, error) == (0, "")
    assert files(tmp_path) == views("rca8_fb_ci0", "fa_fb_1", "tap", "tie")
    text = (tmp_path / "rca8_fb_ci0.lef").read_text()
    assert re.search(r"^MACRO rca8_fb_ci0$", text, re.M)
    assert not re.search(r"^\s*PIN CI$", text, re.M)


def test_edge_pins_keep_the_channel_form(tmp_path, capsys):
    code, _, error = run(capsys, "--adder", "fa_fb_1", "--bits", 8, "--pins", "edge", "--out", tmp_path)
    assert (code, error) == (0, "")
    assert files(tmp_path) == views("rca8_fb_edge", "fa_fb_1", "tap")
    text = (tmp_path / "rca8_fb_edge.lef").read_text()
    assert re.search(r"^  SIZE 64.320 BY 7.770 ;$", text, re.M)
    assert "rca8_fb_edge_channel" in [cell.name for cell in gdstk.read_gds(tmp_path / "rca8_fb_edge.gds").cells]


def test_unknown_pin_form_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run(capsys, "--adder", "fa_fb_1", "--bits", 8, "--pins", "top", "--out", tmp_path)
    assert files(tmp_path) == []


def test_command_runs_from_another_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "irtile.command", "macro", "--adder", "fa_fb_1", "--bits", "2",
                           "--out", "views"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), PDK=tech.KIT))
    assert (done.returncode, done.stderr) == (0, "")
    assert files(tmp_path / "views") == views("rca2_fb", "fa_fb_1", "tap")


def test_unknown_adder_is_refused(tmp_path, capsys):
    assert "nand2" in assert_refused(capsys, tmp_path / "views", "--adder", "nand2", "--bits", 8)


@pytest.mark.parametrize("count", ["0", "-1"])
def test_bit_count_below_one_is_refused(tmp_path, capsys, count):
    line = assert_refused(capsys, tmp_path / "views", "--adder", "fa_fb_1", "--bits", count)
    assert line == f"irtile macro: --bits must be 1 or more, not {count}"


@pytest.mark.parametrize("count", ["2.5", "eight"])
def test_bit_count_that_is_no_whole_number_is_refused(tmp_path, capsys, count):
    line = assert_refused(capsys, tmp_path / "views", "--adder", "fa_fb_1", "--bits", count)
    assert line == f"irtile macro: --bits must be a whole number, not '{count}'"


# fa_hb_1 and fa_fb_2 are adders of the plan that have no layout generator yet
@pytest.mark.parametrize("adder", ["fa_hb_1", "fa_fb_2"])
def test_adder_without_a_layout_is_refused(tmp_path, capsys, adder):
    line = assert_refused(capsys, tmp_path / "views", "--adder", adder, "--bits", 8)
    assert adder in line
    assert "layout" in line.lower()


def test_output_under_a_plain_file_is_refused(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.write_text("")
    out = plain / "views"
    line = assert_refused(capsys, out, "--adder", "fa_fb_1", "--bits", 2)
    assert line == f"irtile macro: cannot write the views into {out}: Not a directory"
    assert plain.read_text() == ""


def test_output_that_is_a_plain_file_is_refused(tmp_path, capsys):
    plain = tmp_path / "plain"
    plain.write_text("")
    code, _, error = run(capsys, "--adder", "fa_fb_1", "--bits", 2, "--out", plain)
    assert (code, error) == (1, f"irtile macro: cannot write the views into {plain}: Not a directory\n")
    assert files(tmp_path) == [Path("plain")]
    assert plain.read_text() == ""


# Root writes into a folder of mode 555 all the same, so as root the command runs without the capability that
# lets it. A machine without setpriv cannot run the case as root, and says so among the skips.
def test_read_only_output_folder_is_refused(tmp_path):
    out = tmp_path / "views"
    out.mkdir()
    out.chmod(0o555)
    prefix = []
    if os.geteuid() == 0:
        if shutil.which("setpriv") is None:
            pytest.skip("running as root without setpriv, so no folder is read-only to the command")
        prefix = ["setpriv", f"--bounding-set={UNCHECKED}", f"--inh-caps={UNCHECKED}", "--"]
    try:
        done = subprocess.run([*prefix, sys.executable, "-m", "irtile.command", "macro", "--adder", "fa_fb_1",
                               "--bits", "2", "--out", str(out)], cwd=tmp_path, capture_output=True, text=True,
                              timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT), PDK=tech.KIT))
    finally:
        out.chmod(0o755)
    assert done.returncode == 1, done.stderr
    assert done.stderr == f"irtile macro: cannot write the views into {out}: Permission denied\n"
    assert files(out) == []


def test_failed_write_leaves_no_view(tmp_path, capsys, monkeypatch):
    class Full:
        def write_gds(self, path):
            Path(path).write_bytes(b"half")
            raise OSError(28, "No space left on device")

    monkeypatch.setattr(command.macro, "views", lambda adder, bits, tie_low=False, models=False, pins="stack": {
        Path("rca2_fb.lef"): "MACRO rca2_fb\n", Path("rca2_fb.gds"): Full(), Path("rca2_fb.v"): "module rca2_fb;\n"})
    line = assert_refused(capsys, tmp_path, "--adder", "fa_fb_1", "--bits", 2)
    assert line == f"irtile macro: cannot write the views into {tmp_path}: No space left on device"


@pytest.mark.parametrize("arguments", [["--bits", "8"], ["--adder", "fa_fb_1", "--bits", "8", "--carry", "1"]],
                         ids=["no adder", "unknown option"])
def test_usage_error_keeps_the_argparse_status(tmp_path, capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        command.main(["macro", *arguments, "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert files(tmp_path) == []


def test_written_verilog_compiles_as_one_set(tmp_path, capsys):
    code, _, _ = run(capsys, "--adder", "fa_fb_1", "--bits", 2, "--tie-ci-low", "--out", tmp_path)
    assert code == 0
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "macro.vvp"), "-s", "rca2_fb_ci0",
                           *sorted(map(str, tmp_path.glob("*.v")))], capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stderr) == (0, "")

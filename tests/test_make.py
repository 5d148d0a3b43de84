import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = "build/venv/bin/python"
INSTALLED = "touch build/venv/installed"


def readme_targets():
    """The targets of the README's Use table, "" standing for plain make."""
    section = ROOT.joinpath("README.md").read_text().split("\n## Use\n")[1].split("\n## ")[0]
    return [target.strip() for target in re.findall(r"^\| `make( [\w-]+)?` \|", section, re.M)]


def fresh(tmp_path):
    """The Makefile and pyproject.toml in a folder with no build/, as in a fresh clone."""
    folder = tmp_path / "clone"
    folder.mkdir()
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder)
    return folder


def environment(**changes):
    # a make that runs these tests must not pass its own flags to the make under test
    kept = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    kept.update(changes)
    return {name: value for name, value in kept.items() if value is not None}


def make(folder, *arguments, **changes):
    return subprocess.run(["make", *arguments], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=environment(**changes))


def planned(folder, target, kit):
    done = make(folder, "-n", *([target] if target else []), PDK_ROOT=str(kit))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def uses_before_install(folder, target, kit):
    """The lines of make -n TARGET that run the venv's Python before the venv is installed."""
    lines = planned(folder, target, kit)
    uses = [index for index, line in enumerate(lines) if PYTHON in line and " -m pip install " not in line]
    assert uses, f"make -n {target} runs no {PYTHON}, so the order cannot be judged"
    installed = next((index for index, line in enumerate(lines) if line.strip() == INSTALLED), len(lines))
    return [lines[index] for index in uses if index < installed]


@pytest.fixture
def kit(tmp_path):
    root = tmp_path / "pdk"
    (root / "sky130A").mkdir(parents=True)
    return root


def test_readme_lists_the_targets():
    assert readme_targets() == ["", "test", "views", "lef", "regression", "study", "bench-char", "channels", "bench-router", "macros", "bench-tiler"]


@pytest.mark.parametrize("target", readme_targets(), ids=lambda target: target or "all")
def test_readme_target_installs_the_python_dependencies_first(tmp_path, kit, target):
    assert uses_before_install(fresh(tmp_path), target, kit) == []


def simulations_before_extraction(folder, target, kit):
    lines = planned(folder, target, kit)
    extracted = next((index for index, line in enumerate(lines) if "signoff extract signoff/irtile.toml $(" in line),
                     len(lines))
    return [line for line in lines[:extracted] if " -m irtile.characterise" in line]


# the characteriser, the regression and the benchmark read the netlists that signoff extract writes
@pytest.mark.parametrize("target", readme_targets(), ids=lambda target: target or "all")
def test_readme_target_extracts_before_it_simulates(tmp_path, kit, target):
    assert simulations_before_extraction(fresh(tmp_path), target, kit) == []


def broken(tmp_path, rule, replacement):
    """A fresh copy whose Makefile has one rule line replaced."""
    folder = fresh(tmp_path)
    text = (folder / "Makefile").read_text()
    assert f"\n{rule}\n" in text
    (folder / "Makefile").write_text(text.replace(f"\n{rule}\n", f"\n{replacement}\n"))
    return folder


def test_simulation_before_extraction_is_caught(tmp_path, kit):
    folder = broken(tmp_path, "regression: kit deps extract", "regression: kit deps")
    found = simulations_before_extraction(folder, "regression", kit)
    assert len(found) == 1 and re.search(rf"{PYTHON} -m irtile\.characterise\.regression\b", found[0])


def test_target_without_the_dependencies_is_caught(tmp_path, kit):
    folder = broken(tmp_path, "cells: deps", "cells:")
    found = uses_before_install(folder, "lef", kit)
    assert len(found) == 1 and re.search(rf"{PYTHON} -m irtile\.build\b", found[0])


@pytest.mark.parametrize("target", ["", "test", "views", "regression", "study", "bench-char"],
                         ids=lambda target: target or "all")
@pytest.mark.parametrize("root, message", [
    (None, "PDK_ROOT is not set, so the sky130A kit cannot be found"),
    ("", "PDK_ROOT is not set, so the sky130A kit cannot be found"),
    ("empty", "PDK_ROOT is {root}, which holds no sky130A"),
], ids=["unset", "blank", "no sky130A"])
def test_missing_kit_stops_make_before_anything_is_built(tmp_path, target, root, message):
    folder = fresh(tmp_path)
    if root == "empty":
        root = tmp_path / "pdk"
        root.mkdir()
    done = make(folder, *([target] if target else []), PDK_ROOT=None if root is None else str(root))
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.fullmatch(rf"Makefile:\d+: \*\*\* {re.escape(message.format(root=root))}\.  Stop\.\n", done.stderr)
    assert sorted(path.name for path in folder.iterdir()) == ["Makefile", "pyproject.toml"]

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from irtile import tech

ROOT = Path(__file__).resolve().parent.parent
LEFTOVERS = ("build/lib", "irtile.egg-info")


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """The package as pip installs it, built from a copy so that setuptools writes nothing into the checkout."""
    source = tmp_path_factory.mktemp("source")
    shutil.copy(ROOT / "pyproject.toml", source)
    for folder in ("irtile", "cells"):
        shutil.copytree(ROOT / folder, source / folder, ignore=shutil.ignore_patterns("__pycache__"))
    target = tmp_path_factory.mktemp("installed")
    before = [(ROOT / name).exists() for name in LEFTOVERS]

    done = subprocess.run([sys.executable, "-m", "pip", "install", "--no-deps", "--no-build-isolation", "--no-index",
                           "--disable-pip-version-check", "--quiet", "--target", str(target), str(source)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert [(ROOT / name).exists() for name in LEFTOVERS] == before
    return target


def environment(target):
    return dict(os.environ, PYTHONPATH=str(target), PDK=tech.KIT)


def test_installed_package_holds_the_cell_views(installed):
    expected = sorted(path.name for suffix in ("spice", "v") for path in (ROOT / "cells").glob(f"*.{suffix}"))
    copies = installed / "irtile" / "cellviews"
    assert "fa_fb_1.spice" in expected and "fa_fb_1.v" in expected
    assert sorted(path.name for path in copies.iterdir() if path.suffix in (".spice", ".v")) == expected
    for name in expected:
        assert (copies / name).read_text() == (ROOT / "cells" / name).read_text()


# pyproject.toml lists its packages, so a new one that is not listed would be left out of the install
def test_installed_package_holds_every_module(installed):
    expected = sorted(path.relative_to(ROOT) for path in (ROOT / "irtile").rglob("*.py")
                      if "__pycache__" not in path.parts)
    assert sorted(path.relative_to(installed) for path in (installed / "irtile").rglob("*.py")
                  if "__pycache__" not in path.parts) == expected


def test_installed_package_reads_its_own_schematics(installed, tmp_path):
    done = subprocess.run([sys.executable, "-c", "from irtile import schematic; print(schematic.CELLS); "
                           "print(len(schematic.read('fa_fb_1').devices))"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60, env=environment(installed))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [str(installed / "irtile" / "cellviews"), "24"]


def test_installed_command_writes_a_macro(installed, tmp_path):
    out = tmp_path / "out"
    done = subprocess.run([str(installed / "bin" / "irtile"), "macro", "--adder", "fa_fb_1", "--bits", "2",
                           "--out", str(out)], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=environment(installed))
    assert (done.returncode, done.stderr) == (0, "")
    assert sorted(path.name for path in out.iterdir()) == ["blackbox", "fa_fb_1.v", "rca2_fb.gds", "rca2_fb.lef",
                                                           "rca2_fb.spice", "rca2_fb.v", "tap.v"]
    assert [path.name for path in (out / "blackbox").iterdir()] == ["rca2_fb.v"]
    assert re.search(r"^MACRO rca2_fb$", (out / "rca2_fb.lef").read_text(), re.M)
    spice = (out / "rca2_fb.spice").read_text()
    assert re.search(r"^\.subckt fa_fb_1\b|^x\S*\s.*\bfa_fb_1\b", spice, re.M | re.I), spice

import re
import shutil
from pathlib import Path

import pytest

from lef_reader import Garbled, read_lef

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef"
SPICE = ROOT / "spice"
MACROS = sorted(LEF.glob("rca*.lef"))
SUPPLIES = ("VPWR", "VGND")
FIGURE = re.compile(r"(ANTENNAGATEAREA|ANTENNADIFFAREA) (\d+\.\d{4}) ;")


def read_schematic(path, name):
    """The macro's ports, the ports of every subcircuit in the file, and [(instance, cell, nets)] of the macro."""
    ports, instances, inside = {}, [], False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports[words[1]] = words[2:]
            inside = words[1] == name
        elif words[:2] == [".ends", name]:
            inside = False
        elif inside:
            if not words[0].lower().startswith("x") or len(words) < 3:
                raise Garbled(f"{Path(path).name}:{number}: {line.strip()!r} is no instance")
            instances.append((words[0], words[-1], words[1:-1]))
    if name not in ports or not instances:
        raise Garbled(f"{Path(path).name}: no subcircuit {name} with instances")
    return ports, instances


def recomputed(name, spice=SPICE, cells=LEF):
    """{macro pin: {keyword: figure}}: the cell pins' figures on each pin's net, added up."""
    ports, instances = read_schematic(spice / f"{name}.spice", name)
    found = {port: {} for port in ports[name] if port not in SUPPLIES}
    for instance, cell, nets in instances:
        if cell not in ports or len(nets) != len(ports[cell]):
            raise Garbled(f"{name}: {instance} gives {len(nets)} nets to {cell}, whose ports are {ports.get(cell)}")
        figures = read_lef(cells / f"{cell}.lef")[cell].fields
        for pin, net in zip(ports[cell], nets):
            if net not in found:
                continue
            for keyword, value in figures[pin].items():
                if keyword.startswith("ANTENNA"):
                    found[net][keyword] = found[net].get(keyword, 0.0) + float(value)
    return {port: {keyword: f"{area:.4f}" for keyword, area in figures.items()} for port, figures in found.items()}


def written(path):
    """{signal pin: {keyword: figure as written}} of a macro LEF, each figure of 4 decimals."""
    (macro,) = read_lef(path).values()
    found = {}
    for pin, fields in macro.fields.items():
        if fields.get("USE") != "SIGNAL":
            continue
        found[pin] = {keyword: value for keyword, value in fields.items() if keyword.startswith("ANTENNA")}
        for keyword, value in found[pin].items():
            if not FIGURE.fullmatch(f"{keyword} {value} ;"):
                raise Garbled(f"{Path(path).name}: {keyword} {value} of pin {pin} is no antenna figure of 4 decimals")
    return found


def mismatches(path, spice=SPICE):
    """Lines naming each macro pin whose LEF figures differ from the recomputed ones."""
    wanted, found = recomputed(Path(path).stem, spice), written(path)
    return [f"{pin}: LEF {found.get(pin)}, cells {wanted.get(pin)}" for pin in sorted(set(wanted) | set(found))
            if wanted.get(pin) != found.get(pin)]


def signal_pins(bits, carry_in):
    buses = [f"{bus}[{bit}]" for bus in "AB" for bit in range(bits)]
    return set(buses + (["CI"] if carry_in else []) + [f"S[{bit}]" for bit in range(bits)] + ["CO"])


def edited(tmp_path, pin, old, new):
    text = (LEF / "rca8_fb.lef").read_text()
    start = text.index(f"  PIN {pin}\n")
    end = text.index(f"  END {pin}\n", start)
    block = text[start:end]
    assert old in block
    path = tmp_path / "rca8_fb.lef"
    path.write_text(text[:start] + block.replace(old, new) + text[end:])
    return path


# committed views

def test_every_macro_has_a_lef():
    assert {"rca8_fb", "rca8_cfa", "rca8_fb_ci0"} <= {path.stem for path in MACROS}


@pytest.mark.parametrize("path", MACROS, ids=lambda path: path.stem)
def test_every_signal_pin_of_bits_0_to_7_is_covered(path):
    ports, _ = read_schematic(SPICE / f"{path.stem}.spice", path.stem)
    wanted = signal_pins(8, not path.stem.endswith("_ci0"))
    assert set(written(path)) == wanted
    assert {port for port in ports[path.stem] if port not in SUPPLIES} == wanted


@pytest.mark.parametrize("path", MACROS, ids=lambda path: path.stem)
def test_lef_figures_are_the_cells_figures_on_each_net(path):
    assert mismatches(path) == []


@pytest.mark.parametrize("path", MACROS, ids=lambda path: path.stem)
def test_every_signal_pin_carries_a_figure(path):
    assert all(written(path).values())


# cases

def test_halved_gate_area_is_caught(tmp_path):
    path = edited(tmp_path, "A[5]", "ANTENNAGATEAREA 0.5670 ;", "ANTENNAGATEAREA 0.2835 ;")
    assert mismatches(path) == ["A[5]: LEF {'ANTENNAGATEAREA': '0.2835'}, cells {'ANTENNAGATEAREA': '0.5670'}"]


def test_diff_area_on_an_input_is_caught(tmp_path):
    path = edited(tmp_path, "B[3]", "ANTENNAGATEAREA 0.5670 ;\n",
                  "ANTENNAGATEAREA 0.5670 ;\n    ANTENNADIFFAREA 0.3604 ;\n")
    assert mismatches(path) == ["B[3]: LEF {'ANTENNAGATEAREA': '0.5670', 'ANTENNADIFFAREA': '0.3604'}, "
                                "cells {'ANTENNAGATEAREA': '0.5670'}"]


def test_missing_figure_is_caught(tmp_path):
    path = edited(tmp_path, "S[7]", "    ANTENNADIFFAREA 0.3604 ;\n", "")
    assert mismatches(path) == ["S[7]: LEF {}, cells {'ANTENNADIFFAREA': '0.3604'}"]


def test_figure_off_in_the_fourth_decimal_is_caught(tmp_path):
    path = edited(tmp_path, "CO", "ANTENNADIFFAREA 0.3869 ;", "ANTENNADIFFAREA 0.3870 ;")
    assert [line.split(":")[0] for line in mismatches(path)] == ["CO"]


def test_figure_of_three_decimals_fails_the_reader(tmp_path):
    path = edited(tmp_path, "CI", "ANTENNAGATEAREA 0.3465 ;", "ANTENNAGATEAREA 0.347 ;")
    with pytest.raises(Garbled, match="no antenna figure of 4 decimals"):
        written(path)


def test_instance_short_of_a_net_fails(tmp_path):
    text = (SPICE / "rca8_fb.spice").read_text()
    line = "xslice3 A[3] B[3] carry[3] S[3] carry[4] VPWR VGND VPWR VGND fa_fb_1"
    assert line in text
    (tmp_path / "rca8_fb.spice").write_text(text.replace(line, line.replace(" carry[3]", "")))
    with pytest.raises(Garbled, match="xslice3 gives 8 nets to fa_fb_1"):
        mismatches(LEF / "rca8_fb.lef", tmp_path)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatches(LEF / "rca8_fb.lef", tmp_path)


def test_missing_cell_lef_fails(tmp_path):
    shutil.copy(LEF / "tap.lef", tmp_path)
    with pytest.raises(FileNotFoundError):
        recomputed("rca8_fb", SPICE, tmp_path)

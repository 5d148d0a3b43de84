import ast
import dataclasses
import functools
import operator
import re

import pytest

from irtile import schematic, tech
from irtile.characterise import library, session

CORNER = "tt_025C_1v80"
LIBRARY = "sky130.lib.spice"
PARAMETERS = ["continuous/parameters_fet_tt.spice", "continuous/models_global.spice"]
TRANSISTORS = "continuous/models_fet.spice"
VACUUM_PERMITTIVITY = 8.8541878128e-12

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
CARD = ["epsrox", "toxe", "cgso", "cgdo", "cf", "cjs", "pbs", "mjs", "cjsws", "pbsws", "mjsws", "cjswgs", "pbswgs",
        "mjswgs"]
SIZES = {"w", "l", "ad", "pd", "as", "ps"}

SUPPLY_BRANCH = re.compile(r"^\s*vdd#branch\s+(\S+)\s*$", re.M)
NODES = {"A": "a", "Y": "y", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

# On the rising output A falls and Y rises, and the supply feeds every node that the pfets join to VPWR.
FED = {"VPWR", "VPB", "Y"}
BEFORE = {"A": 1, "Y": 0, "VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
AFTER = dict(BEFORE, A=0, Y=1)


class CrossCheckError(Exception):
    pass


@dataclasses.dataclass
class Finger:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict


def kit_file(name):
    """A file beside the combined models that the characteriser loads."""
    try:
        path = session.models().parent / name
    except session.SessionError as error:
        raise CrossCheckError(str(error)) from None
    if not path.is_file():
        raise CrossCheckError(f"{path}: missing from the kit")
    return path


@functools.cache
def statements(path):
    """Each statement of a SPICE file, continuation lines joined and comment lines dropped."""
    found = []
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1] += " " + text[1:]
        else:
            found.append(text)
    return tuple(found)


@functools.cache
def parameters():
    """Every .param of the kit's tt section, by lower-case name, with the file that sets it."""
    path = kit_file(LIBRARY)
    lines = statements(path)
    try:
        sources = [(path, lines[lines.index(".lib tt") + 1:lines.index(".endl tt")])]
    except ValueError:
        raise CrossCheckError(f"{path}: no '.lib tt' ... '.endl tt' section") from None
    sources += [(one, statements(one)) for one in map(kit_file, PARAMETERS)]
    found = {}
    for source, texts in sources:
        for text in texts:
            if text.lower().startswith(".param"):
                found.update((name.lower(), (value, source)) for name, value in ASSIGNMENT.findall(text[6:]))
    return found


def evaluate(text, path):
    try:
        tree = ast.parse(text.strip("{}'").strip(), mode="eval")
    except SyntaxError:
        raise CrossCheckError(f"{path}: cannot read the expression {text!r}") from None
    return _value(tree.body, text, path)


def _value(node, text, path):
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return float(node.value)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _value(node.operand, text, path)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_value(node.left, text, path), _value(node.right, text, path))
    if isinstance(node, ast.Name):
        if node.id.lower() not in parameters():
            raise CrossCheckError(f"{path}: {text!r} uses {node.id}, which the kit's tt section does not set")
        return evaluate(*parameters()[node.id.lower()])
    raise CrossCheckError(f"{path}: cannot evaluate {text!r}")


def _holds(values, letter, size, path, name):
    try:
        low, high = float(values[f"{letter}min"]), float(values[f"{letter}max"])
    except (KeyError, ValueError):
        raise CrossCheckError(f"{path}: model {name} has no readable {letter}min and {letter}max") from None
    # Bins meet at their edges, so both limits move down by the same hair and a size on an edge keeps one bin.
    return low * (1 - 1e-9) <= size * 1e-6 < high * (1 - 1e-9)


def model_name(device):
    path = kit_file(TRANSISTORS)
    lines = statements(path)
    for index, text in enumerate(lines):
        words = text.split()
        if words[0].lower() == ".subckt" and words[1:2] == [device]:
            mosfet = next((one.split() for one in lines[index + 1:] if one[0] in "mM" or one.startswith(".ends")), [])
            if len(mosfet) < 6 or mosfet[0][0] not in "mM":
                raise CrossCheckError(f"{path}: the subcircuit {device} holds no transistor line")
            return mosfet[5]
    raise CrossCheckError(f"{path}: no subcircuit {device}")


def model_card(device, width, length):
    """The tt values of the model bin that holds one finger of the given width and length, in um."""
    path, model = kit_file(TRANSISTORS), model_name(device)
    bins = []
    for text in statements(path):
        words = text.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower().startswith(model.lower() + "."):
            values = {name.lower(): value for name, value in ASSIGNMENT.findall(" ".join(words[3:]))}
            if _holds(values, "l", length, path, words[1]) and _holds(values, "w", width, path, words[1]):
                bins.append((words[1], values))
    if len(bins) != 1:
        raise CrossCheckError(f"{path}: {len(bins)} bins of {model} hold W = {width:g} um and L = {length:g} um, "
                              f"not one")
    name, values = bins[0]
    missing = [key for key in CARD if key not in values]
    if missing:
        raise CrossCheckError(f"{path}: model {name} sets no {missing[0]}")
    return {key: evaluate(values[key], path) for key in CARD}


def oxide(card):
    """Gate oxide capacitance per area, in F/m2."""
    return card["epsrox"] * VACUUM_PERMITTIVITY / card["toxe"]


def read_extracted(path):
    fingers, capacitors = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        try:
            if words[0][0] in "Xx" and len(words) > 6 and words[5] in tech.DEVICES.values():
                sizes = {key.lower(): float(value) for key, value in (word.split("=") for word in words[6:])}
                if set(sizes) != SIZES:
                    raise ValueError
                fingers.append(Finger(*words[1:6], sizes))
            elif words[0][0] in "Cc" and len(words) == 4:
                capacitors.append((words[1], words[2], float(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise CrossCheckError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not fingers:
        raise CrossCheckError(f"{path}: no transistor")
    return fingers, capacitors


def swing(fed, other, vdd):
    """How far the voltage from a fed node to another node moves on the rising output."""
    return vdd * (AFTER[fed] - AFTER[other] - BEFORE[fed] + BEFORE[other])


def junction_charge(zero_bias, built_in, grading, reverse):
    """Charge that a graded junction takes from zero bias to the given reverse bias."""
    return zero_bias * built_in / (1 - grading) * ((1 + reverse / built_in) ** (1 - grading) - 1)


def wiring_charge(capacitors, vdd):
    charge = 0.0
    for first, second, farads in capacitors:
        if (first in FED) != (second in FED):
            fed, other = (first, second) if first in FED else (second, first)
            charge += farads * swing(fed, other, vdd)
    return charge


def pfet_charge(finger, card, vdd):
    """The whole channel and both gate edges of a pfet that turns on with its drain and source fed."""
    width, length = finger.sizes["w"] * 1e-6, finger.sizes["l"] * 1e-6
    charge = oxide(card) * width * length * vdd
    for side, net in (("s", finger.source), ("d", finger.drain)):
        charge += (card[f"cg{side}o"] + card["cf"]) * width * swing(net, finger.gate, vdd)
    return charge


def nfet_charge(finger, card, vdd):
    """The half channel, gate edge and junction on each fed side of an nfet that turns off."""
    width, length = finger.sizes["w"] * 1e-6, finger.sizes["l"] * 1e-6
    charge = 0.0
    for side, net in (("s", finger.source), ("d", finger.drain)):
        if net not in FED:
            continue
        area, perimeter = finger.sizes[f"a{side}"] * 1e-12, finger.sizes[f"p{side}"] * 1e-6
        charge += oxide(card) * width * length * vdd / 2
        charge += (card[f"cg{side}o"] + card["cf"]) * width * swing(net, finger.gate, vdd)
        # The kit's perimeters include the gate edge, which has a coefficient of its own.
        charge += junction_charge(card["cjs"] * area, card["pbs"], card["mjs"], vdd)
        charge += junction_charge(card["cjsws"] * (perimeter - width), card["pbsws"], card["mjsws"], vdd)
        charge += junction_charge(card["cjswgs"] * width, card["pbswgs"], card["mjswgs"], vdd)
    return charge


def rising_charge(fingers, capacitors, vdd):
    charge = wiring_charge(capacitors, vdd)
    for finger in fingers:
        card = model_card(finger.model, finger.sizes["w"], finger.sizes["l"])
        share = pfet_charge if finger.model == tech.DEVICES["pfet"] else nfet_charge
        charge += share(finger, card, vdd)
    return charge


def plain_leakage(netlist, corner, level, folder, plain_ngspice):
    """Leakage in watts with A held at a level, from a deck of its own at the kit's tt section."""
    unknown = [port for port in netlist.ports if port not in NODES]
    if unknown:
        raise CrossCheckError(f"{netlist.path}: port {unknown[0]} is none of {', '.join(NODES)}")
    text = plain_ngspice(folder, "leakage", "\n".join([
        "* written by tests/test_cross_checks.py",
        f'.lib "{kit_file(LIBRARY)}" tt',
        f'.include "{netlist.path}"',
        f".temp {corner.temp:g}",
        f"vdd vpwr 0 {corner.vdd:g}",
        f"va a 0 {level * corner.vdd:g}",
        f"x0 {' '.join(NODES[port] for port in netlist.ports)} {netlist.cell}",
        ".op",
        ".end",
        "",
    ]))
    log = folder / "leakage.log"
    found = SUPPLY_BRANCH.findall(text)
    if len(found) != 1:
        raise CrossCheckError(f"{log}: {len(found)} lines give the current of vdd, not one")
    try:
        return -float(found[0]) * corner.vdd
    except ValueError:
        raise CrossCheckError(f"{log}: cannot read the current of vdd from {found[0]!r}") from None


@pytest.fixture(scope="module")
def characterised(extracted, tmp_path_factory):
    """inv_2 at the tt corner, in one session, and the figures that the Liberty writer reads."""
    cell = library.load_cell("inv_2", extracted, schematic.CELLS)
    corner = next((one for one in library.corners() if one.name == CORNER), None)
    if corner is None:
        raise CrossCheckError(f"{library.LIMITS}: no corner {CORNER}")
    measured = library.run_all(cell.jobs(corner), tmp_path_factory.mktemp("sessions"), workers=1)
    return cell, corner, library.tables(cell, corner, measured)


def test_input_capacitance_against_the_gate_oxide(characterised):
    _, _, figures = characterised
    gates = [one for one in schematic.read("inv_2").devices if one.gate == "A"]
    assert gates, "no device of cells/inv_2.spice has its gate on A"
    # The hand figure is the oxide under the gates alone. It leaves out the overlap and fringe capacitance at the
    # gate edges, the Miller charge of the gate-drain overlap, which sees twice the swing, and the wiring on A, and
    # it counts every channel as inverted over the whole swing although each device turns on only past its threshold.
    hand = sum(oxide(model_card(one.model, one.width, one.length)) * one.width * one.length * 1e-12 for one in gates)
    measured = figures["capacitance_pf"]["A"]
    assert sorted(measured) == ["fall", "rise"]
    for edge, picofarads in measured.items():
        # What is left out adds about half the oxide figure and the thresholds take back up to a third of it, so
        # the measured capacitance lies within 0.65 and 1.6 times the hand figure, and half or double falls outside.
        ratio = picofarads * 1e-12 / hand
        assert 0.65 < ratio < 1.6, (f"A {edge}: {picofarads * 1e3:.4g} fF measured, {hand * 1e15:.4g} fF from the "
                                    f"gate oxide, ratio {ratio:.3f}")


def test_leakage_against_a_plain_operating_point(characterised, tmp_path, plain_ngspice):
    cell, corner, figures = characterised
    measured = {one["state"]["A"]: one["value"] * 1e-9 for one in figures["leakage_nw"]}
    assert sorted(measured) == [0, 1]
    # A high leaves the pfet_01v8 fingers off, and they leak far more than the off nfet_01v8_lvt fingers of A low.
    plain = plain_leakage(cell.netlist, corner, 1, tmp_path, plain_ngspice)
    # Both decks load the same models and differ only in how they reach tt, so a gap past 2 % is a fault.
    assert abs(measured[1] / plain - 1) < 0.02, (f"A=1: {measured[1] * 1e9:.5g} nW characterised, "
                                                 f"{plain * 1e9:.5g} nW from the plain deck")
    # the other state lies so far off that swapped states cannot pass
    assert abs(measured[0] / plain - 1) > 0.2, (f"A=0: {measured[0] * 1e9:.5g} nW characterised lies within 20 % of "
                                                f"the {plain * 1e9:.5g} nW of A=1")


def test_rising_energy_against_the_charge_it_moves(characterised):
    cell, corner, figures = characterised
    arcs = [one for one in figures["arcs"] if (one["related"], one["pin"]) == ("A", "Y")]
    assert len(arcs) == 1
    # Take the rising output at the fastest slew into the largest load. The input has finished its swing before Y
    # moves, so hardly any current runs from rail to rail. On this edge the supply's charge is then what VPWR, VPB
    # and Y hold more after the edge than before, which is the wiring to the other nodes, the channel and gate
    # edges of the pfets and the half channel, gate edge and drain junction of the nfets. On the falling output the
    # pfet gates give back about as much charge as the pfet drains draw, so that edge would test a small difference.
    row = figures["slews_ns"].index(min(figures["slews_ns"]))
    column = figures["loads_pf"].index(max(figures["loads_pf"]))
    rising = arcs[0]["rise_power"][row][column] * 1e-12
    falling = arcs[0]["fall_power"][row][column] * 1e-12
    hand = corner.vdd * rising_charge(*read_extracted(cell.netlist.path), corner.vdd)
    # Counting the channels at full swing sets the hand figure high by the thresholds' share, a fifth to a third,
    # and the bias-dependent overlap and short-circuit charge it leaves out add a few percent. The measured energy
    # must therefore lie within 0.6 and 1.25 times the hand figure, which half, double and the falling edge miss.
    ratio = rising / hand
    assert 0.6 < ratio < 1.25, (f"rise_power {rising * 1e15:.4g} fJ measured, {hand * 1e15:.4g} fJ by hand, "
                                f"ratio {ratio:.3f}")
    assert not 0.6 < falling / hand < 1.25, f"fall_power {falling * 1e15:.4g} fJ would pass for the rising edge"

import bisect
import math
import re
from pathlib import Path

import pytest

from irtile.characterise import session
from irtile.characterise.session import Corner
from irtile.study import ripple
from irtile.study.carry import KIT_CELL
from irtile.study.ripple import BITS, CHAIN, EDGES, TIED, Case, Measured, RippleError, Subject
from irtile.tiler import macro as tiler
from irtile.tiler import timing
from irtile.tiler.timing import GRID
from irtile.views import verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "ripple"
LIBRARY = ROOT / "lib" / "irtile__tt_025C_1v80.lib"
TT = Corner("tt_025C_1v80", "tt", 25.0, 1.8)
SS = Corner("ss_100C_1v60", "ss", 100.0, 1.6)
MACROS = [("fa_fb_1", False, "rca8_fb"), ("fa_cfa_1", False, "rca8_cfa"), ("fa_fb_1", True, "rca8_fb_ci0")]

# OpenSTA's CI to CO figure against the hand sum of the eight arcs
TOLERANCE = 0.01


def case(subject="rca8_fb", pattern="A=0xFF B=0x00", direction="rise"):
    return next(one for one in ripple.cases()
                if (one.subject, one.pattern, one.direction) == (subject, pattern, direction))


def total(one, level):
    """What Python makes of the case's sum with the switched pin at level."""
    if one.pin == "CI":
        return one.a + one.b + level
    return one.a + (one.b & ~1 | level)


def python_edge(one, output):
    shift = BITS if output == "CO" else BITS - 1
    before, after = (total(one, level) >> shift & 1 for level in ((0, 1) if one.direction == "rise" else (1, 0)))
    assert before != after
    return "rise" if after else "fall"


def rails(one, vdd):
    values = {f"first_{ripple.key(port)}": level * vdd for port, level in one.before().items()}
    values.update({f"last_{ripple.key(port)}": level * vdd for port, level in one.after().items()})
    return values


def row(delay, direction="rise", energy=1e-15):
    return Measured(case(direction=direction), TT.name, "CO", delay, energy)


# cases

def test_cases_cover_both_patterns_and_edges_of_each_subject():
    found = {(one.subject, one.pattern, one.pin, one.direction) for one in ripple.cases()}
    assert len(ripple.cases()) == len(found) == 20
    expected = {(subject, pattern, "CI", direction) for subject in ("rca8_fb", "rca8_cfa", CHAIN)
                for pattern in ("A=0xFF B=0x00", "A=0x00 B=0xFF") for direction in EDGES}
    expected |= {(TIED, "A=0xFF B[7:1]=0", "B[0]", direction) for direction in EDGES}
    expected |= {(subject, "A=0x7F B=0x00", "CI", direction) for subject in ("rca8_fb", "rca8_cfa")
                 for direction in EDGES}
    expected |= {(TIED, "A=0x7F B[7:1]=0", "B[0]", direction) for direction in EDGES}
    assert found == expected


@pytest.mark.parametrize("one", [one for one in ripple.cases() if one.timed == ("S[7]",)],
                         ids=lambda one: one.describe())
def test_held_bit_7_moves_s7_with_the_input_and_leaves_co(one):
    assert one.edge("S[7]") == one.direction == python_edge(one, "S[7]")
    with pytest.raises(RippleError, match="CO does not move"):
        one.edge("CO")


@pytest.mark.parametrize("one", [one for one in ripple.cases() if one.timed == ripple.OUTPUTS],
                         ids=lambda one: one.describe())
def test_co_and_s7_move_apart_as_the_sum_does(one):
    assert {one.edge("CO"), one.edge("S[7]")} == {"rise", "fall"}
    assert one.edge("CO") == python_edge(one, "CO")
    assert one.edge("S[7]") == python_edge(one, "S[7]")


def test_ci_rise_on_ff_plus_zero_raises_co_and_drops_s7():
    one = case()
    assert (one.a, one.b) == (0xFF, 0)
    assert (one.edge("CO"), one.edge("S[7]")) == ("rise", "fall")
    assert (case(direction="fall").edge("CO"), case(direction="fall").edge("S[7]")) == ("fall", "rise")


@pytest.mark.parametrize("a, b", [(0, 0), (0xFF, 0x01), (0x55, 0xAA), (0x80, 0x80), (0x3C, 0x0F)])
def test_outputs_add_as_python_does(a, b):
    for level in (0, 1):
        found = Case("rca8_fb", "made up", a, b, "CI", "rise").outputs(level)
        assert found == {**{f"S[{bit}]": (a + b + level) >> bit & 1 for bit in range(BITS)},
                         "CO": (a + b + level) >> BITS & 1}
        tied = Case(TIED, "made up", a, b & ~1, "B[0]", "rise").outputs(level)
        assert tied["CO"] == (a + (b & ~1) + level) >> BITS & 1
        assert tied[f"S[{BITS - 1}]"] == (a + (b & ~1) + level) >> (BITS - 1) & 1


def test_output_that_does_not_move_has_no_edge():
    with pytest.raises(RippleError, match="CO does not move"):
        Case("rca8_fb", "A=0x00 B=0x00", 0, 0, "CI", "rise").edge("CO")


# result lines

def result_line(index, drop=None, garble=None):
    pairs = [(name, "1e-10" if name.startswith("delay") else "0.9") for name in ripple.expected_keys(case())]
    words = [f"{name} {'9e-1x' if name == garble else value}" for name, value in pairs if name != drop]
    return f"{ripple.RESULT} {index} " + " ".join(words)


RUNS = [(TT, case()), (TT, case(direction="fall"))]


def test_good_result_lines_are_read():
    text = "\n".join(["noise", result_line(1), result_line(0)])
    found = ripple.parse(text, RUNS, "ripple.log")
    assert len(found) == 2 and found[0]["delay_co"] == 1e-10 and found[1]["last_s7"] == 0.9


@pytest.mark.parametrize("lines, message", [
    ([result_line(0)], "no first_s0 was measured"),
    ([result_line(0), result_line(1, garble="delay_co")], "cannot read the result line"),
    ([result_line(0), result_line(0), result_line(1)], "cannot read the result line"),
    ([result_line(0), result_line(1, drop="supply_charge")], "no supply_charge was measured"),
])
def test_bad_result_lines_fail(lines, message):
    with pytest.raises(RippleError, match=message):
        ripple.parse("\n".join(lines), RUNS, "ripple.log")


# level check

@pytest.mark.parametrize("name, rail", [("first_co", 0), ("last_co", 1), ("first_s7", 1), ("last_s7", 0)])
def test_output_just_past_a_tenth_of_the_supply_off_its_rail_fails(name, rail):
    one, away = case(), 1 if rail == 0 else -1
    values = rails(one, TT.vdd)
    assert values[name] == rail * TT.vdd

    values[name] = rail * TT.vdd + away * (0.1 * TT.vdd - 0.001)
    ripple.check_levels(TT, one, values)

    values[name] = rail * TT.vdd + away * (0.1 * TT.vdd + 0.001)
    with pytest.raises(RippleError, match="not the (high|low) rail"):
        ripple.check_levels(TT, one, values)


# agreement of the two figures

@pytest.mark.parametrize("sta, inside", [(109.9e-12, True), (110.1e-12, False), (90.1e-12, True),
                                         (89.9e-12, False)])
def test_agreement_is_a_share_of_the_ngspice_figure(sta, inside):
    assert ripple.within(100e-12, sta) is inside
    assert ripple.difference(100e-12, sta) == pytest.approx((sta - 100e-12) / 100e-12)


@pytest.mark.parametrize("bad", [0.0, -100e-12, math.nan])
def test_delay_that_is_not_positive_is_refused_on_either_side(bad):
    for spice, sta in ((bad, 100e-12), (100e-12, bad)):
        with pytest.raises(RippleError, match="not both positive delays"):
            ripple.difference(spice, sta)
        with pytest.raises(RippleError):
            ripple.within(spice, sta)


# slowest case and cycle energy

def test_slowest_picks_the_larger_delay_in_either_order():
    fast, slow = row(1.0e-9), row(1.1e-9, "fall")
    assert ripple.slowest([fast, slow]) is slow
    assert ripple.slowest([slow, fast]) is slow


def test_slowest_of_nothing_fails():
    with pytest.raises(RippleError, match="no case was measured"):
        ripple.slowest([])


def test_cycle_energy_adds_the_two_edges_of_one_pattern():
    rise, fall = row(1e-9, "rise", 3e-15), row(1e-9, "fall", 5e-15)
    other = Measured(case(pattern="A=0x00 B=0xFF"), TT.name, "CO", 1e-9, 7e-15)
    assert ripple.cycle_energy([rise, other, fall], rise.case) == pytest.approx(8e-15)
    with pytest.raises(RippleError, match="both edges were not measured"):
        ripple.cycle_energy([rise, other], rise.case)


# OpenSTA's result lines

@pytest.mark.parametrize("text, message", [
    ("irtile-sta 0 arrival 1.8e-9", "found no path for timing 1"),
    ("irtile-sta 0 arrival 1.8e-9\nirtile-sta 1 arrival 2.1e-9ns", "cannot read the result line"),
    ("irtile-sta 0 arrival 1.8e-9\nirtile-sta 0 arrival 1.9e-9\nirtile-sta 1 arrival 2.1e-9",
     "cannot read the result line"),
])
def test_bad_arrival_lines_fail(text, message):
    with pytest.raises(RippleError, match=message):
        ripple.sta_arrivals(text, 2, "rca8_fb.log")


def test_good_arrival_lines_are_read():
    text = "Startpoint: CI\nirtile-sta 1 arrival 2.1e-9\nirtile-sta 0 arrival 1.8e-9\n"
    assert ripple.sta_arrivals(text, 2, "rca8_fb.log") == {0: 1.8e-9, 1: 2.1e-9}


# deck

def subjects(**swapped):
    names = {"rca8_fb": "rca8_fb.spice", "rca8_cfa": "rca8_cfa.spice", TIED: "rca8_fb_ci0.spice",
             CHAIN: f"{KIT_CELL}.spice", **swapped}
    return [Subject(name, session.read_netlist(KIT_CELL if name == CHAIN else name, None, path=CASES / file))
            for name, file in names.items()]


def deck(chosen=None):
    runs = [(corner, one) for corner in (TT, SS) for one in ripple.cases()]
    return runs, ripple.Deck(runs, chosen or subjects(), "/made/up/sky130.lib.spice")


def test_deck_loads_the_models_once_and_runs_one_thread():
    _, found = deck()
    lines = found.text().splitlines()
    assert [line for line in lines if line.startswith(".lib")] == ['.lib "/made/up/sky130.lib.spice" ss']
    assert lines.count(session.ONE_THREAD) == 1
    assert lines.index(session.ONE_THREAD) < min(index for index, line in enumerate(lines) if line.startswith("tran"))


def test_every_run_follows_the_switch_to_its_corner():
    runs, found = deck()
    factor, temp, supplies, seen = None, None, {}, []
    for line in found.text().splitlines():
        words = line.split()
        if words[:2] == ["alterparam", "corner_factor"]:
            factor = float(words[-1])
        elif words == ["reset"]:
            temp, supplies = None, {}
        elif words[:2] == ["option", "temp"]:
            temp = float(words[-1])
        elif words[:1] == ["alter"] and words[2:3] == ["dc"]:
            supplies[words[1]] = float(words[-1])
        elif words[:2] == ["*", "run"]:
            index = int(words[2].rstrip(":"))
            corner, one = runs[index]
            assert line.endswith(f"{one.describe()} at {corner.name}")
            assert factor == session.CORNER_FACTORS[corner.process]
            assert temp == corner.temp
            assert supplies == {f"vdd{number}": corner.vdd for number in range(4)}
            seen.append(index)
    assert seen == list(range(len(runs)))
    assert "alterparam corner_factor = 0" in found.text().split("* run 0:")[0]


def test_kit_chain_carries_each_co_into_the_next_ci():
    _, found = deck()
    lines = found.text().splitlines()
    assert f"x3_0 r3_a0 r3_b0 r3_ci 0 0 r3_vpwr r3_vpwr r3_c1 r3_s0 {KIT_CELL}" in lines
    assert f"x3_7 r3_a7 r3_b7 r3_c7 0 0 r3_vpwr r3_vpwr r3_co r3_s7 {KIT_CELL}" in lines


@pytest.mark.parametrize("swapped, message", [
    ({"rca8_fb": "rca8_fb_no_co.spice"}, "the ports of rca8_fb are"),
    ({CHAIN: "fa_1_extra_port.spice"}, f"port X of {KIT_CELL} is neither a supply nor a pin"),
])
def test_netlist_with_other_ports_fails(swapped, message):
    _, found = deck(subjects(**swapped))
    with pytest.raises(RippleError, match=message):
        found.text()


def test_run_of_a_subject_without_a_netlist_fails():
    with pytest.raises(RippleError, match="no netlist of fa_1 chain"):
        deck(subjects()[:3])


def test_corner_of_an_unknown_process_has_no_settling_time():
    with pytest.raises(RippleError, match="no settling time for process nokit"):
        ripple.stop_time(Corner("nokit_025C_1v80", "nokit", 25.0, 1.8))


# OpenSTA against a hand sum of the cells' arcs

@pytest.fixture(scope="module")
def structural(tmp_path_factory):
    """The structural Verilog of the three macros, as python -m irtile.tiler writes it."""
    folder = tmp_path_factory.mktemp("macros")
    for adder, tie_low, name in MACROS:
        views = tiler.views(adder, BITS, tie_low, generator="written by python -m irtile.tiler")
        (folder / f"{name}.v").write_text(views[Path(f"{name}.v")])
    return folder


def grid(timing, kind):
    """(slews, loads, rows) of one 5 by 5 table of the cells' Liberty."""
    table, = timing.children(kind)
    slews, loads = (verilog.numbers(table.complex[name][0][0], LIBRARY, kind) for name in ("index_1", "index_2"))
    return slews, loads, [verilog.numbers(line, LIBRARY, kind) for line in table.complex["values"][0]]


def interpolate(table, slew, load):
    slews, loads, rows = table
    assert slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]
    i = min(bisect.bisect_right(slews, slew), len(slews) - 1) - 1
    j = min(bisect.bisect_right(loads, load), len(loads) - 1) - 1
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return (rows[i][j] * (1 - x) * (1 - y) + rows[i + 1][j] * x * (1 - y) + rows[i][j + 1] * (1 - x) * y
            + rows[i + 1][j + 1] * x * y)


def hand_sum(edge):
    """CI to CO of rca8_fb in ns: eight CI to CO arcs of fa_fb_1, each slice loading the one before by its CI."""
    cell, = [one for one in verilog.Parser(LIBRARY).library().children("cell") if one.arguments == ["fa_fb_1"]]
    pins = {pin.arguments[0]: pin for pin in cell.children("pin")}
    arc, = [one for one in pins["CO"].children("timing") if one.attributes["related_pin"] == "CI"]
    delay, transition = grid(arc, f"cell_{edge}"), grid(arc, f"{edge}_transition")
    carry_in = float(pins["CI"].attributes[f"{edge}_capacitance"])
    slew, found = ripple.SLEW, 0.0
    for stage in range(BITS):
        load = carry_in if stage < BITS - 1 else ripple.LOAD
        found += interpolate(delay, slew, load)
        slew = interpolate(transition, slew, load)
    return found


def test_opensta_ci_to_co_is_the_hand_sum_of_the_eight_arcs(structural, tmp_path):
    timed = [(index, case(direction=direction), "CO") for index, direction in enumerate(EDGES)]
    script = ripple.sta_script("rca8_fb", TT.name, LIBRARY, [structural / "rca8_fb.v"], timed)
    text, log = ripple.run_sta(script, tmp_path, "rca8_fb", RippleError)
    arrivals = ripple.sta_arrivals(text, len(timed), log)

    # OpenSTA keeps one slew per pin, the worst over every arc into it, so a falling CO takes the slightly slower
    # fall_transition of the A arc and the sum of the CI arcs alone reads 0.05 % low
    for index, direction in enumerate(EDGES):
        other = hand_sum(EDGES[1 - index])
        assert arrivals[index] == pytest.approx(hand_sum(direction) * 1e-9, rel=TOLERANCE)
        assert abs(arrivals[index] - other * 1e-9) > TOLERANCE * other * 1e-9


def test_time_macros_fills_in_the_opensta_figure_in_seconds(structural, tmp_path):
    expected = hand_sum("rise") * 1e-9
    timed, = ripple.time_macros([row(expected)], LIBRARY.parent, structural, tmp_path)
    assert timed.sta == pytest.approx(expected, rel=TOLERANCE)


def test_opensta_error_fails_the_run(tmp_path):
    with pytest.raises(RippleError, match=re.escape('invalid command name "no_such_command"')):
        ripple.run_sta(f"read_liberty {{{LIBRARY}}}\nno_such_command\nexit\n", tmp_path, "broken", RippleError)


# the macro Liberty against the slowest case of each output edge

def liberty_folder(folder):
    """rca8_fb at tt with CI to S[7] at 1.9 ns rising and 2.4 ns falling, and CI to CO at 1.9 and 2.1 ns."""
    def flat(value):
        return [[value] * len(GRID.loads) for _ in GRID.slews]

    arcs = {("CI", "S[7]"): {"sense": "non_unate", "cell_rise": flat(1.9), "cell_fall": flat(2.4),
                             "rise_transition": flat(0.05), "fall_transition": flat(0.05)},
            ("CI", "CO"): {"sense": "positive_unate", "cell_rise": flat(1.9), "cell_fall": flat(2.1),
                           "rise_transition": flat(0.05), "fall_transition": flat(0.05)}}
    functions = {"S[7]": "CI", "CO": "CI"}
    (folder / f"rca8_fb__{TT.name}.lib").write_text(timing.liberty("rca8_fb", TT, 1.0, {"CI": 0.004}, arcs,
                                                                     functions))
    return folder


def ripple_rows(delays):
    """Measured rows of rca8_fb at tt, (pattern, direction, output): delay in ns."""
    found = []
    for (pattern, direction, output), delay in delays.items():
        one = next(case for case in ripple.cases() if (case.subject, case.pattern, case.direction) ==
                   ("rca8_fb", pattern, direction))
        found.append(Measured(one, TT.name, output, delay * 1e-9, 1e-15))
    return found


@pytest.mark.parametrize("reverse", [False, True])
def test_each_output_edge_meets_its_slowest_case_whichever_input_edge_makes_it(tmp_path, reverse):
    delays = {("A=0xFF B=0x00", "fall", "S[7]"): 2.0, ("A=0x7F B=0x00", "rise", "S[7]"): 2.2,
              ("A=0xFF B=0x00", "rise", "S[7]"): 2.3, ("A=0x7F B=0x00", "fall", "S[7]"): 2.1,
              ("A=0xFF B=0x00", "rise", "CO"): 1.9, ("A=0xFF B=0x00", "fall", "CO"): 2.1}
    rows = ripple_rows(delays)
    found = ripple.compare_liberty(rows[::-1] if reverse else rows, liberty_folder(tmp_path))
    by_edge = {(one.output, one.edge): one for one in found}
    assert sorted(by_edge) == [("CO", "fall"), ("CO", "rise"), ("S[7]", "fall"), ("S[7]", "rise")]
    rise, fall = by_edge["S[7]", "rise"], by_edge["S[7]", "fall"]
    assert (rise.spice, rise.direction, rise.liberty) == (pytest.approx(2.2e-9), "rise", pytest.approx(1.9e-9))
    assert (fall.spice, fall.direction, fall.liberty) == (pytest.approx(2.3e-9), "rise", pytest.approx(2.4e-9))
    assert [line.split()[0] for line in ripple.miss_lines([], found)] == [
        "plan:ripple:liberty/rca8_fb/tt_025C_1v80/ci/s7_rise"]


def test_a_liberty_without_the_arc_fails(tmp_path):
    rows = ripple_rows({("A=0xFF B=0x00", "rise", "CO"): 1.9})
    (tmp_path / f"rca8_fb__{TT.name}.lib").write_text(
        timing.liberty("rca8_fb", TT, 1.0, {"A[0]": 0.004}, {("A[0]", "CO"): {
            "sense": "positive_unate", **{kind: [[1.0] * len(GRID.loads) for _ in GRID.slews]
                                          for kind in ("cell_rise", "cell_fall", "rise_transition",
                                                       "fall_transition")}}}, {"CO": "A[0]"}))
    with pytest.raises(RippleError, match="no arc from CI to CO"):
        ripple.compare_liberty(rows, tmp_path)


# the cycle energy of a macro against eight cells of the carry study

REPORTS = Path(__file__).resolve().parent.parent / "reports"

# The ripple moves every slice's carry and sum once each way, as a CI cycle of one cell does, so eight times
# the cell's figure must land within this factor either side. A band of 1.35 each way is narrower than a
# factor of 2 from end to end.
ENERGY_TOLERANCE = 1.35


def table_rows(path, heading):
    """The cells of each row of the first table whose header row starts with heading."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {heading} |"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


@pytest.mark.parametrize("macro, cell, netlist", [("rca8_fb", "fa_fb_1", "extracted"),
                                                   ("rca8_cfa", "fa_cfa_1", "extracted"),
                                                   (CHAIN, KIT_CELL, "extracted")])
def test_cycle_energy_of_a_ripple_is_eight_cells(macro, cell, netlist):
    ripple_rows = table_rows(REPORTS / "ripple.md", "corner | subject")
    carry_rows = table_rows(REPORTS / "carry.md", "cell | netlist")
    for corner in (TT.name, SS.name):
        whole = next(float(row[4]) for row in ripple_rows if row[:2] == [corner, macro])
        one = next(float(row[7]) for row in carry_rows if row[:3] == [cell, netlist, corner])
        assert 1 / ENERGY_TOLERANCE < whole / (8 * one) < ENERGY_TOLERANCE

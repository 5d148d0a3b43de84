import argparse
import dataclasses
import json
import re
import sys
from pathlib import Path

from irtile.study import count
from irtile.study.report import ReportError, area, commit, positive, text_of
from irtile.views import verilog

GENERATOR = "python -m irtile.study.paper"
CARRY_GENERATOR = "python -m irtile.study.carry"
TITLE = "High Performance Bridge Style Full Adder Structure"

COLUMNS = ("CFA", "FB", "HB")
OURS = {"CFA": "fa_cfa_1", "FB": "fa_fb_1", "HB": "fa_hb_1"}
NOT_DRAWN = ("fa_hb_1",)
REFERENCE = "fa_cfa_1"
PINS = ("A", "B", "CI")
KIT_ADDER = "sky130_fd_sc_hd__fa_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
NETLISTS = ("extracted", "schematic", "spice")
MISSING = "missing in the reference copy"

# Table 1 as the reference copy prints it. The copy drops every capital H, so the HB column is headed "B".
TABLE_1 = ("Parameters Cell Type CFA FB B No. of Transistors (14%) 24 (14%) Layout area (µm 2 ) (5%) A (32%) 1.77 "
           "Input Parasitic capacitance (ff) B (32%) 1.74 C (25%)")

# The label of the capacitance rows spans rows A to C, and the copy prints it between A's figures and B's label.
LABELS = (
    (None, "Parameters Cell Type CFA FB B"),
    ("transistors", "No. of Transistors"),
    ("area", "Layout area (µm 2 )"),
    ("A", "A"),
    (None, "Input Parasitic capacitance (ff)"),
    ("B", "B"),
    ("C", "C"),
)
FIGURE = re.compile(r"\(\d+%\)|\d+(?:\.\d+)?")

# section 4 of the paper, as the reference copy prints it
DELAY_STATEMENT = ("Fig. 5, and Table 3, show that bridge style cells reduce the mean value of delay. "
                   "Between the two preferable candidates, FB also shows better performance than B.")
PAPER_ORDER = ("FB", "HB", "CFA")


@dataclasses.dataclass(frozen=True)
class Legible:
    """One figure that the copy of Table 1 kept, and the columns it can belong to."""
    text: str
    columns: tuple

    @property
    def change(self):
        return self.text.startswith("(")

    @property
    def number(self):
        return self.text.strip("(%)")


# Percentages stand in the FB and HB columns only, since CFA is the base. Each row is taken to keep the copy's
# left-to-right order, which puts every plain figure after a percentage and so outside the CFA column.
TABLE = {
    "transistors": (Legible("(14%)", ("FB",)), Legible("24", ("FB", "HB")), Legible("(14%)", ("HB",))),
    "area": (Legible("(5%)", ("FB", "HB")),),
    "A": (Legible("(32%)", ("FB", "HB")), Legible("1.77", ("FB", "HB"))),
    "B": (Legible("(32%)", ("FB", "HB")), Legible("1.74", ("FB", "HB"))),
    "C": (Legible("(25%)", ("FB", "HB")),),
}

ROWS = (
    ("transistors", "transistors", "transistors, reduction (%)", "{:d}"),
    ("area", "layout area (um2)", "layout area, reduction (%)", "{:.2f}"),
    ("A", "input capacitance of A (fF)", "capacitance of A, reduction (%)", "{:.2f}"),
    ("B", "input capacitance of B (fF)", "capacitance of B, reduction (%)", "{:.2f}"),
    ("C", "input capacitance of C, our CI (fF)", "capacitance of C, reduction (%)", "{:.2f}"),
)
CAPACITANCE_PINS = {"A": "A", "B": "B", "C": "CI"}


def legible(text):
    """The figures of each row of the copy's Table 1, in the copy's order."""
    words, rows, row, position = text.split(), {}, None, 0
    labels = [(key, label.split()) for key, label in LABELS]
    while position < len(words):
        if labels and words[position:position + len(labels[0][1])] == labels[0][1]:
            key, label = labels.pop(0)
            row = key
            if key is not None:
                rows[key] = []
            position += len(label)
        elif FIGURE.fullmatch(words[position]) and row is not None:
            rows[row].append(words[position])
            position += 1
        else:
            raise ReportError(f"Table 1: cannot read {words[position]!r} after {' '.join(words[:position])!r}")
    if labels:
        raise ReportError(f"Table 1: the label {' '.join(labels[0][1])!r} is missing")
    return {key: tuple(figures) for key, figures in rows.items()}


def transistors(path, cell):
    try:
        found = count.count(path, cell)
    except count.CountError as error:
        raise ReportError(str(error)) from None
    if not found:
        raise ReportError(f"{path}: the subcircuit {cell} has no transistors")
    return found


def femtofarads(path, library):
    """The capacitance unit of the library, in fF."""
    units = library.complex.get("capacitive_load_unit", [])
    if len(units) != 1:
        raise ReportError(f"{path}: the library has {len(units)} capacitive_load_unit attributes, not one")
    arguments, = units
    scales = {"pf": 1000.0, "ff": 1.0}
    if len(arguments) != 2 or arguments[1].lower() not in scales:
        raise ReportError(f"{path}: cannot read capacitive_load_unit {arguments}")
    return positive(arguments[0], f"{path}: capacitive_load_unit") * scales[arguments[1].lower()]


def only(path, group, name, argument, what):
    found = [child for child in group.children(name) if child.arguments[:1] == [argument]]
    if not found:
        raise ReportError(f"{path}: {what} has no {name} {argument}")
    if len(found) > 1:
        raise ReportError(f"{path}:{found[1].line}: a second {name} {argument} in {what}")
    return found[0]


def capacitances(path, cells, pins=PINS):
    """{cell: {pin: capacitance in fF}} from the pin capacitance attributes of a Liberty file."""
    text_of(path)
    try:
        library = verilog.Parser(Path(path)).library()
    except verilog.VerilogError as error:
        raise ReportError(str(error)) from None
    unit = femtofarads(path, library)
    found = {}
    for cell in cells:
        group = only(path, library, "cell", cell, "the library")
        found[cell] = {}
        for pin in pins:
            pin_group = only(path, group, "pin", pin, f"cell {cell}")
            if "capacitance" not in pin_group.attributes:
                raise ReportError(f"{path}:{pin_group.line}: pin {pin} of cell {cell} has no capacitance")
            found[cell][pin] = positive(pin_group.attributes["capacitance"], f"{path}:{pin_group.line}") * unit
    return found


@dataclasses.dataclass(frozen=True)
class Delay:
    cell: str
    netlist: str
    corner: str
    rise_ps: float
    fall_ps: float

    @property
    def slower_ps(self):
        return max(self.rise_ps, self.fall_ps)


def _number(value, where):
    """A JSON number, which neither a string nor a boolean passes for."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{where}: {value!r} is not a number")
    return value


def carry(path):
    """The header and the delays of the CI to CO table."""
    text = text_of(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a JSON object")
    for key in ("generator", "commit", "slew_ns", "load_pf", "delays"):
        if key not in data:
            raise ReportError(f"{path}: {key} is missing")
    if data["generator"] != CARRY_GENERATOR:
        raise ReportError(f"{path}: written by {data['generator']!r}, not {CARRY_GENERATOR}")
    if not isinstance(data["commit"], str) or not data["commit"].strip():
        raise ReportError(f"{path}: commit is {data['commit']!r}")
    for key in ("slew_ns", "load_pf"):
        positive(_number(data[key], f"{path}: {key}"), f"{path}: {key}")
    if not isinstance(data["delays"], list):
        raise ReportError(f"{path}: delays is not a list")
    delays, seen = [], set()
    for index, entry in enumerate(data["delays"]):
        where = f"{path}: delays[{index}]"
        if not isinstance(entry, dict):
            raise ReportError(f"{where} is not an object")
        for key in ("cell", "netlist", "corner", "rise_ps", "fall_ps"):
            if key not in entry:
                raise ReportError(f"{where}: {key} is missing")
        for key in ("cell", "corner"):
            if not isinstance(entry[key], str) or not entry[key]:
                raise ReportError(f"{where}: {key} is {entry[key]!r}")
        if entry["netlist"] not in NETLISTS:
            raise ReportError(f"{where}: netlist is {entry['netlist']!r}, not one of {list(NETLISTS)}")
        rise, fall = (positive(_number(entry[key], f"{where}: {key}"), f"{where}: {key}")
                      for key in ("rise_ps", "fall_ps"))
        delay = Delay(entry["cell"], entry["netlist"], entry["corner"], rise, fall)
        key = (delay.cell, delay.netlist, delay.corner)
        if key in seen:
            raise ReportError(f"{where}: a second delay of {delay.cell} on the {delay.netlist} netlist "
                              f"at {delay.corner}")
        seen.add(key)
        delays.append(delay)
    return {"commit": data["commit"], "slew_ns": float(data["slew_ns"]), "load_pf": float(data["load_pf"]),
            "delays": delays}


def rank(delays, cells, corners=CORNERS, netlist="extracted"):
    """{corner: [(place, delay)]}, fastest first by the slower of rise and fall. Equal delays share a place."""
    ranking = {}
    for corner in corners:
        chosen = []
        for cell in cells:
            found = [delay for delay in delays if (delay.cell, delay.netlist, delay.corner) == (cell, netlist, corner)]
            if len(found) != 1:
                raise ReportError(f"{len(found)} delays of {cell} on the {netlist} netlist at {corner}, not one")
            chosen.append(found[0])
        chosen.sort(key=lambda delay: delay.slower_ps)
        ranking[corner] = [(1 + sum(other.slower_ps < delay.slower_ps for other in chosen), delay) for delay in chosen]
    return ranking


def reduction(reference, value):
    """Reduction against the reference as a share of the reference, in %, as the paper's Table 1 gives it."""
    if reference <= 0:
        raise ReportError(f"a reduction against {reference} has no meaning")
    return (reference - value) / reference * 100


def ours(schematics, lef, lib):
    """{row key: {cell: figure}} for the drawn adders."""
    drawn = [OURS[column] for column in COLUMNS if OURS[column] not in NOT_DRAWN]
    for cell in NOT_DRAWN:
        if (Path(schematics) / f"{cell}.spice").exists():
            raise ReportError(f"{cell} has a schematic now, so {GENERATOR} must read its figures "
                              "rather than call it not drawn")
    figures = {"transistors": {cell: transistors(Path(schematics) / f"{cell}.spice", cell) for cell in drawn},
               "area": {cell: area(Path(lef) / f"{cell}.lef", cell) for cell in drawn}}
    pins = capacitances(lib, drawn)
    for row, pin in CAPACITANCE_PINS.items():
        figures[row] = {cell: pins[cell][pin] for cell in drawn}
    return figures


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def _paper_cells(key, change):
    """The paper's three columns and the column of figures it does not place, for the values or the changes."""
    figures = [figure for figure in TABLE[key] if figure.change == change]
    cells = []
    for column in COLUMNS:
        placed = [figure.number for figure in figures if figure.columns == (column,)]
        if change and column == "CFA":
            cells.append("base")
        elif placed:
            cells.append(", ".join(placed))
        elif any(column in figure.columns for figure in figures):
            cells.append("missing or unplaced")
        else:
            cells.append(MISSING)
    unplaced = [f"{figure.number}, {' or '.join(figure.columns)}" for figure in figures if len(figure.columns) > 1]
    return cells + ["; ".join(unplaced) or "none"]


def _our_cells(key, form, figures, change):
    cells = []
    for column in COLUMNS:
        cell = OURS[column]
        if cell in NOT_DRAWN:
            cells.append("not drawn yet")
        elif change and cell == REFERENCE:
            cells.append("base")
        elif change:
            cells.append(f"{reduction(figures[key][REFERENCE], figures[key][cell]):.1f}")
        else:
            cells.append(form.format(figures[key][cell]))
    return cells


def report(sources, figures, delays):
    # table 1
    header = ["figure", "paper CFA", "paper FB", "paper HB", "paper, column unknown",
              *(OURS[column] for column in COLUMNS)]
    rows = []
    for key, label, change_label, form in ROWS:
        rows.append([label, *_paper_cells(key, False), *_our_cells(key, form, figures, False)])
        rows.append([change_label, *_paper_cells(key, True), *_our_cells(key, form, figures, True)])

    # delay ranking
    ranking = rank(delays["delays"], [OURS["FB"], REFERENCE, KIT_ADDER])
    ranked = [[corner, str(place), delay.cell, f"{delay.rise_ps:.1f}", f"{delay.fall_ps:.1f}", f"{delay.slower_ps:.1f}"]
              for corner, places in ranking.items() for place, delay in places]
    orders = []
    for corner, places in ranking.items():
        slower = {delay.cell: delay.slower_ps for _, delay in places}
        gap = slower[REFERENCE] - slower[OURS["FB"]]
        if gap > 0:
            orders.append(f"At {corner} fa_fb_1 is {gap:.1f} ps faster than fa_cfa_1, in the paper's order of FB "
                          "before CFA.")
        elif gap < 0:
            orders.append(f"At {corner} fa_fb_1 is {-gap:.1f} ps slower than fa_cfa_1, against the paper's order of "
                          "FB before CFA.")
        else:
            orders.append(f"At {corner} fa_fb_1 and fa_cfa_1 are equally fast.")

    lines = [
        f"<!-- written by {GENERATOR} -->",
        "# The paper's figures beside irtile's adders",
        "",
        f"`{GENERATOR}` wrote this report at commit {sources['commit']}, from the files below.",
        "",
        *_table(["file", "read for"], [[str(path), what] for path, what in sources["files"]]),
        "",
        f'The paper is "{TITLE}". It names the mirror adder CFA, the full bridge FB and the half bridge HB, and its '
        "figures come from post-layout simulation in a 90 nm CMOS process. They are held in irtile/study/paper.py as "
        "the project's reference copy of the paper prints them. That copy is a plain-text capture which lost the "
        "paper's figures and most numbers of its Tables 1 to 3. Our figures come from SKY130.",
        "",
        "## Table 1",
        "",
        *_table(header, rows),
        "",
        f'"{MISSING}" marks a figure that the copy lost. "missing or unplaced" marks the FB and HB cells of a row '
        "that keeps one figure of FB or HB without showing which. That figure stands under \"paper, column "
        'unknown", and the other cell is missing. fa_hb_1 has no layout yet.',
        "",
        "Our figures are the transistors of the schematic with parallel fingers merged, the width times the height "
        "of the LEF SIZE, and the pin capacitance of the Liberty. A reduction is the base's figure less the cell's, "
        f"as a share of the base's, in %. The base is {REFERENCE} for ours and CFA for the paper's, so a negative "
        "reduction is a figure larger than the base's.",
        "",
        "### Reading of the copy",
        "",
        "The copy prints Table 1 as the text below. It drops every capital H, so the HB column is headed B.",
        "",
        f"> {TABLE_1}",
        "",
        "* The percentages stand in the FB and HB columns, since CFA is the base. The transistor row's 14 % is "
        "(28 - 24) / 28, with the 28 of CFA that sections 2 and 3 of the paper give. A share of 24 would give 17 %. "
        "The copy prints no sign, and section 3 calls all three rows an improvement of the bridge cells over the "
        "mirror cell, so every percentage is read as a reduction.",
        "* The transistor row keeps two percentages, one for each bridge column, and one 24. The two 14 % give both "
        "bridge cells 24, but the copy keeps only one of the two figures.",
        "* The area row and the rows of A, B and C keep one percentage each, and the copy does not show whether it "
        "is FB's or HB's.",
        "* The 1.77 of A and the 1.74 of B each follow a percentage, and CFA carries none, so they are FB's or HB's "
        "if the copy kept the left-to-right order of each row. The copy does not show which of the two. If it did "
        "not keep the order, they could also be CFA's.",
        "* The paper's input C is our CI.",
        "",
        "## Delay ranking",
        "",
        "Section 4 of the paper ranks the cells by their mean delay over Monte Carlo samples in its ring setup at "
        "90 nm, over a sweep of the supply. The copy prints it as follows.",
        "",
        f"> {DELAY_STATEMENT}",
        "",
        "The copy's B is HB. Both bridge cells are faster than CFA and FB is the fastest, so the paper's order from "
        f"the fastest is {', '.join(PAPER_ORDER)}. The figures behind it, in its Table 3 and Figure 5, are {MISSING}.",
        "",
        "Our order is that of the CI to CO delay of one cell on its extracted netlist, at an input slew of "
        f"{delays['slew_ns']:g} ns and a load of {delays['load_pf']:g} pF, by the slower of the rise and the fall "
        f"at each corner. It includes the kit's {KIT_ADDER}, which the paper does not have. fa_hb_1 is not drawn "
        "yet.",
        "",
        *_table(["corner", "place", "cell", "rise (ps)", "fall (ps)", "slower (ps)"], ranked),
        "",
        *orders,
        "",
        "## Use",
        "",
        "None of these figures is a pass mark. They are printed for comparison only, and no check reads this report.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--schematics", default="cells", type=Path)
    parser.add_argument("--lef", default="lef", type=Path)
    parser.add_argument("--lib", default="lib/irtile__tt_025C_1v80.lib", type=Path)
    parser.add_argument("--carry", default="build/study/carry.json", type=Path)
    parser.add_argument("--out", default="reports/paper.md", type=Path)
    args = parser.parse_args(argv)
    try:
        if legible(TABLE_1) != {key: tuple(figure.text for figure in figures) for key, figures in TABLE.items()}:
            raise ReportError("the placed figures of Table 1 differ from the figures of its text")
        figures = ours(args.schematics, args.lef, args.lib)
        delays = carry(args.carry)
        drawn = [OURS[column] for column in COLUMNS if OURS[column] not in NOT_DRAWN]
        files = [(args.schematics / f"{cell}.spice", f"transistors of {cell}") for cell in drawn]
        files += [(args.lef / f"{cell}.lef", f"SIZE of {cell}") for cell in drawn]
        files.append((args.lib, f"pin capacitance of {', '.join(PINS)} of {' and '.join(drawn)}"))
        files.append((args.carry, f"CI to CO delays, written by {CARRY_GENERATOR} at commit {delays['commit']}"))
        text = report({"commit": commit(), "files": files}, figures, delays)
    except ReportError as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

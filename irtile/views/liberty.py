import argparse
import itertools
import json
import math
import sys
from pathlib import Path

import numpy

from irtile import template as row
from irtile.build import write
from irtile.cells import CELLS, module

GENERATOR = "written by python -m irtile.views.liberty"

# supply: its pg_type and the bias pin it relates to
SUPPLIES = {
    "VPWR": ("primary_power", "VPB"),
    "VGND": ("primary_ground", "VNB"),
    "VPB": ("nwell", None),
    "VNB": ("pwell", None),
}
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
KEYS = ("cell", "corner", "temp", "vdd", "largest_step_ps", "inputs", "outputs", "supplies", "functions", "slews_ns", "loads_pf",
        "capacitance_pf", "leakage_nw", "arcs")


class LibertyError(Exception):
    pass


def number(value):
    """Six significant digits, so that rounding moves no value by more than 0.01 %."""
    # adding 0.0 turns a negative zero, which a leakage of solver residue can round to, into 0
    return numpy.format_float_positional(value + 0.0, precision=6, unique=False, fractional=False, trim="-")


class Reader:
    """Checks one results file, naming the file and the key in every error."""

    def __init__(self, path):
        self.path = path

    def fail(self, key, problem):
        raise LibertyError(f"{self.path}: {key} {problem}")

    def get(self, data, key, name=None):
        if key not in data:
            self.fail(name or key, "is missing")
        return data[key]

    def number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"is {value!r}, not a number")
        return float(value)

    def measured(self, data, key, name):
        return self.number(self.get(data, key, name), name)

    def mapping(self, value, key):
        if not isinstance(value, dict):
            self.fail(key, f"is {value!r}, not an object")
        return value

    def names(self, value, key):
        if not isinstance(value, list) or not all(isinstance(one, str) and one for one in value):
            self.fail(key, f"is {value!r}, not a list of names")
        if len(set(value)) != len(value):
            self.fail(key, f"names a pin twice: {value}")
        return value

    def grid(self, value, key):
        if not isinstance(value, list):
            self.fail(key, f"is {value!r}, not a list")
        points = [self.number(one, f"{key}[{index}]") for index, one in enumerate(value)]
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            self.fail(key, f"does not increase: {points}")
        return points

    def table(self, value, key, rows, columns):
        if not isinstance(value, list) or not all(isinstance(one, list) for one in value):
            self.fail(key, "is not a list of rows")
        if len(value) != rows:
            self.fail(key, f"has {len(value)} rows, not {rows} (one for each of slews_ns)")
        for index, line in enumerate(value):
            if len(line) != columns:
                self.fail(f"{key}[{index}]", f"has {len(line)} values, not {columns} (one for each of loads_pf)")
        return [[self.number(one, f"{key}[{index}][{column}]") for column, one in enumerate(line)]
                for index, line in enumerate(value)]


def pins(reader, data):
    inputs, outputs = reader.names(data["inputs"], "inputs"), reader.names(data["outputs"], "outputs")
    supplies = reader.names(data["supplies"], "supplies")
    unknown = [name for name in supplies if name not in SUPPLIES]
    if unknown or "VPWR" not in supplies or "VGND" not in supplies:
        reader.fail("supplies", f"is {supplies}; a cell has VPWR and VGND and may add VPB and VNB")
    shared = set(inputs) & set(outputs) | (set(inputs) | set(outputs)) & set(supplies)
    if shared:
        reader.fail("inputs", f"shares {sorted(shared)} with outputs or supplies")
    functions = reader.mapping(data["functions"], "functions")
    if set(functions) != set(outputs) or not all(isinstance(one, str) and one for one in functions.values()):
        reader.fail("functions", f"is {functions!r}, not one function for each of {outputs}")
    return {"inputs": inputs, "outputs": outputs, "supplies": supplies, "functions": functions}


def capacitance(reader, data, inputs):
    found = reader.mapping(data["capacitance_pf"], "capacitance_pf")
    if set(found) != set(inputs):
        reader.fail("capacitance_pf", f"holds {sorted(found)}, not the inputs {inputs}")
    kept = {}
    for pin in inputs:
        key = f"capacitance_pf.{pin}"
        edges = reader.mapping(found[pin], key)
        kept[pin] = {edge: reader.measured(edges, edge, f"{key}.{edge}") for edge in ("rise", "fall")}
    return kept


def leakage(reader, data, inputs):
    """[(state, value)], each state in the order of the inputs."""
    found = data["leakage_nw"]
    if not isinstance(found, list) or not found:
        reader.fail("leakage_nw", f"is {found!r}, not a list of states")
    states, seen = [], set()
    for index, entry in enumerate(found):
        key = f"leakage_nw[{index}]"
        state = reader.mapping(reader.get(reader.mapping(entry, key), "state", f"{key}.state"), f"{key}.state")
        if set(state) != set(inputs) or any(level not in (0, 1) or isinstance(level, bool) for level in state.values()):
            reader.fail(f"{key}.state", f"is {state!r}, not a level 0 or 1 for each of {inputs}")
        levels = tuple(state[pin] for pin in inputs)
        if levels in seen:
            reader.fail(f"{key}.state", f"repeats the state {state!r}")
        seen.add(levels)
        states.append((dict(zip(inputs, levels)), reader.measured(entry, "value", f"{key}.value")))

    # every input state once
    every = list(itertools.product((0, 1), repeat=len(inputs)))
    missing = [" ".join(f"{pin}={level}" for pin, level in zip(inputs, levels)) for levels in every if levels not in seen]
    if missing:
        reader.fail("leakage_nw", f"holds {len(seen)} of the {len(every)} input states and lacks {', '.join(missing)}")
    return states


def arcs(reader, data, result):
    found = data["arcs"]
    if not isinstance(found, list):
        reader.fail("arcs", f"is {found!r}, not a list")
    kept, seen = [], set()
    for index, entry in enumerate(found):
        key = f"arcs[{index}]"
        entry = reader.mapping(entry, key)
        related, pin = reader.get(entry, "related", f"{key}.related"), reader.get(entry, "pin", f"{key}.pin")
        sense = reader.get(entry, "sense", f"{key}.sense")
        if related not in result["inputs"] or pin not in result["outputs"] or sense not in SENSES:
            reader.fail(key, f"runs {related!r} to {pin!r} as {sense!r}, not an input to an output as one of {SENSES}")
        if (related, pin, sense) in seen:
            reader.fail(key, f"repeats the {sense} arc from {related} to {pin}")
        seen.add((related, pin, sense))
        arc = {"related": related, "pin": pin, "sense": sense}
        for table in DELAY_TABLES + POWER_TABLES:
            name = f"{key}.{table}"
            arc[table] = reader.table(reader.get(entry, table, name), name, len(result["slews"]), len(result["loads"]))
        kept.append(arc)
    return kept


def read(path):
    reader = Reader(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    reader.mapping(data, "the file")
    for key in KEYS:
        reader.get(data, key)
    if data["cell"] != path.stem:
        reader.fail("cell", f"is {data['cell']!r}, not {path.stem!r} as the file is named")
    if data["corner"] != path.parent.name:
        reader.fail("corner", f"is {data['corner']!r}, not {path.parent.name!r} as the folder is named")
    result = {"path": path, "cell": data["cell"], "corner": data["corner"], "temp": reader.measured(data, "temp", "temp"),
              "vdd": reader.measured(data, "vdd", "vdd"), "step": reader.measured(data, "largest_step_ps", "largest_step_ps"),
              **pins(reader, data)}

    # grid
    result["slews"] = reader.grid(data["slews_ns"], "slews_ns")
    result["loads"] = reader.grid(data["loads_pf"], "loads_pf")
    if result["outputs"] and not (result["slews"] and result["loads"]):
        reader.fail("loads_pf" if result["slews"] else "slews_ns", "is empty, and a cell with outputs needs the grid")

    result["capacitance"] = capacitance(reader, data, result["inputs"])
    result["leakage"] = leakage(reader, data, result["inputs"])
    result["arcs"] = arcs(reader, data, result)
    return result


def read_corners(folder):
    """{corner: {cell: result}} for every corner folder, checked to hold the same cells under one condition."""
    if not folder.is_dir():
        raise LibertyError(f"{folder}: the results folder is missing")
    corners = {}
    for corner in sorted(path for path in folder.iterdir() if path.is_dir()):
        files = sorted(corner.glob("*.json"))
        if not files:
            raise LibertyError(f"{corner}: the corner folder holds no CELL.json")
        corners[corner.name] = {path.stem: read(path) for path in files}
    if not corners:
        raise LibertyError(f"{folder}: the results folder holds no corner folder")

    # same cells everywhere
    every = set().union(*corners.values())
    for corner, results in corners.items():
        for name in sorted(every - set(results)):
            other = next(cells[name]["path"] for cells in corners.values() if name in cells)
            raise LibertyError(f"{other}: cell {name} has no {name}.json in {folder / corner}")

    # one condition for each corner
    for results in corners.values():
        first = next(iter(results.values()))
        for result in results.values():
            for key in ("temp", "vdd", "step"):
                if result[key] != first[key]:
                    raise LibertyError(f"{result['path']}: {key} is {number(result[key])}, but {first['path']} "
                                       f"has {number(first[key])}")
    return corners


def order(names):
    return [name for name in CELLS if name in names] + sorted(name for name in names if name not in CELLS)


def area(result):
    try:
        sites = module(result["cell"]).SITES
    except ModuleNotFoundError:
        raise LibertyError(f"{result['path']}: cell {result['cell']} has no layout module irtile/cells/"
                           f"{result['cell']}.py, whose SITES give its area") from None
    return round(sites * row.SITE_WIDTH * row.ROW_HEIGHT, 6)


def template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def table_lines(name, template, slews, loads, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "{", ".join(map(number, line))}"' for line in values]
    return [f'{pad}{name} ("{template}") {{',
            f'{pad}  index_1 ("{", ".join(map(number, slews))}");',
            f'{pad}  index_2 ("{", ".join(map(number, loads))}");',
            f"{pad}  values ( \\", *[line + ", \\" for line in rows[:-1]], rows[-1] + ");",
            f"{pad}}}"]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def cell_lines(result):
    name, supplies = result["cell"], result["supplies"]
    slews, loads = result["slews"], result["loads"]
    shape = (len(slews), len(loads))
    states = [value for _, value in result["leakage"]]
    lines = [f'  cell ("{name}") {{', f"    area : {number(area(result))};",
             f"    cell_leakage_power : {number(sum(states) / len(states))};"]
    for state, value in result["leakage"]:
        lines.append("    leakage_power () {")
        if state:
            lines.append(f'      when : "{when(state)}";')
        lines += [f"      value : {number(value)};", '      related_pg_pin : "VPWR";', "    }"]

    # supplies
    for supply in supplies:
        kind, bias = SUPPLIES[supply]
        lines += [f'    pg_pin ("{supply}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{supply}";']
        if bias in supplies:
            lines.append(f'      related_bias_pin : "{bias}";')
        elif not bias:
            lines.append('      physical_connection : "device_layer";')
        lines.append("    }")

    # inputs
    for pin in result["inputs"]:
        rise, fall = result["capacitance"][pin]["rise"], result["capacitance"][pin]["fall"]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";', f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]

    # outputs
    for pin in result["outputs"]:
        lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{result["functions"][pin]}";',
                  f"      max_capacitance : {number(max(loads))};", '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";']
        for arc in (arc for arc in result["arcs"] if arc["pin"] == pin):
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";',
                      f'        timing_sense : "{arc["sense"]}";', '        timing_type : "combinational";']
            for table in DELAY_TABLES:
                lines += table_lines(table, template_name("delay", *shape), slews, loads, arc[table], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc["related"]}";']
            for table in POWER_TABLES:
                lines += table_lines(table, template_name("power", *shape), slews, loads, arc[table], 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def templates(results):
    shapes = sorted({(len(result["slews"]), len(result["loads"])) for result in results if result["arcs"]})
    lines = []
    for rows, columns in shapes:
        for kind, group, slew in (("delay", "lu_table_template", "input_net_transition"),
                                  ("power", "power_lut_template", "input_transition_time")):
            lines += [f'  {group} ("{template_name(kind, rows, columns)}") {{', f'    variable_1 : "{slew}";',
                      '    variable_2 : "total_output_net_capacitance";',
                      f'    index_1 ("{", ".join(str(one) for one in range(1, rows + 1))}");',
                      f'    index_2 ("{", ".join(str(one) for one in range(1, columns + 1))}");', "  }"]
    return lines


def library(corner, results):
    """The Liberty text of one corner, its cells in the library's order."""
    cells = [results[name] for name in order(results)]
    temp, vdd = number(cells[0]["temp"]), number(cells[0]["vdd"])
    name = f"irtile__{corner}"
    lines = [f"/* {GENERATOR} */", f'library ("{name}") {{', '  technology ("cmos");',
             f'  comment : "measured on the netlists of signoff extract with a largest transient step of '
             f'{number(cells[0]["step"])} ps";', '  delay_model : "table_lookup";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
             '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;", f"  nom_voltage : {vdd};", f"  nom_temperature : {temp};",
             f'  operating_conditions ("{corner}") {{', "    process : 1;", f"    voltage : {vdd};",
             f"    temperature : {temp};", "  }", f'  default_operating_conditions : "{corner}";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines.append("  slew_derate_from_library : 1;")
    for supply in SUPPLIES:
        lines.append(f'  voltage_map ("{supply}", {vdd if SUPPLIES[supply][0] in ("primary_power", "nwell") else 0});')
    lines += templates(cells)
    for cell in cells:
        lines += [""] + cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.views.liberty")
    parser.add_argument("--results", default=Path("build/char/results"), type=Path)
    parser.add_argument("--out", default=Path("build/lib"), type=Path)
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.results)
        views = {Path(f"irtile__{corner}.lib"): library(corner, results) for corner, results in corners.items()}
        write(views, args.out)
    except (LibertyError, OSError) as error:
        print(f"irtile.views.liberty: {error}", file=sys.stderr)
        return 1
    for corner, results in corners.items():
        print(f"wrote {args.out / f'irtile__{corner}.lib'}: {', '.join(order(results))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from irtile.build import write
from irtile.characterise import library
from irtile.characterise.session import SessionError
from irtile.study import report as reports
from irtile.tiler.__main__ import MACROS
from irtile.tiler.macro import BUS_PINS, DIRECTIONS, SUPPLIES, macro_name
from irtile.views import verilog
from irtile.views.liberty import DELAY_TABLES, SENSES, number, table_lines

GENERATOR = "written by python -m irtile.tiler.timing"
GRID = library.ADDER
TEMPLATE = f"delay_{len(GRID.slews)}x{len(GRID.loads)}"

# OpenSTA 3.1.0 writes the area attribute of write_timing_model without its semicolon.
UNTERMINATED_AREA = re.compile(r"^(\s*area\s*:\s*[0-9.eE+-]+)\s*$", re.M)
BIT = re.compile(r"^(\w+)\[(\d+)\]$")


class TimingError(Exception):
    pass


def run_sta(script, folder, name, error=None):
    """Run one OpenSTA script and give its output, refusing any error or warning that it prints."""
    error = error or TimingError
    if shutil.which("sta") is None:
        raise error("sta is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.tcl").write_text(script)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    for row, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith(("Error", "Warning")):
            raise error(f"{log}:{row}: OpenSTA reported {line.strip()!r}")
    if done.returncode:
        raise error(f"{log}: sta exited with {done.returncode}")
    return text, log


def macros(bits=8):
    return [(macro_name(adder, bits, tie_low), adder, tie_low) for adder, tie_low in MACROS["stack"]]


def model_script(macro, cell_library, structural, folder):
    """The Tcl that writes one timing model of the macro at each input slew of the grid."""
    lines = [f"read_liberty {{{Path(cell_library).resolve()}}}", f"read_verilog {{{Path(structural).resolve()}}}",
             f"link_design {macro}"]
    for index, slew in enumerate(GRID.slews):
        lines += [f"set_input_transition {number(slew)} [all_inputs]",
                  f"write_timing_model -library_name {macro}_{index} -cell_name {macro} "
                  f"{{{(Path(folder) / f'{macro}.{index}.lib').resolve()}}}"]
    return "\n".join(lines + ["exit"]) + "\n"


def pins_of(cell):
    """Every pin group of a cell, those inside its bus groups included."""
    found = list(cell.children("pin"))
    for bus in cell.children("bus"):
        found += bus.children("pin")
    return found


def values(group, kind, path, where):
    """The index and values of one table of a write_timing_model file, which depend on the load alone."""
    tables = group.children(kind)
    if len(tables) != 1:
        raise TimingError(f"{path}:{group.line}: {where}: expected one {kind} table, read {len(tables)}")
    table = tables[0]
    read = {}
    for name in ("index_1", "values"):
        entries = table.complex.get(name, [])
        if len(entries) != 1 or len(entries[0]) != 1:
            raise TimingError(f"{path}:{table.line}: {where}, {kind}: expected one quoted {name}")
        try:
            read[name] = verilog.numbers(entries[0][0], path, f"{where}, {kind} {name}")
        except verilog.VerilogError as error:
            raise TimingError(str(error)) from None
    if "index_2" in table.complex or len(read["values"]) != len(read["index_1"]):
        raise TimingError(f"{path}:{table.line}: {where}, {kind}: not one value for each load")
    return read["index_1"], read["values"]


def read_model(path, macro):
    """(input capacitances, {(related, pin): {sense, table: [value at each load]}}) of one timing model."""
    if not path.is_file():
        raise TimingError(f"{path}: OpenSTA wrote no timing model")
    try:
        top = verilog.Parser(path, UNTERMINATED_AREA.sub(r"\1;", path.read_text())).library()
    except verilog.VerilogError as error:
        raise TimingError(str(error)) from None
    cells = [cell for cell in top.children("cell") if cell.arguments == [macro]]
    if len(cells) != 1:
        raise TimingError(f"{path}: expected one cell {macro}, read {len(cells)}")
    capacitance, arcs = {}, {}
    for pin in pins_of(cells[0]):
        name, direction = pin.arguments[0], pin.attributes.get("direction")
        if direction == "input":
            try:
                capacitance[name], = verilog.numbers(pin.attributes.get("capacitance", ""), path,
                                                     f"the capacitance of pin {name}")
            except (verilog.VerilogError, ValueError):
                raise TimingError(f"{path}:{pin.line}: pin {name} has no capacitance that reads as one number") \
                    from None
            continue

        # the supplies stand as pg_pin groups of their own
        if direction == "inout" and name in SUPPLIES:
            continue
        if direction != "output":
            raise TimingError(f"{path}:{pin.line}: pin {name} is {direction!r}, not an input or an output")
        for timing in pin.children("timing"):
            # write_timing_model leaves the sense out of a non-unate arc
            related, sense = timing.attributes.get("related_pin"), timing.attributes.get("timing_sense", "non_unate")
            where = f"arc {related} to {name}"
            if not related or sense not in SENSES or timing.attributes.get("timing_type") != "combinational":
                raise TimingError(f"{path}:{timing.line}: {where} is not a combinational arc with a timing sense")
            if (related, name) in arcs:
                raise TimingError(f"{path}:{timing.line}: a second {where}")
            arc = arcs[related, name] = {"sense": sense}
            for kind in DELAY_TABLES:
                loads, found = values(timing, kind, path, where)
                if tuple(loads) != GRID.loads:
                    raise TimingError(f"{path}:{timing.line}: {where}, {kind}: loads {loads}, not the slices' "
                                      f"{list(GRID.loads)}")
                arc[kind] = found
    if not arcs:
        raise TimingError(f"{path}: the timing model holds no arc")
    return capacitance, arcs


def merge(models, path):
    """One table over slew and load for each arc, from one model at each slew of the grid."""
    if len(models) != len(GRID.slews):
        raise TimingError(f"{path}: {len(models)} timing models for the {len(GRID.slews)} slews of the grid")
    capacitance, first = models[0]
    merged = {key: {"sense": arc["sense"], **{kind: [] for kind in DELAY_TABLES}} for key, arc in first.items()}
    for index, (other, arcs) in enumerate(models):
        if other != capacitance or set(arcs) != set(first):
            raise TimingError(f"{path}: the model at slew {number(GRID.slews[index])} ns has other pins or arcs "
                              f"than the one at {number(GRID.slews[0])} ns")
        for key, arc in arcs.items():
            if arc["sense"] != first[key]["sense"]:
                raise TimingError(f"{path}: arc {key[0]} to {key[1]} changes its sense with the input slew")
            for kind in DELAY_TABLES:
                merged[key][kind].append(arc[kind])
    return capacitance, merged


def bus_order(names):
    """Scalar pins and bus bits in the order of the macro's ports, bits from 0 up."""
    ports = list(DIRECTIONS)

    def place(name):
        match = BIT.match(name)
        base, bit = (match[1], int(match[2])) if match else (name, -1)
        return ports.index(base) if base in ports else len(ports), bit
    return sorted(names, key=place)


def carry_functions(bits, tie_low):
    """{output: Liberty function} of the ripple adder, each carry written once inside the next."""
    carry, found = None if tie_low else "CI", {}
    for bit in range(bits):
        a, b = f"A[{bit}]", f"B[{bit}]"
        found[f"S[{bit}]"] = f"{a}^{b}" if carry is None else f"{a}^{b}^{carry}"
        carry = f"({a}&{b})" if carry is None else f"(({a}&{b})|(({a}|{b})&{carry}))"
    found["CO"] = carry
    return found


def cell_lines(macro, area, capacitance, arcs, functions):
    lines = [f'  cell ("{macro}") {{', f"    area : {number(area)};", "    is_macro_cell : true;",
             '    pg_pin ("VPWR") {', '      pg_type : "primary_power";', '      voltage_name : "VPWR";', "    }",
             '    pg_pin ("VGND") {', '      pg_type : "primary_ground";', '      voltage_name : "VGND";', "    }"]
    inputs = bus_order(list(capacitance))
    pins = inputs + bus_order(sorted({pin for _, pin in arcs}))
    open_bus = None
    for pin in pins + [None]:
        match = BIT.match(pin) if pin else None
        bus = match[1] if match and match[1] in BUS_PINS else None
        if open_bus and bus != open_bus:
            lines.append("    }")
            open_bus = None
        if pin is None:
            break
        if bus and bus != open_bus:
            direction = "input" if pin in capacitance else "output"
            lines += [f'    bus ("{bus}") {{', f"      bus_type : {bus};", f'      direction : "{direction}";']
            open_bus = bus
        pad = "      " if bus else "    "
        if pin in capacitance:
            lines += [f'{pad}pin ("{pin}") {{', f'{pad}  direction : "input";',
                      f"{pad}  capacitance : {number(capacitance[pin])};", f'{pad}  related_power_pin : "VPWR";',
                      f'{pad}  related_ground_pin : "VGND";', f"{pad}}}"]
            continue
        lines += [f'{pad}pin ("{pin}") {{', f'{pad}  direction : "output";', f'{pad}  function : "{functions[pin]}";',
                  f"{pad}  max_capacitance : {number(max(GRID.loads))};", f'{pad}  related_power_pin : "VPWR";',
                  f'{pad}  related_ground_pin : "VGND";']
        for related in inputs:
            arc = arcs.get((related, pin))
            if not arc:
                continue
            lines += [f"{pad}  timing () {{", f'{pad}    related_pin : "{related}";',
                      f'{pad}    timing_sense : "{arc["sense"]}";', f'{pad}    timing_type : "combinational";']
            for kind in DELAY_TABLES:
                lines += table_lines(kind, TEMPLATE, GRID.slews, GRID.loads, arc[kind], len(pad) + 4)
            lines.append(f"{pad}  }}")
        lines.append(f"{pad}}}")
    lines.append("  }")
    return lines


def liberty(macro, corner, area, capacitance, arcs, functions, bits=8):
    """The Liberty text of one macro at one corner."""
    name = f"{macro}__{corner.name}"
    vdd, temp = number(corner.vdd), number(corner.temp)
    lines = [f"/* {GENERATOR} */", f'library ("{name}") {{', '  technology ("cmos");',
             '  comment : "OpenSTA write_timing_model of the structural Verilog on the library\'s cells, one model '
             'at each input slew";',
             '  delay_model : "table_lookup";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
             '  current_unit : "1mA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);", "  nom_process : 1;", f"  nom_voltage : {vdd};",
             f"  nom_temperature : {temp};", f'  operating_conditions ("{corner.name}") {{', "    process : 1;",
             f"    voltage : {vdd};", f"    temperature : {temp};", "  }",
             f'  default_operating_conditions : "{corner.name}";']
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                  f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    lines += ["  slew_derate_from_library : 1;", f'  voltage_map ("VPWR", {vdd});', '  voltage_map ("VGND", 0);',
              f'  lu_table_template ("{TEMPLATE}") {{', '    variable_1 : "input_net_transition";',
              '    variable_2 : "total_output_net_capacitance";',
              f'    index_1 ("{", ".join(str(one) for one in range(1, len(GRID.slews) + 1))}");',
              f'    index_2 ("{", ".join(str(one) for one in range(1, len(GRID.loads) + 1))}");', "  }"]
    for bus in BUS_PINS:
        lines += [f'  type ("{bus}") {{', "    base_type : array;", "    data_type : bit;",
                  f"    bit_width : {bits};", f"    bit_from : {bits - 1};", "    bit_to : 0;", "  }"]
    lines += [""] + cell_lines(macro, area, capacitance, arcs, functions) + ["}", ""]
    return "\n".join(lines)


def read_tables(path, macro):
    """{(related, pin): {table: (slews, loads, rows)}} of a macro Liberty that this command wrote."""
    if not Path(path).is_file():
        raise TimingError(f"{path}: the Liberty of {macro} is missing")
    try:
        top = verilog.Parser(Path(path)).library()
        cells = [cell for cell in top.children("cell") if cell.arguments == [macro]]
        if len(cells) != 1:
            raise TimingError(f"{path}: expected one cell {macro}, read {len(cells)}")
        found = {}
        for pin in pins_of(cells[0]):
            for timing in pin.children("timing"):
                key = (timing.attributes.get("related_pin"), pin.arguments[0])
                if key in found or not key[0]:
                    raise TimingError(f"{path}:{timing.line}: a second arc or one without a related pin")
                found[key] = {}
                for kind in DELAY_TABLES:
                    tables = timing.children(kind)
                    if len(tables) != 1:
                        raise TimingError(f"{path}:{timing.line}: arc {key[0]} to {key[1]} has "
                                          f"{len(tables)} {kind} tables")
                    table = tables[0]
                    where = f"arc {key[0]} to {key[1]}, {kind}"
                    slews = verilog.numbers(table.complex["index_1"][0][0], path, where)
                    loads = verilog.numbers(table.complex["index_2"][0][0], path, where)
                    rows = [verilog.numbers(line, path, where) for line in table.complex["values"][0]]
                    if len(rows) != len(slews) or any(len(line) != len(loads) for line in rows):
                        raise TimingError(f"{path}:{table.line}: {where}: the values do not fit the indexes")
                    found[key][kind] = (slews, loads, rows)
    except (verilog.VerilogError, KeyError, IndexError) as error:
        raise TimingError(f"{path}: cannot read the tables of {macro} ({error})") from None
    return found


def lookup(table, slew, load):
    """The table's value at one slew and load, linear between grid points and refused outside the grid."""
    slews, loads, rows = table
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise TimingError(f"slew {number(slew)} and load {number(load)} lie outside the table")

    def bracket(points, value):
        index = max(0, min(len(points) - 2, next(i for i in range(len(points) - 1) if value <= points[i + 1])))
        return index, (value - points[index]) / (points[index + 1] - points[index])

    row, across = bracket(slews, slew)
    column, down = bracket(loads, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * down
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * down
    return low + (high - low) * across


def specify_pairs(arcs):
    """{(related, pin): (rise, fall)} at the middle grid point, as the cells' Verilog takes them."""
    middle_slew, middle_load = len(GRID.slews) // 2, len(GRID.loads) // 2
    inputs = bus_order(sorted({related for related, _ in arcs}))
    outputs = bus_order(sorted({pin for _, pin in arcs}))
    return {(related, pin): (arcs[related, pin]["cell_rise"][middle_slew][middle_load],
                             arcs[related, pin]["cell_fall"][middle_slew][middle_load])
            for pin in outputs for related in inputs if (related, pin) in arcs}


def build(structural, cell_libraries, lef, folder, corners, bits=8):
    """{relative path: text} of each macro's Liberty at every corner and its Verilog with a specify block."""
    found = {}
    for macro, adder, tie_low in macros(bits):
        source = Path(structural) / f"{macro}.v"
        if not source.is_file():
            raise TimingError(f"{source}: the structural Verilog of {macro} is missing; run python -m irtile.tiler")
        area = reports.area(Path(lef) / f"{macro}.lef", macro)
        functions = carry_functions(bits, tie_low)
        typical = None
        for corner in corners:
            cells = Path(cell_libraries) / f"irtile__{corner.name}.lib"
            if not cells.is_file():
                raise TimingError(f"{cells}: the cells' Liberty of {corner.name} is missing")
            run = Path(folder) / corner.name
            run_sta(model_script(macro, cells, source, run), run, macro, TimingError)
            models = [read_model(run / f"{macro}.{index}.lib", macro) for index in range(len(GRID.slews))]
            capacitance, arcs = merge(models, run / f"{macro}.lib")
            missing = sorted(set(functions) - {pin for _, pin in arcs})
            if missing:
                raise TimingError(f"{run}: the timing model of {macro} has no arc to {', '.join(missing)}")
            found[Path("lib") / f"{macro}__{corner.name}.lib"] = liberty(macro, corner, area, capacitance, arcs,
                                                                          functions, bits)
            typical = typical or arcs
        found[Path("verilog") / f"{macro}.v"] = verilog.with_specify(
            source, macro, specify_pairs(typical), Path("lib") / f"{macro}__{corners[0].name}.lib", GENERATOR)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.tiler.timing")
    parser.add_argument("--structural", default=Path("build/macros"), type=Path,
                        help="folder of the macros' structural Verilog, which python -m irtile.tiler writes")
    parser.add_argument("--lib", default=Path("build/lib"), type=Path, help="folder of the cells' Liberty")
    parser.add_argument("--lef", default=Path("build/lef"), type=Path, help="folder of the macros' LEF")
    parser.add_argument("--runs", default=Path("build/macro_timing"), type=Path)
    parser.add_argument("--out", default=Path("build"), type=Path)
    parser.add_argument("--limits", default=library.LIMITS, type=Path, help="the file that names the corners")
    args = parser.parse_args(argv)
    try:
        views = build(args.structural, args.lib, args.lef, args.runs, library.corners(args.limits))
        write(views, args.out)
    except (TimingError, SessionError, reports.ReportError, verilog.VerilogError, OSError) as error:
        print(f"irtile.tiler.timing: {error}", file=sys.stderr)
        return 1
    for relative in views:
        print(f"wrote {args.out / relative}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

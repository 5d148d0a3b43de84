import argparse
import dataclasses
import sys
from pathlib import Path

from irtile import schematic
from irtile.characterise import session
from irtile.characterise.session import SessionError

CELL = "fa_fb_1"
GENERATOR = "python -m irtile.characterise.sizing"

TEMP = 25.0
VDD = 1.8
SLEW = 0.04
LOAD = 5e-15
STEP = 1e-12

# CI alone decides CO when A and B differ, through the bridge device in both networks
SIDES = (("A=1 B=0", 1, 0), ("A=0 B=1", 0, 1))
EDGES = ("rise", "fall")

# device name prefix of each group, and the widths in um that its layout can draw
GROUPS = {"carry": "XCARRY_", "sum": "XSUM_", "carry_out": "XCO_", "sum_out": "XS_"}
LIMITS = {
    ("carry", "nfet"): (0.42, 0.64), ("carry", "pfet"): (0.42, 1.0),
    ("sum", "nfet"): (0.42, 0.64), ("sum", "pfet"): (0.42, 1.0),
    ("carry_out", "nfet"): (0.42, 0.82), ("carry_out", "pfet"): (0.42, 1.2),
    ("sum_out", "nfet"): (0.42, 0.82), ("sum_out", "pfet"): (0.42, 1.2),
}

RESULT = "irtile-sizing"


class SizingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    """nfet and pfet widths in um of the carry gate, the sum gate and the CO inverter."""
    carry: tuple
    sum: tuple
    carry_out: tuple

    def widths(self):
        return {(group, kind): width for group in ("carry", "sum", "carry_out")
                for kind, width in zip(("nfet", "pfet"), getattr(self, group))}


@dataclasses.dataclass(frozen=True)
class Result:
    sizing: Sizing
    rise: float
    fall: float
    rise_side: str
    fall_side: str


# from the smallest cell, through the carry gate at its limits, to the sizings that balance the two edges
SIZINGS = (
    Sizing((0.42, 0.42), (0.42, 0.42), (0.42, 0.42)),
    Sizing((0.64, 1.0), (0.42, 0.42), (0.52, 0.84)),
    Sizing((0.64, 1.0), (0.64, 1.0), (0.52, 0.84)),
    Sizing((0.64, 1.0), (0.42, 0.42), (0.82, 0.64)),
    Sizing((0.52, 1.0), (0.42, 0.42), (0.82, 0.64)),
    Sizing((0.47, 1.0), (0.42, 0.42), (0.82, 0.64)),
    Sizing((0.42, 1.0), (0.42, 0.42), (0.82, 0.70)),
)


def group(device, path):
    found = [name for name, prefix in GROUPS.items() if device.name.upper().startswith(prefix)]
    if len(found) != 1:
        raise SizingError(f"{path}: {device.name} belongs to none of the groups {', '.join(GROUPS.values())}")
    return found[0]


def widths(cell):
    """The one width of each group and device kind in a schematic."""
    found = {}
    for device in cell.devices:
        found.setdefault((group(device, cell.path), device.kind), set()).add(device.width)
    missing = [key for key in LIMITS if key not in found]
    if missing:
        raise SizingError(f"{cell.path}: no {missing[0][1]} in the {missing[0][0]} group")
    for key, values in found.items():
        if len(values) > 1:
            raise SizingError(f"{cell.path}: the {key[1]}s of the {key[0]} group differ in width: {sorted(values)}")
    return {key: values.pop() for key, values in found.items()}


def check(sizes, where):
    for (name, kind), width in sizes.items():
        low, high = LIMITS[name, kind]
        if not low <= width <= high:
            raise SizingError(f"{where}: the {name} {kind} width {width:g} um is outside {low:g} to {high:g} um")


def sizing_of(sizes):
    return Sizing(*((sizes[name, "nfet"], sizes[name, "pfet"]) for name in ("carry", "sum", "carry_out")))


def subcircuit(cell, sizes, name):
    lines = [f".subckt {name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        width = sizes[group(device, cell.path), device.kind]
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={width:g} l={device.length:g}")
    lines.append(f".ends {name}")
    return lines


def stop():
    return session.RAMP_START + session.ramp(SLEW) + session.SETTLE + session.SETTLE_PER_FARAD * LOAD


def expected(side, edge, after):
    """CO and S levels around a CI edge at one side state."""
    carry_in = (edge == "rise") == after
    _, a, b = SIDES[side]
    return {"CO": int(a + b + carry_in >= 2), "S": (a + b + carry_in) % 2}


def cases():
    return [(side, edge) for side in range(len(SIDES)) for edge in EDGES]


def label(index, side, edge):
    return f"{index}_{side}_{edge}"


def node(port, name):
    kind = session.SUPPLY_PORTS.get(port)
    return {"supply": "vpwr", "ground": "0"}.get(kind, f"{port.lower()}_{name}")


def instance(cell, subcircuit_name, index, side, edge):
    """One copy at one side state, with its own sources and loads, for one CI edge."""
    name = label(index, side, edge)
    _, a, b = SIDES[side]
    low, high = (0, VDD) if edge == "rise" else (VDD, 0)
    start, end = session.RAMP_START, session.RAMP_START + session.ramp(SLEW)
    return [f"x{name} {' '.join(node(port, name) for port in cell.ports)} {subcircuit_name}",
            f"va_{name} a_{name} 0 {session.number(a * VDD)}",
            f"vb_{name} b_{name} 0 {session.number(b * VDD)}",
            f"vci_{name} ci_{name} 0 pwl(0 {session.number(low)} {session.number(start)} {session.number(low)} "
            f"{session.number(end)} {session.number(high)})",
            f"cs_{name} s_{name} 0 {LOAD:g}", f"cco_{name} co_{name} 0 {LOAD:g}"]


def keys():
    found = []
    for side, edge in cases():
        found.append(f"delay_{side}_{edge}")
        found += [f"level_{output}_{side}_{edge}_{moment}" for output in ("CO", "S") for moment in ("before", "after")]
    return found


def measurements(index):
    lines, half = [], session.number(VDD / 2)
    # meas cannot find a value at the last time point itself
    settled = session.number(stop() - STEP)
    for side, edge in cases():
        name = label(index, side, edge)
        lines.append(f"meas tran delay_{name} trig v(ci_{name}) val={half} {edge}=1 "
                     f"targ v(co_{name}) val={half} {edge}=1")
        for output in ("CO", "S"):
            for moment, time in (("before", session.number(session.RAMP_START)), ("after", settled)):
                lines.append(f"meas tran level_{output}_{name}_{moment} find v({output.lower()}_{name}) at={time}")
    pairs = [(f"delay_{side}_{edge}", f"delay_{label(index, side, edge)}") for side, edge in cases()]
    pairs += [(f"level_{output}_{side}_{edge}_{moment}", f"level_{output}_{label(index, side, edge)}_{moment}")
              for side, edge in cases() for output in ("CO", "S") for moment in ("before", "after")]
    lines.append(f"echo {RESULT} {index} " + " ".join(f"{key} $&{vector}" for key, vector in pairs))
    return lines


def deck(cell, sizings, model_file):
    lines = [f"* written by {GENERATOR}", f'.lib "{model_file}" tt', f".temp {TEMP:g}", f"vdd vpwr 0 {VDD:g}"]
    fixed = widths(cell)
    for index, sizing in enumerate(sizings):
        sizes = {**fixed, **sizing.widths()}
        check(sizes, f"sizing {index + 1}")
        name = f"{cell.name}_sizing{index + 1}"
        lines += subcircuit(cell, sizes, name)
        for side, edge in cases():
            lines += instance(cell, name, index, side, edge)
    lines += [".control", session.ONE_THREAD, "set noaskquit", f"tran 1e-12 {session.number(stop())} 0 {session.number(STEP)}"]
    for index in range(len(sizings)):
        lines += measurements(index)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, count, log):
    """The measured values of each sizing, from the result lines of the log."""
    found = session.results(text, count, log, RESULT, SizingError)
    for index in range(count):
        missing = [key for key in keys() if key not in found.get(index, {})]
        if missing:
            raise SizingError(f"{log}: sizing {index + 1}: no {missing[0]} was measured")
    return [found[index] for index in range(count)]


def check_levels(values, number):
    """Refuse a sizing whose outputs do not sit within 10 % of the rails that the adder's function gives."""
    for side, edge in cases():
        for moment in ("before", "after"):
            for output, level in expected(side, edge, moment == "after").items():
                value = values[f"level_{output}_{side}_{edge}_{moment}"]
                if abs(value - level * VDD) > 0.1 * VDD:
                    raise SizingError(f"sizing {number}: {output} reads {value:.4g} V {moment} CI {edge}s with "
                                      f"{SIDES[side][0]}, not the {'high' if level else 'low'} rail")


def worst(delays):
    """The slowest (delay, side state) of {side state: delay}."""
    if not delays:
        raise SizingError("no side state was measured")
    side = max(delays, key=lambda name: delays[name])
    return delays[side], side


def run(sizings, folder, cells=schematic.CELLS, model_file=None):
    """Measure every sizing in one ngspice process and give one Result each."""
    sizings = list(sizings)
    if not sizings:
        raise SizingError("the sweep needs at least one sizing")
    cell = schematic.read(CELL, cells)
    text, log = session.batch(deck(cell, sizings, model_file or session.models()), folder, "sizing")
    results = []
    for number, (sizing, values) in enumerate(zip(sizings, parse(text, len(sizings), log)), 1):
        check_levels(values, number)
        rise = worst({SIDES[side][0]: values[f"delay_{side}_rise"] for side in range(len(SIDES))})
        fall = worst({SIDES[side][0]: values[f"delay_{side}_fall"] for side in range(len(SIDES))})
        results.append(Result(sizing, rise[0], fall[0], rise[1], fall[1]))
    return results


def chosen(sizings, cell):
    """The number of the row that the schematic holds."""
    held = sizing_of(widths(cell))
    for number, sizing in enumerate(sizings, 1):
        if sizing == held:
            return number
    raise SizingError(f"{cell.path}: its sizing {held} is not one of the sweep's rows")


def pair(widths):
    return "/".join(f"{width:.2f}" for width in widths)


def table(results):
    header = ("row", "carry n/p", "sum n/p", "CO inverter n/p", "CI to CO rise (ps)", "CI to CO fall (ps)")
    rows = [(str(number), pair(one.sizing.carry), pair(one.sizing.sum), pair(one.sizing.carry_out),
             f"{one.rise * 1e12:.1f}", f"{one.fall * 1e12:.1f}") for number, one in enumerate(results, 1)]
    sizes = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(text.ljust(size) for text, size in zip(header, sizes)).rstrip(), rule]
    lines += ["  ".join(text.ljust(size) for text, size in zip(row, sizes)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default="build/sizing", type=Path)
    parser.add_argument("--schematics", default=schematic.CELLS, type=Path)
    args = parser.parse_args(argv)
    try:
        cell = schematic.read(CELL, args.schematics)
        fixed = widths(cell)
        number = chosen(SIZINGS, cell)
        results = run(SIZINGS, args.out, args.schematics)
    except (SizingError, SessionError, schematic.SchematicError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    held = results[number - 1]
    print(table(results))
    print(f"Row {number} is the sizing of {CELL}, and its slower side state is {held.rise_side} for CI rising and "
          f"{held.fall_side} for CI falling.")
    print(f"Every row keeps the S inverter at n/p {pair((fixed['sum_out', 'nfet'], fixed['sum_out', 'pfet']))}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

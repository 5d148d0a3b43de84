import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

from irtile.characterise import library, session
from irtile.characterise.session import SessionError
from irtile.study import report as reports
from irtile.study.carry import KIT_CELL, KIT_LEF, extract_command, kit_file, shown
from irtile.tiler import timing
from irtile.tiler.timing import run_sta

GENERATOR = "python -m irtile.study.ripple"

BITS = 8
SLEW = 0.04
LOAD = 0.005
LIMIT = 0.10

# Time after the input edge for the slowest subject, the kit chain falling, to settle: about 3.2 ns at tt and
# 5.5 ns at ss. A run that ends too soon fails the level check rather than giving a short delay.
SETTLE = {"tt": 5e-9, "ss": 8e-9}

MACROS = ("rca8_fb", "rca8_cfa")
TIED = "rca8_fb_ci0"
TIED_PIN = "B[0]"
CHAIN = "fa_1 chain"
KIT_PORTS = {"CIN": "CI", "COUT": "CO", "SUM": "S"}

FULL = (1 << BITS) - 1
PATTERNS = {"A=0xFF B=0x00": (FULL, 0), "A=0x00 B=0xFF": (0, FULL)}
TIED_PATTERN = "A=0xFF B[7:1]=0"
EDGES = ("rise", "fall")
OUTPUTS = ("CO", f"S[{BITS - 1}]")

# Bit 7 holds its sum, so the carry into it moves S[7] the same way as the input and CO not at all. The
# Liberty's S[7] arcs take the slower of this path and the one that ripples through bit 7.
HELD = FULL >> 1
HELD_PATTERN = "A=0x7F B=0x00"
TIED_HELD_PATTERN = "A=0x7F B[7:1]=0"

RESULT = "irtile-ripple"
STA_RESULT = "irtile-sta"


class RippleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """One edge on one input of one subject, with the others held at a pattern."""
    subject: str
    pattern: str
    a: int
    b: int
    pin: str
    direction: str
    timed: tuple = OUTPUTS

    def levels(self, pin_level):
        """{input: level} with the switched pin at pin_level."""
        found = {f"A[{bit}]": self.a >> bit & 1 for bit in range(BITS)}
        found.update({f"B[{bit}]": self.b >> bit & 1 for bit in range(BITS)})
        if self.subject != TIED:
            found["CI"] = 0
        found[self.pin] = pin_level
        return found

    def outputs(self, pin_level):
        """{output: level} that the sum gives with the switched pin at pin_level."""
        levels = self.levels(pin_level)
        a = sum(levels[f"A[{bit}]"] << bit for bit in range(BITS))
        b = sum(levels[f"B[{bit}]"] << bit for bit in range(BITS))
        total = a + b + levels.get("CI", 0)
        found = {f"S[{bit}]": total >> bit & 1 for bit in range(BITS)}
        found["CO"] = total >> BITS & 1
        return found

    def before(self):
        return self.outputs(0 if self.direction == "rise" else 1)

    def after(self):
        return self.outputs(1 if self.direction == "rise" else 0)

    def edge(self, output):
        before, after = self.before()[output], self.after()[output]
        if before == after:
            raise RippleError(f"{self.describe()}: {output} does not move")
        return "rise" if after else "fall"

    def describe(self):
        return f"{self.subject}, {self.pin} {self.direction} with {self.pattern}"


def cases():
    """Every case of the plan, both carry-in edges on both patterns and the tied macro from B[0], then the cases
    that hold bit 7."""
    found = [Case(subject, pattern, a, b, "CI", direction)
             for subject in MACROS + (CHAIN,) for pattern, (a, b) in PATTERNS.items() for direction in EDGES]
    found += [Case(TIED, TIED_PATTERN, FULL, 0, TIED_PIN, direction) for direction in EDGES]
    found += [Case(subject, HELD_PATTERN, HELD, 0, "CI", direction, OUTPUTS[1:])
              for subject in MACROS for direction in EDGES]
    found += [Case(TIED, TIED_HELD_PATTERN, HELD, 0, TIED_PIN, direction, OUTPUTS[1:]) for direction in EDGES]
    return found


def key(port):
    return port.lower().replace("[", "").replace("]", "")


@dataclasses.dataclass(frozen=True)
class Subject:
    name: str
    netlist: session.Netlist

    @property
    def chain(self):
        return self.name == CHAIN


def subjects(extracted, kit_extracted):
    found = [Subject(name, session.read_netlist(name, extracted)) for name in MACROS + (TIED,)]
    path = Path(kit_extracted) / f"{KIT_CELL}.spice"
    if not path.is_file():
        raise RippleError(f"{path}: the extracted netlist of {KIT_CELL} is missing; run "
                          f"{extract_command(kit_extracted)}")
    return found + [Subject(CHAIN, session.read_netlist(KIT_CELL, kit_extracted))]


class Deck:
    """Every subject in one circuit, each on its own supply, and one run after another."""

    def __init__(self, runs, subjects, model_file):
        self.runs = list(runs)
        self.subjects = list(subjects)
        self.model_file = model_file
        self.index = {subject.name: index for index, subject in enumerate(self.subjects)}
        unknown = sorted({case.subject for _, case in self.runs} - set(self.index))
        if unknown:
            raise RippleError(f"no netlist of {', '.join(unknown)}")

    def node(self, subject, port):
        if port in ("VGND", "VNB"):
            return "0"
        if port in ("VPWR", "VPB"):
            return f"r{self.index[subject]}_vpwr"
        return f"r{self.index[subject]}_{key(port)}"

    def supply(self, subject):
        return f"vdd{self.index[subject]}"

    def source(self, subject, port):
        return f"v{self.node(subject, port)}"

    def inputs(self, subject):
        ports = [f"{bus}[{bit}]" for bus in "AB" for bit in range(BITS)]
        return ports if subject == TIED else ports + ["CI"]

    @staticmethod
    def outputs():
        return [f"S[{bit}]" for bit in range(BITS)] + ["CO"]

    def instance(self, subject):
        name, netlist = subject.name, subject.netlist
        if not subject.chain:
            wanted = set(self.inputs(name) + self.outputs() + ["VPWR", "VGND"])
            if set(netlist.ports) != wanted:
                raise RippleError(f"{netlist.path}: the ports of {name} are {' '.join(netlist.ports)}, not "
                                  f"{' '.join(sorted(wanted))}")
            return [f"x{self.index[name]} {' '.join(self.node(name, port) for port in netlist.ports)} {name}"]
        lines = []
        for bit in range(BITS):
            carry_in = "CI" if bit == 0 else f"C[{bit}]"
            carry_out = "CO" if bit == BITS - 1 else f"C[{bit + 1}]"
            ports = {"A": f"A[{bit}]", "B": f"B[{bit}]", "CI": carry_in, "CO": carry_out, "S": f"S[{bit}]"}
            nodes = []
            for port in netlist.ports:
                port = KIT_PORTS.get(port, port)
                if port in ports:
                    nodes.append(self.node(name, ports[port]))
                elif port in ("VPWR", "VPB", "VGND", "VNB"):
                    nodes.append(self.node(name, port))
                else:
                    raise RippleError(f"{netlist.path}: port {port} of {netlist.cell} is neither a supply nor a pin "
                                      f"of a full adder")
            lines.append(f"x{self.index[name]}_{bit} {' '.join(nodes)} {netlist.cell}")
        return lines

    def text(self):
        lines = ["* irtile carry ripple session", f'.lib "{self.model_file}" ss']
        lines += [f'.include "{subject.netlist.path}"' for subject in self.subjects]
        for subject in self.subjects:
            name = subject.name
            lines.append(f"{self.supply(name)} {self.node(name, 'VPWR')} 0 dc 0")
            lines += self.instance(subject)
            lines += [f"{self.source(name, port)} {self.node(name, port)} 0 pwl(0 0 1 0)" for port in self.inputs(name)]
            lines += [f"c{self.node(name, port)} {self.node(name, port)} 0 {session.number(LOAD * 1e-12)}"
                      for port in self.outputs()]
        lines += [".control", session.ONE_THREAD, "set noaskquit"]

        # only the vectors that are measured, since every node of four macros over thousands of steps fills memory
        saved = [f"v({self.node(subject.name, port)})" for subject in self.subjects
                 for port in self.inputs(subject.name) + self.outputs()]
        lines.append("save " + " ".join(saved + [f"{self.supply(subject.name)}#branch" for subject in self.subjects]))
        corner = None
        for index, (at, case) in enumerate(self.runs):
            if at != corner:
                corner = at
                lines += session.corner_lines(corner, [self.supply(subject.name) for subject in self.subjects])
            lines += [f"* run {index}: {case.describe()} at {at.name}", f"echo {session.STARTED} {index}"]
            lines += self.transient(index, at, case)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def hold(self, subject, levels, vdd):
        return [f"alter {self.source(subject, port)} pwl = [ 0 {session.number(level * vdd)} 1 "
                f"{session.number(level * vdd)} ]" for port, level in levels.items()]

    def transient(self, index, corner, case):
        vdd, name = corner.vdd, case.subject
        start, end, stop = session.RAMP_START, session.RAMP_START + session.ramp(SLEW), stop_time(corner)
        settled = stop - 1e-12
        lines = []
        # every other subject sits still, so that no run depends on the one before it
        for subject in self.subjects:
            if subject.name != name:
                lines += self.hold(subject.name, {port: 0 for port in self.inputs(subject.name)}, vdd)
        lines += self.hold(name, {port: level for port, level in case.levels(0).items() if port != case.pin}, vdd)
        low, high = (0, vdd) if case.direction == "rise" else (vdd, 0)
        lines.append(f"alter {self.source(name, case.pin)} pwl = [ 0 {session.number(low)} {session.number(start)} "
                     f"{session.number(low)} {session.number(end)} {session.number(high)} ]")
        lines.append(f"tran 1e-12 {session.number(stop)} 0 {session.number(session.LARGEST_STEP)}")
        names = []
        for port in self.outputs():
            node = f"v({self.node(name, port)})"
            lines.append(f"meas tran first_{key(port)} find {node} at={session.number(start)}")
            lines.append(f"meas tran last_{key(port)} find {node} at={session.number(settled)}")
            names += [f"first_{key(port)}", f"last_{key(port)}"]
        for port in case.timed:
            lines.append(f"meas tran delay_{key(port)} trig v({self.node(name, case.pin)}) "
                         f"val={session.number(vdd / 2)} {case.direction}=1 targ v({self.node(name, port)}) "
                         f"val={session.number(vdd / 2)} {case.edge(port)}=1")
            names.append(f"delay_{key(port)}")
        lines.append(f"meas tran supply_charge integ i({self.supply(name)}) from={session.number(start)} "
                     f"to={session.number(stop)}")
        names.append("supply_charge")
        lines.append(f"echo {RESULT} {index} " + " ".join(f"{one} $&{one}" for one in names))
        lines.append("destroy all")
        return lines


def stop_time(corner):
    if corner.process not in SETTLE:
        raise RippleError(f"corner {corner.name}: no settling time for process {corner.process}")
    return session.RAMP_START + session.ramp(SLEW) + SETTLE[corner.process]


def expected_keys(case):
    ports = [f"S[{bit}]" for bit in range(BITS)] + ["CO"]
    return ([f"{side}_{key(port)}" for port in ports for side in ("first", "last")]
            + [f"delay_{key(port)}" for port in case.timed] + ["supply_charge"])


def parse(text, runs, log):
    """One dict of measured values for each run, refusing a run with a missing, garbled or repeated line."""
    found = session.results(text, len(runs), log, RESULT, RippleError)
    for index, (corner, case) in enumerate(runs):
        values = found.get(index)
        missing = [one for one in expected_keys(case) if values is None or one not in values]
        if missing:
            raise RippleError(f"{log}: {case.describe()} at {corner.name}: no {missing[0]} was measured")
    return [found[index] for index in range(len(runs))]


def check_levels(corner, case, values):
    """Refuse a run whose outputs do not sit within 10 % of the rails that the sum gives, before and after."""
    for side, levels in (("first", case.before()), ("last", case.after())):
        for port, level in levels.items():
            read = values[f"{side}_{key(port)}"]
            if abs(read - level * corner.vdd) > 0.1 * corner.vdd:
                raise RippleError(f"{case.describe()} at {corner.name}: {port} reads {read:.4g} V "
                                  f"({'before' if side == 'first' else 'after'} the edge), not the "
                                  f"{'high' if level else 'low'} rail")


@dataclasses.dataclass(frozen=True)
class Measured:
    case: Case
    corner: str
    output: str
    delay: float
    energy: float
    sta: float = None

    def difference(self):
        return difference(self.delay, self.sta)


def simulate(chosen, corners, folder, model_file=None):
    """[Measured] of every case at every corner, from one ngspice session."""
    runs = [(corner, case) for corner in corners for case in cases()]
    deck = Deck(runs, chosen, model_file or session.models())
    text, log = session.batch(deck.text(), folder, "ripple", [case for _, case in runs])
    found = []
    for (corner, case), values in zip(runs, parse(text, runs, log)):
        check_levels(corner, case, values)
        energy = -values["supply_charge"] * corner.vdd
        for port in case.timed:
            delay = values[f"delay_{key(port)}"]
            if delay <= 0:
                raise RippleError(f"{log}: {case.describe()} at {corner.name}: {port} moved {-delay:.3g} s "
                                  f"before the input")
            found.append(Measured(case, corner.name, port, delay, energy))
    return found


def difference(spice, sta):
    """OpenSTA's figure less ngspice's, as a share of ngspice's."""
    if not (math.isfinite(spice) and math.isfinite(sta)) or spice <= 0 or sta <= 0:
        raise RippleError(f"{spice!r} from ngspice and {sta!r} from OpenSTA are not both positive delays")
    return (sta - spice) / spice


def within(spice, sta, limit=LIMIT):
    return abs(difference(spice, sta)) <= limit


def sta_script(macro, corner, library_file, verilog_files, timed):
    """The Tcl that times each (index, case, output) of one macro at one corner."""
    lines = [f"read_liberty {{{library_file}}}"]
    lines += [f"read_verilog {{{path}}}" for path in verilog_files]
    lines += [f"link_design {macro}", f"set_input_transition {SLEW} [all_inputs]", f"set_load {LOAD} [all_outputs]"]
    for index, case, output in timed:
        held = {port: level for port, level in case.levels(0).items() if port != case.pin}
        for level in (0, 1):
            ports = " ".join(port for port, one in held.items() if one == level)
            if ports:
                lines.append(f"set_case_analysis {level} [get_ports {{{ports}}}]")
        lines += [f"set ends [find_timing_paths -{case.direction}_from [get_ports {{{case.pin}}}] "
                  f"-{case.edge(output)}_to [get_ports {{{output}}}] -unconstrained -path_delay max]",
                  f"foreach end $ends {{ puts \"{STA_RESULT} {index} arrival [$end data_arrival_time]\" }}",
                  f"unset_case_analysis [get_ports {{{' '.join(held)}}}]"]
    lines.append("exit")
    return "\n".join(lines) + "\n"


def sta_arrivals(text, count, log):
    """{index: arrival in s}, refusing a missing, garbled or repeated line."""
    found = session.results(text, count, log, STA_RESULT, RippleError)
    missing = [index for index in range(count) if "arrival" not in found.get(index, {})]
    if missing:
        raise RippleError(f"{log}: OpenSTA found no path for timing {missing[0]}")
    return {index: values["arrival"] for index, values in found.items()}


def time_macros(measured, libraries, verilog, folder):
    """measured with OpenSTA's figure of every macro case filled in."""
    found = list(measured)
    for macro in MACROS + (TIED,):
        for corner in sorted({one.corner for one in found}):
            timed = [(index, one.case, one.output) for index, one in enumerate(found)
                     if one.case.subject == macro and one.corner == corner]
            library_file = Path(libraries) / f"irtile__{corner}.lib"
            files = [Path(verilog) / f"{macro}.v"]
            for path in [library_file] + files:
                if not path.is_file():
                    raise RippleError(f"{path}: missing, so OpenSTA cannot time {macro} at {corner}")
            numbered = [(number, case, output) for number, (_, case, output) in enumerate(timed)]
            script = sta_script(macro, corner, library_file.resolve(), [path.resolve() for path in files], numbered)
            text, log = run_sta(script, folder, f"{macro}.{corner}", RippleError)
            arrivals = sta_arrivals(text, len(timed), log)
            for number, (index, _, _) in enumerate(timed):
                found[index] = dataclasses.replace(found[index], sta=arrivals[number])
    return found


@dataclasses.dataclass(frozen=True)
class Compared:
    """One output edge of a macro's Liberty at the bench's slew and load, beside the slowest case in ngspice."""
    macro: str
    corner: str
    pin: str
    direction: str
    output: str
    edge: str
    liberty: float
    spice: float

    def difference(self):
        return difference(self.spice, self.liberty)


def compare_liberty(rows, libraries):
    """[Compared] for each output edge of every macro at every corner, against the slowest case of that edge.

    A Liberty table holds one output edge whichever input edge makes it, so the cases are grouped by the edge
    of the output and not by that of the input.
    """
    found = []
    groups = {}
    for one in rows:
        if one.case.subject != CHAIN:
            group = (one.case.subject, one.corner, one.case.pin, one.output, one.case.edge(one.output))
            groups.setdefault(group, []).append(one)
    tables = {}
    for (macro, corner, pin, output, edge), measured in groups.items():
        path = Path(libraries) / f"{macro}__{corner}.lib"
        if path not in tables:
            tables[path] = timing.read_tables(path, macro)
        arc = tables[path].get((pin, output))
        if arc is None:
            raise RippleError(f"{path}: {macro} has no arc from {pin} to {output}")
        worst = slowest(measured)
        value = timing.lookup(arc["cell_rise" if edge == "rise" else "cell_fall"], SLEW, LOAD)
        # the Liberty's time unit is 1 ns
        found.append(Compared(macro, corner, pin, worst.case.direction, output, edge, value * 1e-9, worst.delay))
    return found


def slowest(rows):
    if not rows:
        raise RippleError("no case was measured")
    return max(rows, key=lambda one: one.delay)


def cycle_energy(rows, case):
    """The energy of one edge of case's input and the edge back, on case's pattern."""
    edges = {one.case.direction: one.energy for one in rows
             if one.case.subject == case.subject and one.case.pattern == case.pattern}
    if set(edges) != set(EDGES):
        raise RippleError(f"{case.subject} with {case.pattern}: both edges were not measured")
    return sum(edges.values())


def summary(rows, corners):
    """{corner: {subject: (slowest Measured, cycle energy)}}."""
    found = {}
    for corner in corners:
        at = [one for one in rows if one.corner == corner]
        found[corner] = {}
        for subject in MACROS + (TIED, CHAIN):
            worst = slowest([one for one in at if one.case.subject == subject])
            found[corner][subject] = (worst, cycle_energy(at, worst.case))
    return found


def ps(value):
    return f"{value * 1e12:.1f}"


def case_table(rows):
    lines = ["| macro | pattern | input edge | output | corner | ngspice (ps) | OpenSTA (ps) | difference (%) | "
             "within 10 % |", "|---|---|---|---|---|---:|---:|---:|---|"]
    for one in rows:
        if one.case.subject == CHAIN:
            continue
        lines.append(f"| {one.case.subject} | {one.case.pattern} | {one.case.pin} {one.case.direction} | "
                     f"{one.output} {one.case.edge(one.output)} | {one.corner} | {ps(one.delay)} | {ps(one.sta)} | "
                     f"{one.difference() * 100:+.1f} | {'yes' if within(one.delay, one.sta) else 'no'} |")
    return "\n".join(lines)


def chain_table(rows):
    lines = ["| pattern | input edge | output | corner | ngspice (ps) |", "|---|---|---|---|---:|"]
    for one in rows:
        if one.case.subject == CHAIN:
            lines.append(f"| {one.case.pattern} | {one.case.pin} {one.case.direction} | "
                         f"{one.output} {one.case.edge(one.output)} | {one.corner} | {ps(one.delay)} |")
    return "\n".join(lines)


def slowest_table(found):
    lines = ["| corner | subject | slowest case | delay (ps) | cycle energy (fJ) |", "|---|---|---|---:|---:|"]
    for corner, subjects in found.items():
        for subject, (worst, energy) in subjects.items():
            lines.append(f"| {corner} | {subject} | {worst.case.pin} {worst.case.direction} with "
                         f"{worst.case.pattern} to {worst.output} | {ps(worst.delay)} | {energy * 1e15:.1f} |")
    return "\n".join(lines)


def ratio_table(found):
    lines = ["| corner | rca8_fb (ps) | rca8_cfa (ps) | rca8_fb / rca8_cfa | fa_1 chain (ps) |", "|---|---:|---:|---:|---:|"]
    for corner, subjects in found.items():
        bridge, reference, chain = (subjects[name][0].delay for name in ("rca8_fb", "rca8_cfa", CHAIN))
        lines.append(f"| {corner} | {ps(bridge)} | {ps(reference)} | {bridge / reference:.3f} | {ps(chain)} |")
    return "\n".join(lines)


def liberty_table(compared):
    lines = ["| macro | output edge | corner | Liberty (ps) | ngspice, slowest case (ps) | slowest input edge | "
             "difference (%) | within 10 % |", "|---|---|---|---:|---:|---|---:|---|"]
    for one in compared:
        lines.append(f"| {one.macro} | {one.output} {one.edge} | {one.corner} | {ps(one.liberty)} | "
                     f"{ps(one.spice)} | {one.pin} {one.direction} | {one.difference() * 100:+.1f} | "
                     f"{'yes' if within(one.spice, one.liberty) else 'no'} |")
    return "\n".join(lines)


def misses(rows):
    return [one for one in rows if one.case.subject != CHAIN and not within(one.delay, one.sta)]


def pending_key(one):
    return f"plan:ripple:{one.case.subject}/{one.corner}/{key(one.case.pin)}_{one.case.direction}/" \
           f"{one.case.pattern.replace(' ', '_')}/{key(one.output)}"


def miss_lines(rows, compared=()):
    lines = [f"{pending_key(one)}  ngspice {ps(one.delay)} ps, OpenSTA {ps(one.sta)} ps, "
             f"{one.difference() * 100:+.1f} %" for one in misses(rows)]
    lines += [f"plan:ripple:liberty/{one.macro}/{one.corner}/{key(one.pin)}/{key(one.output)}_{one.edge}  "
              f"ngspice {ps(one.spice)} ps, Liberty {ps(one.liberty)} ps, {one.difference() * 100:+.1f} %"
              for one in compared if not within(one.spice, one.liberty)]
    return lines


def areas(lef, kit_lef):
    found = {name: reports.area(Path(lef) / f"{name}.lef", name) for name in MACROS + (TIED,)}
    found[CHAIN] = BITS * reports.area(kit_lef, KIT_CELL)
    return found


def area_table(found):
    lines = ["| subject | area (um2) |", "|---|---:|"]
    lines += [f"| {name} | {value:.1f} |" for name, value in found.items()]
    return "\n".join(lines)


def report(rows, compared, found_areas, chosen, revision, command):
    corners = list(dict.fromkeys(one.corner for one in rows))
    found = summary(rows, corners)
    netlists = ", ".join(shown(subject.netlist.path) for subject in chosen)
    missed = miss_lines(rows, compared)
    return "\n".join([
        f"<!-- written by {GENERATOR} -->",
        "# Carry ripple of the macros",
        "",
        f"`{command}` ran at commit {revision}. One ngspice session loaded the device models once and ran the "
        f"extracted netlists {netlists} at {corners[0]}, then at {corners[-1]} through the characteriser's corner "
        f"switch. The kit's {KIT_CELL} stands eight times in a chain, each CO driving the next CI with no wire "
        f"between them. The switched input has a straight ramp of {SLEW * 1e3:g} ps from 20 % to 80 % of the "
        f"supply, the other inputs are held at the pattern, and every output carries {LOAD * 1e3:g} fF. A delay "
        f"runs from the input crossing 50 % of the supply to the output crossing 50 %, with a largest time step of "
        f"{session.LARGEST_STEP * 1e12:g} ps. Every output settled within 10 % of the rail that the sum gives, "
        f"before and after the edge.",
        "",
        f"OpenSTA timed the same path of each macro case on the macro's structural Verilog with the library's "
        f"Liberty of that corner, the same input transition and the same loads, the pattern set by "
        f"`set_case_analysis`. The two figures must agree within {LIMIT * 100:g} % of the ngspice figure.",
        "",
        f"Beside the plan's cases, each macro also runs with {HELD_PATTERN} ({TIED_HELD_PATTERN} for {TIED}), which "
        f"holds bit 7, so that S[7] follows the carry into it the same way and CO stays still. A Liberty arc into "
        f"S[7] is the slower of that path and the one through bit 7, and the Liberty comparison below takes the "
        f"slowest of both patterns.",
        "",
        "## Macro cases",
        "",
        case_table(rows),
        "",
        "## Macro Liberty",
        "",
        f"The macros' own Liberty, which `python -m irtile.tiler.timing` writes, read at the same input slew and "
        f"load by linear interpolation between its grid points, beside the slowest case of each output edge in "
        f"ngspice, whichever input edge makes it. The same {LIMIT * 100:g} % applies.",
        "",
        liberty_table(compared),
        "",
        "## Kit chain",
        "",
        chain_table(rows),
        "",
        "## Slowest case",
        "",
        "The cycle energy is what the subject's supply delivers over the slowest case's input edge and the edge "
        "back, on the same pattern, with the loads that rise included.",
        "",
        slowest_table(found),
        "",
        ratio_table(found),
        "",
        "## Area",
        "",
        f"Macros by their LEF outline, the chain as eight times the LEF area of {KIT_CELL}.",
        "",
        area_table(found_areas),
        "",
        "## Misses of the 10 % agreement",
        "",
        "\n".join(f"- `{line}`" for line in missed) if missed else "None.",
        "",
    ])


def document(rows, revision):
    return {"generator": GENERATOR, "commit": revision, "slew_ns": SLEW, "load_pf": LOAD, "limit": LIMIT,
            "cases": [{"subject": one.case.subject, "pattern": one.case.pattern, "pin": one.case.pin,
                       "direction": one.case.direction, "output": one.output, "corner": one.corner,
                       "ngspice_ps": round(one.delay * 1e12, 2),
                       "opensta_ps": None if one.sta is None else round(one.sta * 1e12, 2),
                       "energy_fj": round(one.energy * 1e15, 2)} for one in rows]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--extracted", default="build/extracted", type=Path, help="the macros' extracted netlists")
    parser.add_argument("--kit-extracted", default="build/kit", type=Path,
                        help=f"folder of the extracted {KIT_CELL}, which {extract_command('build/kit')} writes")
    parser.add_argument("--lib", default="lib", type=Path, help="folder of the cells' and the macros' Liberty")
    parser.add_argument("--verilog", default="build/macros", type=Path,
                        help="folder of the macros' structural Verilog")
    parser.add_argument("--lef", default="lef", type=Path, help="folder of the macros' LEF")
    parser.add_argument("--kit-lef", type=Path, help="the kit's LEF library (default: under PDK_ROOT)")
    parser.add_argument("--limits", default=library.LIMITS, type=Path, help="the file that names the corners")
    parser.add_argument("--runs", default="build/study/ripple", type=Path, help="folder of the run folders")
    parser.add_argument("--out", default="build/study/ripple.json", type=Path)
    parser.add_argument("--report", default="build/reports/ripple.md", type=Path)
    args = parser.parse_args(argv)
    command = " ".join([GENERATOR] + (argv if argv is not None else sys.argv[1:]))
    try:
        corners = library.corners(args.limits)
        chosen = subjects(args.extracted, args.kit_extracted)
        found_areas = areas(args.lef, args.kit_lef or kit_file(KIT_LEF, "--kit-lef"))
        revision = reports.commit()
        rows = simulate(chosen, corners, args.runs / "ngspice")
        rows = time_macros(rows, args.lib, args.verilog, args.runs / "opensta")
        compared = compare_liberty(rows, args.lib)
        for path, text in ((args.out, json.dumps(document(rows, revision), indent=1) + "\n"),
                           (args.report, report(rows, compared, found_areas, chosen, revision, command))):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except (RippleError, SessionError, timing.TimingError, reports.ReportError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(ratio_table(summary(rows, [corner.name for corner in corners])))
    missed = miss_lines(rows, compared)
    timed = [one for one in rows if one.case.subject != CHAIN]
    print(f"{len(missed)} of {len(timed)} macro cases and {len(compared)} Liberty arcs outside "
          f"{LIMIT * 100:g} % of ngspice")
    for line in missed:
        print(f"  {line}")
    print(f"wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

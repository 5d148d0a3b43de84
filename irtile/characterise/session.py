import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from irtile import tech

MODELS = Path(tech.KIT) / "libs.tech" / "combined" / "sky130.lib.spice"

# Every corner shift of the continuous models is written as corner_factor times the shift, so a session
# that loads the ss section once reaches tt with corner_factor = 0. Altering the sw_ parameters one by
# one loses the ten that carry a Monte Carlo term.
CORNER_FACTORS = {"tt": 0, "ss": 1}

SUPPLY_PORTS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}

RAMP_START = 20e-12
SETTLE = 1e-9
SETTLE_PER_FARAD = 40e3
LOW_THRESHOLD = 0.2
HIGH_THRESHOLD = 0.8

# Not the plan's 10 ps, which moved inv_2's slews by up to 2.9 ps from a 1 ps run, past the 2 ps that
# signoff's arcs check allows on a small slew. The design review table names the run.
LARGEST_STEP = 5e-12

# A line that ngspice prints while it goes on and exits with 0.
LOG_FAULTS = re.compile(r"^\s*error|ignored|skipped|could not find|aborted|timestep too small|failed!", re.I)

# ngspice takes its OpenMP thread count from its own num_threads, 2 unless set, and not from OMP_NUM_THREADS.
# Two sessions of two threads each, pinned to two cores, ran about 50 times slower than with one thread each.
ONE_THREAD = "set num_threads=1"

RESULT = "irtile"
STARTED = "irtile-run"


class SessionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclasses.dataclass(frozen=True)
class Netlist:
    cell: str
    path: Path
    ports: tuple
    # (port, pin) pairs for a netlist whose ports are named apart from its function model's pins
    aliases: tuple = ()

    def pin(self, port):
        return dict(self.aliases).get(port, port)


@dataclasses.dataclass(frozen=True)
class Transient:
    """One single-input edge at one input slew and output load."""
    netlist: Netlist
    corner: Corner
    levels: tuple
    pin: str
    direction: str
    expected_before: tuple
    expected_after: tuple
    slew: float
    load: float
    step: float = LARGEST_STEP

    def side(self):
        """The levels of the other inputs, as A=1 B=0."""
        return " ".join(f"{name}={level}" for name, level in self.levels if name != self.pin)

    def describe(self):
        side = self.side()
        return (f"{self.netlist.cell} at {self.corner.name}, {self.pin} {self.direction}"
                f"{' with ' + side if side else ''}, slew {self.slew:g} ns, load {self.load:g} pF")

    def outputs(self):
        """(output, level before, level after) of every output."""
        return [(name, before, after) for (name, before), (_, after) in zip(self.expected_before, self.expected_after)]

    def stop(self):
        return RAMP_START + ramp(self.slew) + SETTLE + SETTLE_PER_FARAD * self.load * 1e-12


@dataclasses.dataclass(frozen=True)
class Operating:
    """One static input state, for leakage."""
    netlist: Netlist
    corner: Corner
    levels: tuple
    expected: tuple

    def describe(self):
        state = " ".join(f"{name}={level}" for name, level in self.levels)
        return f"{self.netlist.cell} at {self.corner.name}, state {state or 'with no inputs'}"


def ramp(slew_ns):
    """Full swing time of a straight ramp whose 20 % to 80 % time is the given slew."""
    return slew_ns * 1e-9 / (HIGH_THRESHOLD - LOW_THRESHOLD)


def read_netlist(cell, folder, aliases=(), path=None):
    """The ports of the first .subckt of folder/CELL.spice, or of the one named CELL in a given library file."""
    named = path is not None
    path = Path(path) if named else Path(folder) / f"{cell}.spice"
    if not path.is_file():
        if named:
            raise SessionError(f"{path}: the netlist of {cell} is missing")
        raise SessionError(f"{path}: the extracted netlist of {cell} is missing; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if named and words[1:2] != [cell]:
            continue
        if len(words) < 2 or words[1] != cell:
            raise SessionError(f"{path}: the first .subckt is {words[1:2]}, not {cell}")
        return Netlist(cell, path.resolve(), tuple(words[2:]), tuple(aliases))
    raise SessionError(f"{path}: no .subckt line" + (f" for {cell}" if named else ""))


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SessionError("PDK_ROOT is not set, so the device models cannot be found")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SessionError(f"{path}: the kit's combined device models are missing")
    return path


def number(value):
    return f"{value:.6g}"


def corner_lines(corner, supplies, fresh=False):
    """The control lines that switch a session that loaded the ss section to a corner."""
    if corner.process not in CORNER_FACTORS:
        raise SessionError(f"corner {corner.name}: process {corner.process} is not one of "
                           f"{', '.join(CORNER_FACTORS)}")
    # reset discards the temperature and every alter, so both follow it
    lines = [] if fresh else [f"alterparam corner_factor = {CORNER_FACTORS[corner.process]}"]
    lines += ["reset", f"option temp = {number(corner.temp)}"]
    lines += [f"alter {supply} dc = {number(corner.vdd)}" for supply in supplies]
    return lines


class Deck:
    """The netlist and control block of one session: every cell once, one run after another.

    A fresh deck loads the section of its one corner and never alters corner_factor, as a session
    started for that corner alone would.
    """

    def __init__(self, jobs, model_file, fresh=False):
        self.jobs = list(jobs)
        self.model_file = model_file
        self.fresh = fresh
        self.instances = {}
        for job in self.jobs:
            index, netlist = self.instances.setdefault(job.netlist.cell, (len(self.instances), job.netlist))
            if netlist != job.netlist:
                raise SessionError(f"{job.netlist.path} and {netlist.path} both define {netlist.cell}, "
                                   f"so they need sessions of their own")
        corners = {job.corner for job in self.jobs}
        if fresh and len(corners) != 1:
            raise SessionError(f"a fresh session runs one corner, not {len(corners)}")
        self.section = next(iter(corners)).process if fresh else "ss"

    def node(self, cell, port):
        index, netlist = self.instances[cell]
        port = netlist.pin(port)
        kind = SUPPLY_PORTS.get(port)
        if kind == "ground":
            return "0"
        if kind == "supply":
            return f"c{index}_vpwr"
        return f"c{index}_{port.lower()}"

    def source(self, cell, port):
        return f"v{self.instances[cell][0]}_{port.lower()}"

    def load(self, cell, port):
        return f"cl{self.instances[cell][0]}_{port.lower()}"

    def supply(self, cell):
        return f"vdd{self.instances[cell][0]}"

    def text(self):
        lines = ["* irtile characterisation session", f'.lib "{self.model_file}" {self.section}']
        for index, netlist in self.instances.values():
            lines.append(f'.include "{netlist.path}"')
        for index, netlist in self.instances.values():
            cell = netlist.cell
            job = next(one for one in self.jobs if one.netlist.cell == cell)
            inputs = [name for name, _ in job.levels]
            outputs = [name for name, _ in (job.expected_before if isinstance(job, Transient) else job.expected)]
            unknown = [port for port in map(netlist.pin, netlist.ports)
                       if port not in SUPPLY_PORTS and port not in inputs + outputs]
            if unknown:
                raise SessionError(f"{netlist.path}: port {unknown[0]} of {cell} is neither a supply nor a pin of "
                                   f"its function model")
            lines.append(f"{self.supply(cell)} {self.node(cell, 'VPWR')} 0 dc 0")
            lines.append(f"x{index} {' '.join(self.node(cell, port) for port in netlist.ports)} {cell}")
            for port in inputs:
                lines.append(f"{self.source(cell, port)} {self.node(cell, port)} 0 pwl(0 0 1 0)")
            for port in outputs:
                lines.append(f"{self.load(cell, port)} {self.node(cell, port)} 0 1e-15")
        lines += [".control", ONE_THREAD, "set noaskquit"]
        corner = None
        for index, job in enumerate(self.jobs):
            if job.corner != corner:
                corner = job.corner
                lines += self.corner(corner)
            lines += [f"* run {index}: {job.describe()}", f"echo {STARTED} {index}"]
            lines += self.transient(index, job) if isinstance(job, Transient) else self.operating(index, job)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def corner(self, corner):
        return corner_lines(corner, [self.supply(cell) for cell in self.instances], self.fresh)

    def hold(self, cell, levels, vdd):
        return [f"alter {self.source(cell, name)} pwl = [ 0 {number(level * vdd)} 1 {number(level * vdd)} ]"
                for name, level in levels]

    def transient(self, index, job):
        cell, vdd = job.netlist.cell, job.corner.vdd
        start, end, stop = RAMP_START, RAMP_START + ramp(job.slew), job.stop()
        # meas cannot find a value at the last time point itself
        settled = stop - 1e-12
        low, high = (0, vdd) if job.direction == "rise" else (vdd, 0)
        lines = self.hold(cell, [one for one in job.levels if one[0] != job.pin], vdd)
        lines.append(f"alter {self.source(cell, job.pin)} pwl = [ 0 {number(low)} {number(start)} {number(low)} "
                     f"{number(end)} {number(high)} ]")
        for name, _ in job.expected_before:
            lines.append(f"alter {self.load(cell, name)} = {number(job.load * 1e-12)}")
        lines.append(f"tran 1e-12 {number(stop)} 0 {number(job.step)}")
        names = []
        for name, before, after in job.outputs():
            node = f"v({self.node(cell, name)})"
            lines.append(f"meas tran first_{name} find {node} at={number(start)}")
            lines.append(f"meas tran last_{name} find {node} at={number(settled)}")
            names += [f"first_{name}", f"last_{name}"]
            if before == after:
                continue
            edge = "rise" if after > before else "fall"
            lower, upper = (LOW_THRESHOLD, HIGH_THRESHOLD) if edge == "rise" else (HIGH_THRESHOLD, LOW_THRESHOLD)
            lines.append(f"meas tran delay_{name} trig v({self.node(cell, job.pin)}) val={number(vdd / 2)} "
                         f"{job.direction}=1 targ {node} val={number(vdd / 2)} {edge}=1")
            lines.append(f"meas tran slew_{name} trig {node} val={number(vdd * lower)} {edge}=1 "
                         f"targ {node} val={number(vdd * upper)} {edge}=1")
            names += [f"delay_{name}", f"slew_{name}"]
        supply, source = self.supply(cell), self.source(cell, job.pin)
        lines += [f"meas tran supply_charge integ i({supply}) from={number(start)} to={number(stop)}",
                  f"meas tran input_charge integ i({source}) from=0 to={number(stop)}"]
        names += ["supply_charge", "input_charge"]
        lines.append(f"echo {RESULT} {index} " + " ".join(f"{name} $&{name}" for name in names))
        lines.append("destroy all")
        return lines

    def operating(self, index, job):
        cell = job.netlist.cell
        lines = self.hold(cell, job.levels, job.corner.vdd)
        lines.append("op")
        names = []
        for name, _ in job.expected:
            lines.append(f"let level_{name} = v({self.node(cell, name)})")
            names.append(f"level_{name}")
        lines.append(f"let supply_current = i({self.supply(cell)})")
        names.append("supply_current")
        lines.append(f"echo {RESULT} {index} " + " ".join(f"{name} $&{name}" for name in names))
        lines.append("destroy all")
        return lines


def expected_keys(job):
    if isinstance(job, Operating):
        return [f"level_{name}" for name, _ in job.expected] + ["supply_current"]
    keys = []
    for name, before, after in job.outputs():
        keys += [f"first_{name}", f"last_{name}"] + ([f"delay_{name}", f"slew_{name}"] if before != after else [])
    return keys + ["supply_charge", "input_charge"]


def check_log(text, log, jobs=()):
    """Refuse a log with a fault in it, naming the run that was under way, or the loading of the deck."""
    during = "while loading the deck"
    for row, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == [STARTED] and len(words) == 2 and words[1].isdigit() and int(words[1]) < len(jobs):
            during = jobs[int(words[1])].describe()
        elif LOG_FAULTS.search(line):
            raise SessionError(f"{log}:{row}: {during}: ngspice reported {line.strip()!r}")


def results(text, count, log, tag=RESULT, error=SessionError):
    """{index: {key: value}} from the result lines, refusing one that is garbled, repeated or not finite."""
    found = {}
    for row, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] != [tag]:
            continue
        try:
            index, pairs = int(words[1]), words[2:]
            if len(pairs) % 2 or not 0 <= index < count or index in found:
                raise ValueError
            found[index] = {key: float(value) for key, value in zip(pairs[::2], pairs[1::2])}
            if not all(map(math.isfinite, found[index].values())):
                raise ValueError
        except (ValueError, IndexError):
            raise error(f"{log}:{row}: cannot read the result line {line.strip()!r}") from None
    return found


def parse(text, jobs, log):
    found = results(text, len(jobs), log)
    for index, job in enumerate(jobs):
        values = found.get(index)
        missing = [key for key in expected_keys(job) if values is None or key not in values]
        if missing:
            raise SessionError(f"{log}: {job.describe()}: no {missing[0]} was measured")
    return [found[index] for index in range(len(jobs))]


def check_levels(job, values):
    """Refuse a run whose outputs do not sit within 10 % of the rails that the function model gives."""
    vdd = job.corner.vdd
    if isinstance(job, Operating):
        wanted = [(f"level_{name}", level) for name, level in job.expected]
    else:
        wanted = [(f"first_{name}", level) for name, level in job.expected_before]
        wanted += [(f"last_{name}", level) for name, level in job.expected_after]
    for key, level in wanted:
        if abs(values[key] - level * vdd) > 0.1 * vdd:
            raise SessionError(f"{job.describe()}: {key.split('_', 1)[1]} reads {values[key]:.4g} V "
                               f"({key.split('_', 1)[0]}), not the {'high' if level else 'low'} rail")


def batch(text, folder, name, jobs=()):
    """Run one deck in one single-threaded ngspice and give its log, after every fault that it shows has failed it."""
    if shutil.which("ngspice") is None:
        raise SessionError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log, rest = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.out"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice writes errors unbuffered and echoes buffered, so only its own log keeps them in order
    log.unlink(missing_ok=True)
    with open(rest, "w") as out:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    output = log.read_text(errors="replace") if log.is_file() else ""
    check_log(output, log, jobs)
    check_log(rest.read_text(errors="replace"), rest)
    if done.returncode:
        raise SessionError(f"{log}: ngspice exited with {done.returncode}")
    return output, log


def run(jobs, folder, model_file=None, fresh=False):
    """Run the jobs in one ngspice process and return one dict of measured values for each."""
    jobs = list(jobs)
    if not jobs:
        raise SessionError("a session needs at least one run")
    text, log = batch(Deck(jobs, model_file or models(), fresh).text(), folder, "session", jobs)
    results = parse(text, jobs, log)
    for job, values in zip(jobs, results):
        check_levels(job, values)
    return results

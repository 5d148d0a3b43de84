import concurrent.futures
import dataclasses
import math
import tomllib
from pathlib import Path

from irtile.cells import unknown
from irtile.characterise import function, session
from irtile.characterise.session import Operating, SessionError, Transient

ROOT = Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "irtile.limits.toml"
GENERATOR = "python -m irtile.characterise"


@dataclasses.dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    @property
    def reference(self):
        """The point at which pin capacitance is taken: the middle slew and the smallest load."""
        return len(self.slews) // 2, 0


# input slew in ns (20 % to 80 %) by output load in pF
SINGLE_STAGE = Grid((0.01, 0.025, 0.06, 0.15, 0.35, 0.8, 1.5), (0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06, 0.15))
ADDER = Grid((0.01, 0.04, 0.15, 0.5, 1.5), (0.0005, 0.002, 0.008, 0.025, 0.08))
ADDERS = {"fa_fb_1", "fa_cfa_1", "fa_fb_2", "fa_hb_1"}

# A session costs one load of the models, 7 s to 10 s, and takes at most this many transients. The split
# depends on nothing but the runs, because ngspice's time steps follow every circuit of a session, so a
# session's composition can move a figure in its last digits.
SESSION_TRANSIENTS = 300


def grid(cell):
    return ADDER if cell in ADDERS else SINGLE_STAGE


def corners(limits=LIMITS):
    try:
        entries = tomllib.loads(Path(limits).read_text())["corner"]
        found = [session.Corner(one["name"], one["process"], float(one["temp"]), float(one["vdd"])) for one in entries]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SessionError(f"{limits}: cannot read the [[corner]] entries ({error})") from None
    if not found:
        raise SessionError(f"{limits}: no [[corner]] entry")
    return found


@dataclasses.dataclass
class Cell:
    name: str
    netlist: session.Netlist
    model: object
    grid: Grid

    @property
    def inputs(self):
        return self.model.inputs if self.model else ()

    @property
    def outputs(self):
        return self.model.outputs if self.model else ()

    def states(self):
        return function.states(self.model) if self.model else [{}]

    def transitions(self):
        return [one for one in function.transitions(self.model) if one.changed] if self.model else []

    def levels(self, transition):
        before = transition.vector_before
        return tuple((name, before[name]) for name in self.inputs)

    def jobs(self, corner, step=session.LARGEST_STEP):
        found = []
        for state in self.states():
            levels = tuple((name, state[name]) for name in self.inputs)
            expected = tuple((name, self.model.table[tuple(state[one] for one in self.inputs)][name])
                             for name in self.outputs)
            found.append(Operating(self.netlist, corner, levels, expected))
        for transition in self.transitions():
            levels = self.levels(transition)
            for slew in self.grid.slews:
                for load in self.grid.loads:
                    found.append(Transient(self.netlist, corner, levels, transition.pin, transition.direction,
                                           transition.before, transition.after, slew, load, step))
        return found


def known(names):
    problem = unknown(names)
    if problem:
        raise SessionError(problem)
    return names


def load_cell(name, extracted, models):
    netlist = session.read_netlist(name, extracted)
    model = function.read(name, models) if (Path(models) / f"{name}.v").is_file() else None
    signals = [port for port in netlist.ports if port not in session.SUPPLY_PORTS]
    if model is None and signals:
        raise SessionError(f"{netlist.path}: {name} has signal ports {', '.join(signals)} but no function model")
    return Cell(name, netlist, model, grid(name))


def split(jobs, most=SESSION_TRANSIENTS):
    """Sessions of one cell each and at most `most` transients, in order; cells with no transient share one."""
    cells, static = {}, []
    for job in jobs:
        cells.setdefault(job.netlist.cell, []).append(job)
    parts = []
    for runs in cells.values():
        transients = sum(isinstance(job, Transient) for job in runs)
        if not transients:
            static += runs
            continue
        share = math.ceil(transients / math.ceil(transients / most))
        current, seen = [], 0
        for job in runs:
            if isinstance(job, Transient):
                if seen == share:
                    parts.append(current)
                    current, seen = [], 0
                seen += 1
            current.append(job)
        parts.append(current)
    return parts + ([static] if static else [])


def run_all(jobs, folder, workers, most=SESSION_TRANSIENTS):
    """Run the jobs in sessions side by side, one run folder each, and pair every job with its values."""
    parts = split(jobs, most)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(session.run, part, Path(folder) / f"session{index}") for index, part in enumerate(parts)]
        results = [future.result() for future in futures]
    return {job: values for part, values in zip(parts, results) for job, values in zip(part, values)}


def leakage_watts(job, values):
    return -values["supply_current"] * job.corner.vdd


def energy(job, values, leakage):
    """Internal energy of one edge: from the supply, less leakage and the charge of each rising load."""
    vdd = job.corner.vdd
    drawn = -values["supply_charge"] * vdd
    before = dict(job.levels)
    after = dict(before, **{job.pin: 1 if job.direction == "rise" else 0})
    window = job.stop() - session.RAMP_START
    leaked = window * (leakage[tuple(sorted(before.items()))] + leakage[tuple(sorted(after.items()))]) / 2
    rising = sum(1 for _, before, after in job.outputs() if after > before)
    return drawn - leaked - rising * job.load * 1e-12 * vdd * vdd


def pin_charge(job, values):
    """Charge over swing from the input's source: positive for a gate that takes charge."""
    sign = -1 if job.direction == "rise" else 1
    return sign * values["input_charge"] / job.corner.vdd


def tables(cell, corner, measured, step=session.LARGEST_STEP):
    """The figures of one cell at one corner, in the form that the Liberty writer reads."""
    leakage = {}
    states = []
    for job, values in measured.items():
        if isinstance(job, Operating) and job.netlist.cell == cell.name and job.corner == corner:
            watts = leakage_watts(job, values)
            leakage[tuple(sorted(job.levels))] = watts
            states.append({"state": dict(job.levels), "value": watts * 1e9})
    if len(states) != len(cell.states()):
        raise SessionError(f"{cell.name} at {corner.name}: {len(states)} of {len(cell.states())} leakage states measured")

    runs = {(job.levels, job.pin, job.direction, job.slew, job.load): (job, values) for job, values in measured.items()
            if isinstance(job, Transient) and job.netlist.cell == cell.name and job.corner == corner}

    def transient(transition, slew, load):
        found = runs.get((cell.levels(transition), transition.pin, transition.direction, slew, load))
        if found is None:
            side = " ".join(f"{name}={level}" for name, level in transition.side)
            raise SessionError(f"{cell.name} at {corner.name}, {transition.pin} {transition.direction}"
                               f"{' with ' + side if side else ''}, slew {slew:g} ns, load {load:g} pF: not measured")
        return found

    def table(transitions, pin, pick):
        rows = []
        for slew in cell.grid.slews:
            row = []
            for load in cell.grid.loads:
                row.append(pick([transient(one, slew, load) for one in transitions], pin))
            rows.append(row)
        return rows

    def worst(key):
        return lambda runs, pin: max(values[f"{key}_{pin}"] for _, values in runs) * 1e9

    def mean_energy(runs, pin):
        shares = [energy(job, values, leakage) / sum(1 for _, before, after in job.outputs() if after != before)
                  for job, values in runs]
        return sum(shares) / len(shares) * 1e12

    arcs = []
    for arc in function.arcs(cell.model) if cell.model else []:
        entry = {"related": arc.related, "pin": arc.pin, "sense": arc.sense}
        for edge, transitions in (("rise", arc.rise), ("fall", arc.fall)):
            if not transitions:
                raise SessionError(f"{cell.name}: the arc from {arc.related} to {arc.pin} has no {edge} edge")
            entry[f"cell_{edge}"] = table(transitions, arc.pin, worst("delay"))
            entry[f"{edge}_transition"] = table(transitions, arc.pin, worst("slew"))
            entry[f"{edge}_power"] = table(transitions, arc.pin, mean_energy)
        arcs.append(entry)

    capacitance = {}
    row, column = cell.grid.reference
    for name in cell.inputs:
        capacitance[name] = {}
        for edge in ("rise", "fall"):
            edges = [transient(one, cell.grid.slews[row], cell.grid.loads[column]) for one in cell.transitions()
                     if one.pin == name and one.direction == edge]
            if not edges:
                raise SessionError(f"{cell.name}: input {name} has no {edge} edge that moves an output")
            capacitance[name][edge] = max(pin_charge(job, values) for job, values in edges) * 1e12

    return {
        "generator": GENERATOR,
        "cell": cell.name,
        "corner": corner.name, "process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
        "largest_step_ps": step * 1e12,
        "inputs": list(cell.inputs), "outputs": list(cell.outputs),
        "supplies": [port for port in cell.netlist.ports if port in session.SUPPLY_PORTS],
        "functions": dict(cell.model.functions) if cell.model else {},
        "slews_ns": list(cell.grid.slews), "loads_pf": list(cell.grid.loads),
        "capacitance_pf": capacitance,
        "leakage_nw": states,
        "arcs": arcs,
    }

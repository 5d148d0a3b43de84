import argparse
import concurrent.futures
import dataclasses
import json
import os
import sys
from pathlib import Path

from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError, Transient
from irtile.study import report as reports

GENERATOR = "python -m irtile.study.carry"
ROOT = Path(__file__).resolve().parents[2]

SLEW = 0.04
LOAD = 0.005
PIN = "CI"
OUTPUT = "CO"
EDGES = ("rise", "fall")

MODEL = "fa_fb_1"
ADDERS = ("fa_fb_1", "fa_cfa_1")
KIT_CELL = "sky130_fd_sc_hd__fa_1"
KIT_ALIASES = (("CIN", "CI"), ("COUT", "CO"), ("SUM", "S"))
KIT_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"


class CarryError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Subject:
    """One netlist of one cell, and whether it is the extracted one or the kit's SPICE."""
    netlist: session.Netlist
    kind: str


@dataclasses.dataclass(frozen=True)
class Delay:
    cell: str
    netlist: str
    corner: str
    rise: float
    fall: float
    rise_side: str
    fall_side: str
    energy: float

    def entry(self):
        return {"cell": self.cell, "netlist": self.netlist, "corner": self.corner,
                "rise_ps": round(self.rise * 1e12, 2), "fall_ps": round(self.fall * 1e12, 2),
                "rise_side": self.rise_side, "fall_side": self.fall_side,
                "cycle_energy_fj": round(self.energy * 1e15, 2)}


def extract_command(folder):
    return f"signoff extract signoff/irtile.toml {KIT_CELL} --to {folder} --out build/signoff/kit"


def kit_file(path, option):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CarryError(f"PDK_ROOT is not set, so {path.name} cannot be found; give {option}")
    return Path(root) / path


def subjects(extracted, kit_extracted, spice, schematics):
    """Each adder on its extracted netlist and its schematic, and the kit cell on its SPICE and extracted netlists."""
    found = []
    for cell in ADDERS:
        found.append(Subject(session.read_netlist(cell, extracted), "extracted"))
        found.append(Subject(session.read_netlist(cell, None, path=Path(schematics) / f"{cell}.spice"), "schematic"))
    found.append(Subject(session.read_netlist(KIT_CELL, None, KIT_ALIASES, path=spice), "spice"))
    path = Path(kit_extracted) / f"{KIT_CELL}.spice"
    if not path.is_file():
        raise CarryError(f"{path}: the extracted netlist of {KIT_CELL} is missing; run "
                         f"{extract_command(kit_extracted)}")
    found.append(Subject(session.read_netlist(KIT_CELL, kit_extracted, KIT_ALIASES), "extracted"))
    return found


def edge(after):
    """The direction of CO, which names the edge, from the output levels after it."""
    return "rise" if dict(after)[OUTPUT] else "fall"


def carry_edges(model):
    """{CO direction: the CI transitions that move CO that way}."""
    found = {name: [] for name in EDGES}
    for transition in function.transitions(model):
        if transition.pin == PIN and OUTPUT in transition.changed:
            found[edge(transition.after)].append(transition)
    for name, transitions in found.items():
        if not transitions:
            raise CarryError(f"{model.name}: no {PIN} edge makes {OUTPUT} {name}")
    return found


def side(levels):
    return " ".join(f"{name}={level}" for name, level in levels if name != PIN)


def jobs(subject, corner, model, slew=SLEW, load=LOAD):
    found = []
    for transitions in carry_edges(model).values():
        for transition in transitions:
            before = transition.vector_before
            levels = tuple((name, before[name]) for name in model.inputs)
            found.append(Transient(subject.netlist, corner, levels, PIN, transition.direction, transition.before,
                                   transition.after, slew, load))
    return found


def slowest(delays):
    """The (side state, delay) of the slowest side state in {side state: delay}."""
    if not delays:
        raise CarryError("no side state was measured")
    name = max(delays, key=lambda one: delays[one])
    return name, delays[name]


def drawn(job, values):
    """Energy from the supply over one edge, load charge included, in J."""
    if "supply_charge" not in values:
        raise CarryError(f"{job.describe()}: no supply_charge was measured")
    return -values["supply_charge"] * job.corner.vdd


def delays(measured, subjects, corners, model):
    """One Delay for each subject and corner, from (job, values) pairs, refusing any edge not measured.

    The cycle energy is the mean over side states of the energy that a CI edge draws, rise and fall added.
    """
    found, energies = {}, {}
    for job, values in measured:
        if f"delay_{OUTPUT}" not in values:
            raise CarryError(f"{job.describe()}: no delay_{OUTPUT} was measured")
        key = (job.netlist, job.corner, edge(job.expected_after), side(job.levels))
        found[key] = values[f"delay_{OUTPUT}"]
        energies[key] = drawn(job, values)
    rows = []
    for subject in subjects:
        for corner in corners:
            picked, energy = {}, 0.0
            for name, transitions in carry_edges(model).items():
                sides = {}
                for transition in transitions:
                    key = (subject.netlist, corner, name, side(transition.side))
                    if key not in found:
                        raise CarryError(f"{subject.netlist.cell} ({subject.kind}) at {corner.name}: {PIN} to "
                                         f"{OUTPUT} {name} with {side(transition.side)} was not measured")
                    sides[key[3]] = found[key]
                picked[name] = slowest(sides)
                energy += sum(energies[subject.netlist, corner, name, one] for one in sides) / len(sides)
            rows.append(Delay(subject.netlist.cell, subject.kind, corner.name, picked["rise"][1], picked["fall"][1],
                              picked["rise"][0], picked["fall"][0], energy))
    return rows


def sessions(subjects):
    """Subjects split so that no session holds two netlists of one cell, in order of first appearance."""
    groups = []
    for subject in subjects:
        free = [group for group in groups if all(one.netlist.cell != subject.netlist.cell for one in group)]
        if free:
            free[0].append(subject)
        else:
            groups.append([subject])
    return groups


def measure(subjects, corners, model, folder, slew=SLEW, load=LOAD):
    """Run the sessions side by side, one run folder each, every corner in turn within each session."""
    parts = [[job for corner in corners for subject in group for job in jobs(subject, corner, model, slew, load)]
             for group in sessions(subjects)]
    # one ngspice process per session, and never more than two at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(2, len(parts))) as pool:
        futures = [pool.submit(session.run, part, Path(folder) / f"session{index}") for index, part in enumerate(parts)]
        results = [future.result() for future in futures]
    measured = [pair for part, values in zip(parts, results) for pair in zip(part, values)]
    return delays(measured, subjects, corners, model)


def shown(path):
    """A path as the report gives it: from the project's root, or from PDK_ROOT for the kit's files."""
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return str(path.relative_to(ROOT))
    kit = os.environ.get("PDK_ROOT")
    if kit and path.is_relative_to(Path(kit).resolve()):
        return f"$PDK_ROOT/{path.relative_to(Path(kit).resolve())}"
    return str(path)


def table(rows):
    lines = ["| cell | netlist | corner | CI to CO rise (ps) | slowest side state | CI to CO fall (ps) | "
             "slowest side state | CI cycle energy (fJ) |", "|---|---|---|---:|---|---:|---|---:|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.netlist} | {row.corner} | {row.rise * 1e12:.1f} | {row.rise_side} | "
                     f"{row.fall * 1e12:.1f} | {row.fall_side} | {row.energy * 1e15:.1f} |")
    return "\n".join(lines)


def areas(lef, kit_lef):
    """{cell: (area in um2, the LEF it comes from)} for the adders and the kit cell."""
    found = {cell: (reports.area(Path(lef) / f"{cell}.lef", cell), Path(lef) / f"{cell}.lef") for cell in ADDERS}
    found[KIT_CELL] = (reports.area(kit_lef, KIT_CELL), Path(kit_lef))
    return found


def area_table(found):
    lines = ["| cell | area (um2) | LEF |", "|---|---:|---|"]
    for cell, (value, path) in found.items():
        lines.append(f"| {cell} | {value:.2f} | {shown(path)} |")
    return "\n".join(lines)


def report(rows, subjects, revision, found_areas, slew=SLEW, load=LOAD):
    netlists = ", ".join(f"{shown(subject.netlist.path)} ({subject.kind})" for subject in subjects)
    return "\n".join([
        f"<!-- written by {GENERATOR} -->",
        "# CI to CO delay",
        "",
        f"`{GENERATOR}` ran these transients at commit {revision}. CI has a straight ramp of {slew * 1e3:g} ps "
        f"from 20 % to 80 % of the supply, and CO and S each carry {load * 1e3:g} fF. A delay runs from CI crossing "
        f"50 % of the supply to CO crossing 50 %, with a largest time step of {session.LARGEST_STEP * 1e12:g} ps. "
        f"Each delay is the slower of the two side states with A and B apart, which the table names. The netlists "
        f"are {netlists}.",
        "",
        "The cycle energy is what VPWR delivers over a CI rise and the following fall, each taken as the mean of "
        "the two side states. It includes the charge of each rising output's load, the same for every cell.",
        "",
        table(rows),
        "",
        "## Area",
        "",
        area_table(found_areas),
        "",
    ])


def document(rows, revision, slew=SLEW, load=LOAD):
    return {"generator": GENERATOR, "commit": revision, "slew_ns": slew, "load_pf": load,
            "delays": [row.entry() for row in rows]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--extracted", default="build/extracted", type=Path, help="the adders' extracted netlists")
    parser.add_argument("--schematics", default=function.CELLS_FOLDER, type=Path, help="the adders' schematics")
    parser.add_argument("--kit-extracted", default="build/kit", type=Path,
                        help=f"folder of the extracted {KIT_CELL}, which {extract_command('build/kit')} writes")
    parser.add_argument("--kit-spice", type=Path, help="the kit's SPICE library (default: under PDK_ROOT)")
    parser.add_argument("--lef", default="lef", type=Path, help="folder of the adders' LEF")
    parser.add_argument("--kit-lef", type=Path, help="the kit's LEF library (default: under PDK_ROOT)")
    parser.add_argument("--models", default=function.CELLS_FOLDER, type=Path, help="folder of the function models")
    parser.add_argument("--limits", default=library.LIMITS, type=Path, help="the file that names the corners")
    parser.add_argument("--runs", default="build/study/carry", type=Path, help="folder of the run folders")
    parser.add_argument("--out", default="build/study/carry.json", type=Path)
    parser.add_argument("--report", default="reports/carry.md", type=Path)
    args = parser.parse_args(argv)
    try:
        model = function.read(MODEL, args.models)
        corners = library.corners(args.limits)
        chosen = subjects(args.extracted, args.kit_extracted, args.kit_spice or kit_file(KIT_SPICE, "--kit-spice"),
                          args.schematics)
        found_areas = areas(args.lef, args.kit_lef or kit_file(KIT_LEF, "--kit-lef"))
        revision = reports.commit()
        rows = measure(chosen, corners, model, args.runs)
        for path, text in ((args.out, json.dumps(document(rows, revision), indent=1) + "\n"),
                           (args.report, report(rows, chosen, revision, found_areas))):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    except (CarryError, SessionError, function.FunctionError, reports.ReportError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(area_table(found_areas))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from irtile.characterise import library, session
from irtile.characterise.session import SessionError
from irtile.study import report as reports
from irtile.study.carry import CarryError, kit_file

GENERATOR = "python -m irtile.study.decap"
ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "decap_6.sp"

CELL = "decap_6"
KIT_CELL = "sky130_fd_sc_hd__decap_8"
KIT_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
PORTS = ("VPWR", "VGND", "VPB", "VNB")
FIGURES = ("leakage_pa", "cap_ff")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class DecapError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    cell: str
    corner: str
    cap_ff: float
    leakage_pa: float
    area_um2: float

    @property
    def density(self):
        return self.cap_ff / self.area_um2


def extract_command(folder):
    return f"signoff extract signoff/irtile.toml {KIT_CELL} --to {folder} --out build/signoff/kit"


def deck(netlist, corner, model_file, bench=BENCH):
    """The decap bench around one netlist at one corner, with the models and corner that signoff gives it."""
    if sorted(netlist.ports) != sorted(PORTS):
        raise DecapError(f"{netlist.path}: {netlist.cell} has ports {' '.join(netlist.ports)}, not {' '.join(PORTS)}")
    title, *body = reports.text_of(bench).splitlines()
    lines = [title, f'.lib "{model_file}" {corner.process}', f".temp {session.number(corner.temp)}",
             f".param vdd={session.number(corner.vdd)}", f'.include "{netlist.path}"']

    # the bench instantiates decap_6 by name, so another cell stands in under that name
    if netlist.cell != CELL:
        lines += [f".subckt {CELL} {' '.join(PORTS)}", f"x1 {' '.join(netlist.ports)} {netlist.cell}", f".ends {CELL}"]

    controls = 0
    for line in body:
        lines.append(line)
        if line.strip().lower() == ".control":
            lines.append(session.ONE_THREAD)
            controls += 1
    if controls != 1:
        raise DecapError(f"{bench}: {controls} .control blocks, where the bench needs one")
    return "\n".join(lines + [".end", ""])


def figures(text, log):
    """{figure: value} of the bench's printed figures, each printed once and finite."""
    found = {}
    for row, line in enumerate(text.splitlines(), 1):
        match = PRINTED.match(line)
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in found:
            raise DecapError(f"{log}:{row}: {match[1]} is printed a second time")
        try:
            value = float(match[2])
        except ValueError:
            raise DecapError(f"{log}:{row}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value):
            raise DecapError(f"{log}:{row}: {match[1]} reads {match[2]}")
        found[match[1]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise DecapError(f"{log}: the bench printed no {missing[0]}")
    return found


def measure(netlist, corner, folder, model_file=None, bench=BENCH):
    text, log = session.batch(deck(netlist, corner, model_file or session.models(), bench), folder,
                              f"{netlist.cell}__{corner.name}")
    return figures(text, log)


def subjects(extracted, kit_extracted):
    path = Path(kit_extracted) / f"{KIT_CELL}.spice"
    if not path.is_file():
        raise DecapError(f"{path}: the extracted netlist of {KIT_CELL} is missing; run {extract_command(kit_extracted)}")
    return [session.read_netlist(CELL, extracted), session.read_netlist(KIT_CELL, kit_extracted)]


def run(chosen, corners, areas, folder, model_file=None):
    found = []
    for netlist in chosen:
        for corner in corners:
            values = measure(netlist, corner, Path(folder) / netlist.cell / corner.name, model_file)
            found.append(Figure(netlist.cell, corner.name, values["cap_ff"], values["leakage_pa"], areas[netlist.cell]))
    return found


def table(found):
    lines = ["| cell | corner | capacitance (fF) | leakage (pA) | area (um2) | capacitance per area (fF/um2) |",
             "|---|---|---|---|---|---|"]
    for one in found:
        lines.append(f"| {one.cell} | {one.corner} | {one.cap_ff:.2f} | {one.leakage_pa:.2g} | {one.area_um2:.4f} | "
                     f"{one.density:.3f} |")
    return "\n".join(lines)


def report(found, chosen, revision, command):
    paths = ", ".join(str(netlist.path.relative_to(ROOT) if netlist.path.is_relative_to(ROOT) else netlist.path)
                      for netlist in chosen)
    return "\n".join([
        f"<!-- written by {GENERATOR} -->",
        "# Decoupling capacitance",
        "",
        f"`{command}` ran at commit {revision}. It ran benches/decap_6.sp, the deck of signoff's decap_6 rows, "
        f"on the extracted netlists {paths}, one ngspice run for each netlist and corner. The bench holds VPWR and "
        f"VPB at the corner's supply and VGND and VNB at ground, reads the leakage into VPWR at that bias, and takes "
        f"the capacitance from the current of a 1 V AC source at 1 MHz. {KIT_CELL} stands in for decap_6 through a "
        f"subcircuit that only reorders its ports. Areas are the LEF outlines.",
        "",
        table(found),
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--extracted", default="build/extracted", type=Path, help=f"folder of the extracted {CELL}")
    parser.add_argument("--kit-extracted", default="build/kit", type=Path,
                        help=f"folder of the extracted {KIT_CELL}, which {extract_command('build/kit')} writes")
    parser.add_argument("--lef", default="lef", type=Path, help=f"folder of {CELL}'s LEF")
    parser.add_argument("--kit-lef", type=Path, help="the kit's hd LEF library (default: under PDK_ROOT)")
    parser.add_argument("--limits", default=library.LIMITS, type=Path, help="the file that names the corners")
    parser.add_argument("--runs", default="build/study/decap", type=Path, help="folder of the run folders")
    parser.add_argument("--report", default="build/reports/decap.md", type=Path)
    args = parser.parse_args(argv)
    command = " ".join([GENERATOR] + (argv if argv is not None else sys.argv[1:]))
    try:
        corners = library.corners(args.limits)
        chosen = subjects(args.extracted, args.kit_extracted)
        kit_lef = args.kit_lef or kit_file(KIT_LEF, "--kit-lef")
        areas = {CELL: reports.area(args.lef / f"{CELL}.lef", CELL), KIT_CELL: reports.area(kit_lef, KIT_CELL)}
        revision = reports.commit()
        found = run(chosen, corners, areas, args.runs)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(found, chosen, revision, command))
    except (DecapError, CarryError, SessionError, reports.ReportError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())

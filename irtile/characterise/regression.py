import argparse
import concurrent.futures
import dataclasses
import json
import math
import sys
from pathlib import Path

from irtile import schematic
from irtile.cells import CELLS
from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError, Transient
from irtile.study import report

GENERATOR = "python -m irtile.characterise.regression"
SLEW = 0.04
LOAD = 0.005
TOLERANCE = 0.01

# the carry edge of the bridge adder, repeated in a session that loads the ss models on its own
FRESH_CELL = "fa_fb_1"
FRESH_CORNER = "ss"
FRESH_EDGE = ("CI", "rise", (("A", 1), ("B", 0)))


class RegressionError(Exception):
    pass


def adders(cells=CELLS):
    return [name for name in cells if name in library.ADDERS]


def jobs(cells, corners, step=session.LARGEST_STEP):
    """Every input state and every single-input transition of each adder, all adders at one corner before the next."""
    point = library.Grid((SLEW,), (LOAD,))
    return [job for corner in corners for cell in cells
            for job in dataclasses.replace(cell, grid=point).jobs(corner, step)]


def fresh_job(runs, cell=FRESH_CELL, process=FRESH_CORNER, edge=FRESH_EDGE):
    pin, direction, side = edge
    for job in runs:
        if (isinstance(job, Transient) and job.netlist.cell == cell and job.corner.process == process
                and job.pin == pin and job.direction == direction
                and all(level in job.levels for level in side)):
            return job
    raise RegressionError(f"the regression has no {cell} {pin} {direction} with "
                          f"{' '.join(f'{name}={level}' for name, level in side)} at a {process} corner")


def compare(regression, fresh, tolerance=TOLERANCE):
    """(output, regression delay, fresh delay, relative difference, within) for each output that moved."""
    keys = sorted(key for key in fresh if key.startswith("delay_"))
    if not keys:
        raise RegressionError("the fresh session measured no delay")
    rows = []
    for key in keys:
        if key not in regression:
            raise RegressionError(f"the regression did not measure {key}")
        ours, theirs = regression[key], fresh[key]
        if not (math.isfinite(ours) and math.isfinite(theirs)) or theirs <= 0 or ours <= 0:
            raise RegressionError(f"{key}: {ours!r} in the regression and {theirs!r} in the fresh session "
                                  f"are not both positive delays")
        difference = abs(ours - theirs) / theirs
        rows.append((key.split("_", 1)[1], ours, theirs, difference, difference <= tolerance))
    return rows


def run(runs, probe, folder, workers=2):
    """The regression session and the fresh session, side by side."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2, workers))) as pool:
        regression = pool.submit(session.run, runs, Path(folder) / "regression")
        fresh = pool.submit(session.run, [probe], Path(folder) / "fresh", None, True)
        return regression.result(), fresh.result()[0]


def write_report(path, command, revision, cells, corners, measured, probe, checked, step):
    names = " and ".join(cell.name for cell in cells)
    outputs = list(cells[0].outputs)
    lines = [f"<!-- written by {GENERATOR} -->", "", "# Adder transition regression", "",
             f"`{command}` ran at commit {revision}. One ngspice session loaded the device models once and ran the extracted netlists of {names} at "
             f"{corners[0].name}, then selected {corners[-1].name} with `alterparam corner_factor` and `reset` and "
             f"ran them again. Each adder went through its {len(cells[0].states())} input states and its "
             f"{len(cells[0].transitions())} single-input transitions at each corner, with an input slew of "
             f"{SLEW * 1e3:g} ps (20 % to 80 %), {LOAD * 1e3:g} fF on each output and a largest time step of "
             f"{step * 1e12:g} ps. Delays run from 50 % of the input to 50 % of the output. Every output settled "
             f"within 10 % of the rail that the adder's function model gives in Icarus Verilog.", "",
             "## Fresh-session check", "",
             f"A second session loaded the {probe.corner.process} models on their own and repeated "
             f"{probe.netlist.cell} {probe.pin} {probe.direction} with {probe.side()} at {probe.corner.name}. "
             f"The two must agree within {TOLERANCE * 100:g} %.", "",
             "| output | regression (ps) | fresh session (ps) | difference (%) | within |",
             "|---|---|---|---|---|"]
    for output, ours, theirs, difference, within in checked:
        lines.append(f"| {output} | {ours * 1e12:.2f} | {theirs * 1e12:.2f} | {difference * 100:.3f} | "
                     f"{'yes' if within else 'no'} |")
    header = " | ".join(f"{output} at {corner.name} (ps)" for corner in corners for output in outputs)
    for cell in cells:
        lines += ["", f"## {cell.name}", "", f"| input | edge | side state | {header} |",
                  "|---|---|---|" + "---|" * len(corners) * len(outputs)]
        for transition in cell.transitions():
            levels = cell.levels(transition)
            row = [transition.pin, transition.direction, " ".join(f"{name}={level}" for name, level in transition.side)]
            for corner in corners:
                values = measured[(cell.name, corner.name, levels, transition.pin, transition.direction)]
                for output in outputs:
                    delay = values.get(f"delay_{output}")
                    row.append(f"{delay * 1e12:.1f}" if delay is not None else "")
            lines.append("| " + " | ".join(row) + " |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--extracted", default="build/extracted", type=Path)
    parser.add_argument("--models", default=schematic.CELLS, type=Path, help="folder of the function models")
    parser.add_argument("--out", default="build/regression", type=Path)
    parser.add_argument("--report", default="build/reports/transitions.md", type=Path)
    args = parser.parse_args(argv)
    command = " ".join([GENERATOR] + (argv if argv is not None else sys.argv[1:]))
    try:
        revision = report.commit()
        cells = [library.load_cell(name, args.extracted, args.models) for name in adders()]
        if not cells:
            raise RegressionError("no adder is drawn")
        corners = library.corners()
        runs = jobs(cells, corners)
        probe = fresh_job(runs)
        values, fresh = run(runs, probe, args.out)
        checked = compare(values[runs.index(probe)], fresh)
        measured = {(job.netlist.cell, job.corner.name, job.levels, job.pin, job.direction): found
                    for job, found in zip(runs, values) if isinstance(job, Transient)}
        write_report(args.report, command, revision, cells, corners, measured, probe, checked, session.LARGEST_STEP)
        rows = [{"cell": cell, "corner": corner, "levels": dict(levels), "pin": pin, "direction": direction,
                 "values": found} for (cell, corner, levels, pin, direction), found in measured.items()]
        (args.out / "transitions.json").write_text(json.dumps({"generator": GENERATOR, "commit": revision,
                                                                "transitions": rows}, indent=1) + "\n")
    except (RegressionError, SessionError, function.FunctionError, report.ReportError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    transients = sum(isinstance(job, Transient) for job in runs)
    print(f"regression: {len(cells)} adders at {len(corners)} corners, {transients} transients and "
          f"{len(runs) - transients} operating points in one session; wrote {args.report}")
    for output, ours, theirs, difference, within in checked:
        print(f"fresh {probe.corner.name} session, {probe.netlist.cell} {probe.pin} {probe.direction} to {output}: "
              f"{ours * 1e12:.2f} ps against {theirs * 1e12:.2f} ps, {difference * 100:.3f} %"
              f"{'' if within else f', over {TOLERANCE * 100:g} %'}")
    return 0 if all(row[-1] for row in checked) else 1


if __name__ == "__main__":
    sys.exit(main())

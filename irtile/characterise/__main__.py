import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from irtile import schematic
from irtile.cells import CELLS
from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError


def main(argv=None):
    parser = argparse.ArgumentParser(prog=library.GENERATOR)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to characterise (default: all drawn)")
    parser.add_argument("--extracted", default="build/extracted", type=Path)
    parser.add_argument("--models", default=schematic.CELLS, type=Path, help="folder of the function models")
    parser.add_argument("--out", default="build/char", type=Path)
    parser.add_argument("--workers", default=len(os.sched_getaffinity(0)), type=int, help="default: as nproc gives")
    parser.add_argument("--step", default=session.LARGEST_STEP * 1e12, type=float, help="largest time step in ps")
    args = parser.parse_args(argv)
    try:
        cells = [library.load_cell(name, args.extracted, args.models) for name in library.known(args.cells)]
        corners = library.corners()
        step = args.step * 1e-12
        jobs = [job for cell in cells for corner in corners for job in cell.jobs(corner, step)]
        shutil.rmtree(args.out / "sessions", ignore_errors=True)
        measured = library.run_all(jobs, args.out / "sessions", max(1, args.workers))
        for corner in corners:
            folder = args.out / "results" / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            for cell in cells:
                figures = library.tables(cell, corner, measured, step)
                (folder / f"{cell.name}.json").write_text(json.dumps(figures, indent=1) + "\n")
    except (SessionError, function.FunctionError, OSError) as error:
        print(f"{library.GENERATOR}: {error}", file=sys.stderr)
        return 1
    transients = sum(isinstance(job, library.Transient) for job in jobs)
    print(f"characterised {len(cells)} cells at {len(corners)} corners: {transients} transients, "
          f"{len(jobs) - transients} operating points")
    return 0


if __name__ == "__main__":
    sys.exit(main())

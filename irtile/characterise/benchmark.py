import argparse
import shutil
import sys
import time
from pathlib import Path

from irtile import schematic
from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError


def timed(work):
    start = time.perf_counter()
    work()
    return time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.characterise.benchmark")
    parser.add_argument("cell", nargs="?", default="inv_2")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--extracted", default="build/extracted", type=Path)
    parser.add_argument("--out", default="build/bench-char", type=Path)
    args = parser.parse_args(argv)
    try:
        cell = library.load_cell(args.cell, args.extracted, schematic.CELLS)
        corner = next((one for one in library.corners() if one.name == args.corner), None)
        if corner is None:
            raise SessionError(f"no corner {args.corner} in {library.LIMITS}")
        jobs = cell.jobs(corner)
        shutil.rmtree(args.out, ignore_errors=True)

        # both runs are serial, one ngspice process at a time
        once = timed(lambda: session.run(jobs, args.out / "once"))
        apart = timed(lambda: [session.run([job], args.out / f"apart{index}") for index, job in enumerate(jobs)])
    except (SessionError, function.FunctionError, OSError) as error:
        print(f"bench-char: {error}", file=sys.stderr)
        return 1
    transients = sum(isinstance(job, session.Transient) for job in jobs)
    print(f"{cell.name} at {corner.name}: {transients} transients and {len(jobs) - transients} operating points")
    print(f"one session: {once:.1f} s")
    print(f"one session a run: {apart:.1f} s")
    print(f"ratio: {apart / once:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import shutil
import sys
import time
from pathlib import Path

from irtile import schematic
from irtile.characterise import function, library, session
from irtile.characterise.session import SessionError

# A run in a session of its own takes about 8 s, most of it the model load, so the apart runs print a
# line every 10 runs.
EVERY = 10


def timed(work):
    start = time.perf_counter()
    work()
    return time.perf_counter() - start


def apart(jobs, folder, every=EVERY):
    """Each job in a session of its own, one after another."""
    start = time.perf_counter()
    for index, job in enumerate(jobs):
        session.run([job], folder / f"apart{index}")
        done = index + 1
        if done % every == 0 or done == len(jobs):
            print(f"one session a run, {done} of {len(jobs)} runs: {time.perf_counter() - start:.0f} s", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.characterise.benchmark")
    parser.add_argument("cell", nargs="?", default="inv_2")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--extracted", default="build/extracted", type=Path)
    parser.add_argument("--out", default="build/bench-char", type=Path)
    args = parser.parse_args(argv)
    try:
        library.known([args.cell])
        cell = library.load_cell(args.cell, args.extracted, schematic.CELLS)
        corner = next((one for one in library.corners() if one.name == args.corner), None)
        if corner is None:
            raise SessionError(f"no corner {args.corner} in {library.LIMITS}")
        jobs = cell.jobs(corner)
        shutil.rmtree(args.out, ignore_errors=True)
        transients = sum(isinstance(job, session.Transient) for job in jobs)
        print(f"{cell.name} at {corner.name}: {transients} transients and {len(jobs) - transients} operating points",
              flush=True)

        # both runs are serial, one ngspice process at a time
        once = timed(lambda: session.run(jobs, args.out / "once"))
        print(f"one session: {once:.1f} s", flush=True)
        separate = timed(lambda: apart(jobs, args.out))
    except (SessionError, function.FunctionError, OSError) as error:
        print(f"bench-char: {error}", file=sys.stderr)
        return 1
    print(f"one session a run: {separate:.1f} s")
    print(f"ratio: {separate / once:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

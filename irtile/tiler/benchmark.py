import argparse
import json
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

from irtile.build import write
from irtile.tiler.macro import built, macro_name

ADDER = "fa_fb_1"
SIZES = (8, 32, 128)
REPEATS = 3
GENERATOR = "written by python -m irtile.tiler.benchmark"
SUFFIXES = (".gds", ".lef", ".v", ".spice")
FIELDS = ("bits", "seconds", "start_kib", "peak_kib", "width", "height", "cells")

# The child runs from the project's root, as the Makefile's commands do, so that it imports these same sources.
ROOT = Path(__file__).resolve().parents[2]


class BenchmarkError(Exception):
    pass


def resident(key):
    """A resident set figure of this process from /proc/self/status, in KiB."""
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith(f"{key}:"):
            return int(line.split()[1])
    raise BenchmarkError(f"/proc/self/status gives no {key} line")


def median_time(work, repeats=REPEATS):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        work()
        times.append(time.perf_counter() - start)
    return statistics.median(times)


def measure(bits, folder):
    """The figures of one size as its child takes them."""
    start = resident("VmRSS")
    found = []

    def build():
        macro, views = built(ADDER, bits, False, GENERATOR)
        write(views, folder)
        found.append(macro)

    seconds = median_time(build)

    # The peak comes from VmHWM, the high-water mark of the child's own address space. On Linux, ru_maxrss keeps
    # the high-water mark of the spawning process across exec, so it would never read below the parent's peak.
    peak = resident("VmHWM")
    macro = found[-1]
    return {"bits": bits, "seconds": seconds, "start_kib": start, "peak_kib": peak, "width": macro.width(),
            "height": macro.height(), "cells": len(macro.instances)}


def command(bits, folder):
    return [sys.executable, "-m", "irtile.tiler.benchmark", "--child", str(bits), "--out", str(folder)]


def parsed(text, bits):
    """The child's one line of figures, checked field by field."""
    lines = text.strip().splitlines()
    try:
        record = json.loads(lines[0]) if len(lines) == 1 else None
    except ValueError:
        record = None
    if record is None:
        raise BenchmarkError(f"the {bits}-bit child printed {text.strip()[:200]!r}, not one line of figures")
    if not isinstance(record, dict) or sorted(record) != sorted(FIELDS):
        raise BenchmarkError(f"the {bits}-bit child printed {lines[0][:200]!r}, not the fields {', '.join(FIELDS)}")
    for field in FIELDS:
        value = record[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise BenchmarkError(f"the {bits}-bit child gave {field} = {value!r}, not a positive number")
    if record["bits"] != bits:
        raise BenchmarkError(f"the {bits}-bit child gave figures for {record['bits']} bits")
    if record["peak_kib"] < record["start_kib"]:
        raise BenchmarkError(f"the {bits}-bit child gave a peak of {record['peak_kib']} KiB, "
                             f"below its {record['start_kib']} KiB before the first build")
    return record


def run_size(bits, folder):
    """Build one size in a child process of its own, so that its peak memory starts from a fresh interpreter."""
    done = subprocess.run(command(bits, folder), cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if done.returncode:
        last = done.stderr.strip().splitlines()[-1:] or ["no error output"]
        raise BenchmarkError(f"the {bits}-bit child exited with {done.returncode}: {last[0]}")
    record = parsed(done.stdout, bits)
    name = macro_name(ADDER, bits)
    missing = [f"{name}{suffix}" for suffix in SUFFIXES if not (folder / f"{name}{suffix}").is_file()]
    if missing:
        raise BenchmarkError(f"the {bits}-bit child wrote no {', '.join(missing)} in {folder}")
    return record


def table(records):
    lines = ["| bits | width (um) | height (um) | cells | time (s) | peak (MiB) | growth (MiB) |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        growth = record["peak_kib"] - record["start_kib"]
        lines.append(f"| {record['bits']} | {record['width']:.2f} | {record['height']:.2f} | {record['cells']} | "
                     f"{record['seconds']:.3f} | {record['peak_kib'] / 1024:.1f} | {growth / 1024:.1f} |")
    return lines


def ratios(small, large):
    """(bits, time, growth, peak) of the larger size over the smaller."""
    growths = [record["peak_kib"] - record["start_kib"] for record in (small, large)]
    if growths[0] <= 0:
        raise BenchmarkError(f"the {small['bits']}-bit build grew the resident set by nothing, "
                             "so no memory ratio can be taken against it")
    return (large["bits"] / small["bits"], large["seconds"] / small["seconds"], growths[1] / growths[0],
            large["peak_kib"] / small["peak_kib"])


def comparisons(records):
    lines = []
    for small, large in zip(records, records[1:]):
        bits, seconds, growth, peak = ratios(small, large)
        lines.append(f"{small['bits']} to {large['bits']} bits, {bits:.1f} times the bits: "
                     f"{seconds:.2f} times the time, {growth:.2f} times the growth and {peak:.2f} times the peak")
    return lines


def header(sizes):
    return [f"{ADDER} macros of the stack form with the carry-in as a pin, at {', '.join(str(bits) for bits in sizes)} bits, each size "
            "in a child process of its own.",
            f"Time is the wall time of views and write, the median of {REPEATS} builds. Peak is the child's high-water "
            "resident set (VmHWM) over those builds, and growth is the peak less the resident set after the imports.",
            "Cost linear in the bits grows by the bits' ratio."]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.tiler.benchmark")
    parser.add_argument("--sizes", nargs="+", type=int, default=list(SIZES))
    parser.add_argument("--out", type=Path, default=Path("build/bench-tiler"))
    parser.add_argument("--child", type=int, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)

    # one size, in its child
    if args.child is not None:
        print(json.dumps(measure(args.child, args.out)))
        return 0

    out = args.out.resolve()
    try:
        shutil.rmtree(out, ignore_errors=True)
        records = [run_size(bits, out / macro_name(ADDER, bits)) for bits in args.sizes]
        lines = [*header(args.sizes), "", *table(records)]
        found = comparisons(records)
        if found:
            lines += ["", *found]
    except (BenchmarkError, OSError) as error:
        print(f"bench-tiler: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

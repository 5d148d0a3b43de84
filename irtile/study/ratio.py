import argparse
import math
import os
import re
import sys
from pathlib import Path

from irtile.study.ripple import LOAD, SLEW
from irtile.tiler import timing

GENERATOR = "python -m irtile.study.ratio"

# the macro, the input that ripples and the output, as benches/ripple.sp names its measurements
ARCS = {"rca8_fb": "CI", "rca8_cfa": "CI", "rca8_fb_ci0": "B[0]"}
OUTPUT = "CO"
EDGES = ("rise", "fall")
MEASURED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class RatioError(Exception):
    pass


def measured(text, log):
    """{name: value} of the bench's measurements, refusing one that is garbled, repeated or missing."""
    found = {}
    wanted = {f"{macro}_{OUTPUT.lower()}_{edge}" for macro in ARCS for edge in EDGES}
    for row, line in enumerate(text.splitlines(), 1):
        match = MEASURED.match(line)
        if not match or match[1] not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RatioError(f"{log}:{row}: cannot read {line.strip()!r}") from None
        if match[1] in found:
            raise RatioError(f"{log}:{row}: a second {match[1]}")
        if not math.isfinite(value) or value <= 0:
            raise RatioError(f"{log}:{row}: {match[1]} is {value!r}, not a delay")
        found[match[1]] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise RatioError(f"{log}: no {missing[0]} was measured")
    return found


def ratios(found, libraries, corner):
    """{figure: the Liberty's delay over the bench's} for each macro and edge."""
    figures = {}
    for macro, pin in ARCS.items():
        arc = timing.read_tables(Path(libraries) / f"{macro}__{corner}.lib", macro).get((pin, OUTPUT))
        if arc is None:
            raise RatioError(f"{macro} at {corner}: the Liberty has no arc from {pin} to {OUTPUT}")
        for edge in EDGES:
            name = f"{macro}_{OUTPUT.lower()}_{edge}"
            # the Liberty's time unit is 1 ns
            value = timing.lookup(arc[f"cell_{edge}"], SLEW, LOAD) * 1e-9
            figures[f"{name}_ratio"] = value / found[name]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--log", type=Path, help="the bench's log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="the corner's name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--lib", default="lib", type=Path, help="folder of the macros' Liberty")
    args = parser.parse_args(argv)
    try:
        folder, corner = os.environ.get("SIGNOFF_DIR"), args.corner or os.environ.get("SIGNOFF_CORNER")
        log = args.log or (Path(folder) / "run.log" if folder else None)
        if log is None or not corner:
            raise RatioError("give --log and --corner, or run under signoff with SIGNOFF_DIR and SIGNOFF_CORNER")
        if not log.is_file():
            raise RatioError(f"{log}: the bench's log is missing")
        figures = ratios(measured(log.read_text(errors="replace"), log), args.lib, corner)
    except (RatioError, timing.TimingError, OSError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

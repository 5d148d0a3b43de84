import argparse
import errno
import os
import re
import sys
import tempfile
from pathlib import Path

from irtile import build, schematic, tech
from irtile.primitives import DrawError
from irtile.tiler import macro
from irtile.views import lef

PROG = "irtile macro"


class CommandError(Exception):
    pass


def bits(text):
    # argparse turns a ValueError into its usage text and status 2, and lets any other error through to main
    if not re.fullmatch(r"[+-]?[0-9]+", text.strip()):
        raise CommandError(f"--bits must be a whole number, not {text!r}")
    count = int(text)
    if count < 1:
        raise CommandError(f"--bits must be 1 or more, not {count}")
    return count


def parser():
    found = argparse.ArgumentParser(prog="irtile", description="Build irtile views.")
    commands = found.add_subparsers(dest="command", required=True, metavar="COMMAND")
    one = commands.add_parser("macro", help="write the GDS, LEF, Verilog, black-box and SPICE views of an adder macro",
                              description="Write the GDS, LEF, structural and black-box Verilog and SPICE views of a "
                                          "ripple-carry adder macro.")
    one.add_argument("--adder", required=True, help="slice cell, such as fa_fb_1 or fa_cfa_1")
    one.add_argument("--bits", required=True, type=bits, help="number of slices")
    one.add_argument("--tie-ci-low", action="store_true", help="tie the carry-in low, with no CI pin")
    one.add_argument("--pins", choices=macro.PIN_FORMS, default="stack",
                     help="stack: A, B and S on met2 over each slice's access point (default); "
                          "edge: A, B and S in bus order on the top edge, over a routed channel")
    one.add_argument("--out", required=True, type=Path, help="folder for the views")
    return found


def writable(out):
    # gdstk prints a line of its own to stderr when it cannot open a file, so the folder is tried first
    if out.exists() and not out.is_dir():
        raise NotADirectoryError(errno.ENOTDIR, os.strerror(errno.ENOTDIR), str(out))
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryFile(dir=out):
        pass


def main(argv=None):
    try:
        args = parser().parse_args(argv)
        found = macro.views(args.adder, args.bits, tie_low=args.tie_ci_low, models=True, pins=args.pins)
    except (CommandError, macro.TilerError, schematic.SchematicError, DrawError, tech.TechError,
            lef.LefError) as error:
        print(f"{PROG}: {error}", file=sys.stderr)
        return 1

    try:
        writable(args.out)
        build.write(found, args.out)
    except OSError as error:
        print(f"{PROG}: cannot write the views into {args.out}: {error.strerror or error}", file=sys.stderr)
        return 1

    for path in found:
        print(f"wrote {args.out / path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

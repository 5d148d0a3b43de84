import argparse
import sys
from pathlib import Path

from irtile.build import write
from irtile.router.channel import ChannelError


def run(prog, out, views, argv=None, errors=()):
    """Route each channel file given on the command line with views(path) -> ({path: view}, report), write every
    view only when all channels have been routed, and print the reports. Returns the exit status."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("channels", nargs="+", type=Path, help="channel files")
    parser.add_argument("--out", default=out, type=Path)
    args = parser.parse_args(argv)
    found, reports = {}, []
    try:
        for path in args.channels:
            one, report = views(path)
            found.update(one)
            reports.append(report)
        write(found, args.out)
    except (ChannelError, OSError, *errors) as error:
        print(f"{prog.split()[-1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(reports))
    return 0

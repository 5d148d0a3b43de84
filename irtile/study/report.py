import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class ReportError(Exception):
    pass


def commit(root=ROOT):
    """The commit that a report is made from, and whether the working tree differed from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        # the reports themselves are left out, so that one report of make study does not mark the next
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":(exclude)reports"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"{root}: cannot read the commit with git ({error})") from None
    name = head.stdout.strip()
    if len(name) != 40:
        raise ReportError(f"{root}: git rev-parse HEAD printed {name!r}")
    return name + (" with local changes" if status.stdout.strip() else "")


def positive(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"{where}: {text!r} is not a positive number")
    return value


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot be read as text ({error})") from None


def area(path, cell):
    """Width times height of the macro's SIZE, in um2."""
    lines = text_of(path).splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == ["MACRO", cell]]
    if not starts:
        raise ReportError(f"{path}: no MACRO {cell}")
    if len(starts) > 1:
        raise ReportError(f"{path}:{starts[1] + 1}: a second MACRO {cell}")
    end = next((number for number in range(starts[0] + 1, len(lines)) if lines[number].split() == ["END", cell]), None)
    if end is None:
        raise ReportError(f"{path}: MACRO {cell} has no END {cell}")
    sizes = [number for number in range(starts[0], end) if lines[number].split()[:1] == ["SIZE"]]
    if len(sizes) != 1:
        raise ReportError(f"{path}: MACRO {cell} has {len(sizes)} SIZE statements, not one")
    where = f"{path}:{sizes[0] + 1}"
    match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lines[sizes[0]].strip())
    if not match:
        raise ReportError(f"{where}: cannot read {lines[sizes[0]].strip()!r} as 'SIZE width BY height ;'")
    return positive(match[1], where) * positive(match[2], where)

import argparse
import re
import sys
from pathlib import Path

from irtile import schematic, tech

GENERATOR = "python -m irtile.study.count"
MODELS = frozenset(tech.DEVICES.values())
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?")


class CountError(Exception):
    pass


def _number(word, where):
    match = NUMBER.fullmatch(word.lower())
    if not match:
        raise CountError(f"{where}: {word!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def _lines(path):
    """Each statement with the number of its first line, comments dropped and continuations joined."""
    try:
        content = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"{path}: cannot be read as text ({error})") from error
    statements = []
    for number, line in enumerate(content.splitlines(), 1):
        text = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise CountError(f"{path}:{number}: a continuation line with nothing before it")
            statements[-1][1].extend(text[1:].split())
        else:
            statements.append((number, text.split()))
    return statements


def _device(words, where):
    nets = [word for word in words[1:] if "=" not in word]
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = _number(value, where)
    if len(nets) != 5 or words[1:6] != nets or not {"w", "l"} <= set(values):
        raise CountError(f"{where}: expected 'Xname drain gate source body model' and then w= and l=, "
                         f"read {' '.join(words)!r}")
    if nets[4] not in MODELS:
        raise CountError(f"{where}: {words[0]} is a {nets[4]}, which is none of {sorted(MODELS)}")
    return schematic.Device(words[0], *nets, values["w"], values["l"])


def _capacitor(words, where):
    if len(words) < 4 or "=" in "".join(words[1:4]):
        raise CountError(f"{where}: expected 'Cname net net value', read {' '.join(words)!r}")
    _number(words[3], where)


def devices(path, cell):
    """The devices of the subcircuit named cell, after every line of the file has been read."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no such netlist")
    found, start, inside = None, None, None
    for number, words in _lines(path):
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise CountError(f"{where}: a .subckt inside {inside}")
            if len(words) < 2:
                raise CountError(f"{where}: a .subckt with no name")
            inside = words[1]
            if inside == cell:
                if found is not None:
                    raise CountError(f"{where}: a second subcircuit {cell}, the first began on line {start}")
                found, start = [], number
        elif keyword == ".ends":
            if inside is None:
                raise CountError(f"{where}: {' '.join(words)!r} with no subcircuit open")
            if words[1:] not in ([], [inside]):
                raise CountError(f"{where}: {' '.join(words)!r} does not close {inside}")
            inside = None
        elif inside is None:
            raise CountError(f"{where}: {' '.join(words)!r} stands outside any subcircuit")
        elif keyword.startswith("x"):
            device = _device(words, where)
            if inside == cell:
                found.append(device)
        elif keyword.startswith("c"):
            _capacitor(words, where)
        else:
            raise CountError(f"{where}: cannot read {' '.join(words)!r}")
    if inside is not None:
        raise CountError(f"{path}: the subcircuit {inside} has no .ends")
    if found is None:
        raise CountError(f"{path}: no subcircuit {cell}")
    return found


def transistor(device):
    """What parallel fingers share: model, length, gate, body and the unordered pair of channel nets."""
    return device.model, float(f"{device.length:.9g}"), device.gate, device.body, frozenset((device.drain, device.source))


def count(path, cell):
    return len({transistor(device) for device in devices(path, cell)})


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematics", default=schematic.CELLS, type=Path)
    parser.add_argument("--extracted", default="build/extracted", type=Path)
    args = parser.parse_args(argv)
    failed = False
    for cell in args.cells:
        try:
            drawn = count(args.schematics / f"{cell}.spice", cell)
            extracted = count(args.extracted / f"{cell}.spice", cell)
        except CountError as error:
            print(f"{GENERATOR}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{cell}  schematic {drawn}  extracted {extracted}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from irtile.build import write
from irtile.schematic import CELLS as MODELS
from irtile.views.liberty import number

GENERATOR = "written by python -m irtile.views.verilog"
TOKEN = re.compile(r'(?P<space>\s+|\\\r?\n|/\*.*?\*/)|(?P<string>"[^"\n]*")|(?P<word>[A-Za-z0-9_.+\-!]+)'
                   r"|(?P<mark>[(){}:;,])", re.S)


class VerilogError(Exception):
    pass


@dataclasses.dataclass
class Group:
    name: str
    arguments: list
    line: int
    attributes: dict = dataclasses.field(default_factory=dict)
    complex: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def children(self, name):
        return [group for group in self.groups if group.name == name]


def tokens(path, text):
    found, line, at = [], 1, 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            rest = text[at:].split("\n")[0][:20]
            raise VerilogError(f"{path}:{line}: cannot read {rest!r}")
        if match.lastgroup != "space":
            found.append((match.lastgroup, match[0], line))
        line += match[0].count("\n")
        at = match.end()
    return found


class Parser:
    """Just enough Liberty for the files that irtile.views.liberty writes."""

    def __init__(self, path, text=None):
        self.path = path
        self.tokens = tokens(path, path.read_text() if text is None else text)
        self.at = 0

    def fail(self, problem):
        line = self.tokens[min(self.at, len(self.tokens) - 1)][2] if self.tokens else 1
        raise VerilogError(f"{self.path}:{line}: {problem}")

    def peek(self):
        return self.tokens[self.at][1] if self.at < len(self.tokens) else None

    def next(self):
        if self.at >= len(self.tokens):
            self.fail("the file ends inside a group")
        self.at += 1
        return self.tokens[self.at - 1]

    def expect(self, mark):
        _, text, _ = self.next()
        if text != mark:
            self.fail(f"expected {mark!r}, read {text!r}")

    def value(self):
        kind, text, _ = self.next()
        if kind == "string":
            return text[1:-1]
        if kind != "word":
            self.fail(f"expected a value, read {text!r}")
        return text

    def statement(self, parent):
        kind, name, line = self.next()
        if kind != "word":
            self.fail(f"expected a name, read {name!r}")
        _, mark, _ = self.next()
        if mark == ":":
            if name in parent.attributes:
                self.fail(f"a second {name} in {parent.name} {' '.join(parent.arguments)}".rstrip())
            parent.attributes[name] = self.value()
            self.expect(";")
            return
        if mark != "(":
            self.fail(f"expected ':' or '(' after {name}, read {mark!r}")
        arguments = [] if self.peek() == ")" else [self.value()]
        while self.peek() == ",":
            self.next()
            arguments.append(self.value())
        self.expect(")")
        _, mark, _ = self.next()
        if mark == ";":
            parent.complex.setdefault(name, []).append(arguments)
        elif mark == "{":
            group = Group(name, arguments, line)
            while self.peek() != "}":
                self.statement(group)
            self.next()
            parent.groups.append(group)
        else:
            self.fail(f"expected ';' or '{{' after {name} (...), read {mark!r}")

    def library(self):
        top = Group("file", [], 1)
        self.statement(top)
        if self.at != len(self.tokens):
            self.fail(f"read {self.peek()!r} after the library group")
        if [group.name for group in top.groups] != ["library"]:
            self.fail("the file holds no library group")
        return top.groups[0]


def numbers(text, path, where):
    try:
        values = [float(one) for one in text.split(",")]
    except ValueError:
        raise VerilogError(f"{path}: {where} holds {text!r}, not numbers") from None
    if not all(math.isfinite(one) for one in values):
        raise VerilogError(f"{path}: {where} holds {text!r}, not finite numbers")
    return values


def middle(timing, kind, path, where):
    """The table's value at its middle grid point: 3, 3 of a 7 by 7 table and 2, 2 of a 5 by 5."""
    tables = timing.children(kind)
    where = f"{where}, {kind}"
    if len(tables) != 1:
        raise VerilogError(f"{path}:{timing.line}: {where}: expected one table, read {len(tables)}")
    table = tables[0]
    read = {}
    for key in ("index_1", "index_2", "values"):
        entries = table.complex.get(key, [])
        if len(entries) != 1 or not entries[0]:
            raise VerilogError(f"{path}:{table.line}: {where}: expected one {key}, read {len(entries)}")
        read[key] = entries[0]
    if len(read["index_1"]) != 1 or len(read["index_2"]) != 1:
        raise VerilogError(f"{path}:{table.line}: {where}: an index is not one quoted list")
    slews = numbers(read["index_1"][0], path, f"{where} index_1")
    loads = numbers(read["index_2"][0], path, f"{where} index_2")
    rows = [numbers(line, path, f"{where} values") for line in read["values"]]
    if len(rows) != len(slews) or any(len(line) != len(loads) for line in rows):
        shape = " and ".join(str(size) for size in sorted({len(line) for line in rows}))
        raise VerilogError(f"{path}:{table.line}: {where}: {len(rows)} rows of {shape} values do not fit "
                           f"{len(slews)} slews by {len(loads)} loads")
    return rows[len(slews) // 2][len(loads) // 2]


def delays(library, path):
    """{cell: {(related, pin): (rise, fall)}}, the larger of each edge where a pin pair has two arcs."""
    found = {}
    for cell in library.children("cell"):
        if len(cell.arguments) != 1 or cell.arguments[0] in found:
            raise VerilogError(f"{path}:{cell.line}: a cell group without a name or with a repeated one")
        pairs = found[cell.arguments[0]] = {}
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin")
                if not related:
                    raise VerilogError(f"{path}:{timing.line}: a timing group of {cell.arguments[0]} has no related_pin")
                where = f"cell {cell.arguments[0]}, arc {related} to {pin.arguments[0]}"
                rise, fall = (middle(timing, kind, path, where) for kind in ("cell_rise", "cell_fall"))
                key = (related, pin.arguments[0])
                if key in pairs:
                    rise, fall = max(rise, pairs[key][0]), max(fall, pairs[key][1])
                pairs[key] = (rise, fall)
    return found


def with_specify(path, name, pairs, library, generator=GENERATOR):
    """The model or structural Verilog at path with a specify block, under its own generator line."""
    text = path.read_text()
    declared = re.search(r"^\s*module\s+(\w+)\s*\(([^)]*)\)", text, re.M)
    if not declared or declared[1] != name:
        raise VerilogError(f"{path}: expected the module {name} with its port list, read "
                           f"{declared[1] if declared else 'no module'}")
    ports = {port.strip() for port in declared[2].split(",")}
    for related, pin in pairs:
        if not {re.sub(r"\[\d+\]$", "", related), re.sub(r"\[\d+\]$", "", pin)} <= ports:
            raise VerilogError(f"{library}: cell {name} has an arc from {related} to {pin}, and {path} has no such ports")
    lines = text.splitlines()

    # a structural view comes with the tiler's line, which this generator's line replaces
    if lines and lines[0].startswith("// written by"):
        lines = lines[1:]
    ends = [index for index, line in enumerate(lines) if line.strip() == "endmodule"]
    if len(ends) != 1:
        raise VerilogError(f"{path}: expected one endmodule line, read {len(ends)}")
    if pairs:
        block = [f"    ({related} => {pin}) = ({number(rise)}, {number(fall)});"
                 for (related, pin), (rise, fall) in pairs.items()]
        lines[ends[0]:ends[0]] = ["", "  specify", *block, "  endspecify"]
    return "\n".join([f"// {generator}", "`timescale 1ns / 1ps", *lines]) + "\n"


def views(library_path, models):
    """{NAME.v: text} for every function model whose cell the Liberty file holds, and the models it lacks."""
    if not library_path.is_file():
        raise VerilogError(f"{library_path}: the Liberty file is missing")
    found = delays(Parser(library_path).library(), library_path)
    paths = {path.stem: path for path in sorted(models.glob("*.v"))}
    if not paths:
        raise VerilogError(f"{models}: no function model NAME.v")
    ready = sorted(set(paths) & set(found))
    written = {Path(f"{name}.v"): with_specify(paths[name], name, found[name], library_path) for name in ready}
    return written, sorted(set(paths) - set(found))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m irtile.views.verilog")
    parser.add_argument("--lib", default=Path("build/lib/irtile__tt_025C_1v80.lib"), type=Path)
    parser.add_argument("--out", default=Path("build/verilog"), type=Path)
    parser.add_argument("--models", default=MODELS, type=Path, help="folder of the function models NAME.v")
    args = parser.parse_args(argv)
    try:
        written, waiting = views(args.lib, args.models)
        write(written, args.out)
    except (VerilogError, OSError) as error:
        print(f"irtile.views.verilog: {error}", file=sys.stderr)
        return 1
    for relative in written:
        print(f"wrote {args.out / relative}")
    if waiting:
        print(f"no Verilog view for {', '.join(waiting)}: {args.lib} has no such cell yet")
    return 0


if __name__ == "__main__":
    sys.exit(main())

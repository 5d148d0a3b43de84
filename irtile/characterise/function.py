import dataclasses
import itertools
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from irtile import schematic

CELLS_FOLDER = schematic.CELLS

TIMEOUT = 60
BENCH = "irtile_function_bench"
NAME = re.compile(r"[A-Za-z_]\w*")
TOKEN = re.compile(r"\s*(\d+'?\w*|[A-Za-z_]\w*|&&|\|\||\S)")
SENSES = (("positive_unate", True), ("negative_unate", False))


class FunctionError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Grammar:
    constants: dict
    negations: tuple
    operators: dict


# Verilog binds & tighter than ^ and Liberty binds ^ tighter than &, so each grammar keeps its own strengths.
VERILOG = Grammar({"1'b0": 0, "1'b1": 1}, ("!", "~"),
                  {"&": (4, "&"), "^": (3, "^"), "|": (2, "|"), "&&": (1, "&"), "||": (0, "|")})
LIBERTY = Grammar({"0": 0, "1": 1}, ("!",), {"^": (3, "^"), "&": (2, "&"), "|": (1, "|")})

JOINS = {"&": "&", "^": "^", "|": " | "}
OPERATIONS = {"&": lambda left, right: left & right, "^": lambda left, right: left ^ right,
              "|": lambda left, right: left | right}


@dataclasses.dataclass(frozen=True)
class Model:
    name: str
    inputs: tuple
    outputs: tuple
    supplies: tuple
    functions: dict
    table: dict


@dataclasses.dataclass(frozen=True)
class Transition:
    pin: str
    direction: str
    side: tuple
    before: tuple
    after: tuple

    @property
    def changed(self):
        return tuple(output for (output, old), (_, new) in zip(self.before, self.after) if old != new)

    @property
    def vector_before(self):
        return {**dict(self.side), self.pin: 0 if self.direction == "rise" else 1}

    @property
    def vector_after(self):
        return {**dict(self.side), self.pin: 1 if self.direction == "rise" else 0}

    def level(self, output, after=True):
        return dict(self.after if after else self.before)[output]


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    rise: tuple
    fall: tuple


def _line(source, offset):
    """The line number of the first character at or after offset that is not white space."""
    return source.count("\n", 0, offset + len(source[offset:]) - len(source[offset:].lstrip())) + 1


def _statements(path):
    """(line number, text) of each statement, with endmodule as a statement of its own."""
    source = path.read_text()
    source = re.sub(r"/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), source, flags=re.S)
    source = re.sub(r"//[^\n]*", "", source)
    statements, start = [], 0
    for match in re.finditer(r";|\bendmodule\b", source):
        text = " ".join(source[start:match.start()].split())
        if match[0] == "endmodule" and text:
            raise FunctionError(f"{path}:{_line(source, start)}: {text!r} has no ';' before endmodule")
        statements.append((_line(source, start), text or match[0]))
        start = match.end()
    if source[start:].strip():
        raise FunctionError(f"{path}:{_line(source, start)}: cannot read {' '.join(source[start:].split())!r}")
    return statements


def _names(text, where, statement):
    names = [word.strip() for word in text.split(",")]
    if not all(NAME.fullmatch(name) for name in names):
        raise FunctionError(f"{where}: cannot read {statement!r}")
    return names


def _declarations(path, name):
    """The port list, each port's direction and each output's assigned expression, as written."""
    ports, directions, expressions, ended = None, {}, {}, False
    for number, text in _statements(path):
        where = f"{path}:{number}"
        keyword, _, rest = text.partition(" ")
        if ended:
            raise FunctionError(f"{where}: {text!r} after endmodule")
        if keyword == "module" and ports is None:
            match = re.fullmatch(r"module (\w+) ?\(([^()]*)\)", text)
            if not match:
                raise FunctionError(f"{where}: cannot read {text!r}")
            if match[1] != name:
                raise FunctionError(f"{where}: the module is {match[1]}, not {name}")
            ports = _names(match[2], where, text)
        elif keyword in ("input", "output", "inout") and ports is not None:
            for port in _names(rest, where, text):
                if port not in ports:
                    raise FunctionError(f"{where}: {port} is not in the port list of {name}")
                if port in directions:
                    raise FunctionError(f"{where}: {port} is declared twice")
                directions[port] = keyword
        elif keyword == "assign" and ports is not None:
            match = re.fullmatch(r"assign (\w+) ?= ?(.+)", text)
            if not match:
                raise FunctionError(f"{where}: cannot read {text!r}")
            if directions.get(match[1]) != "output":
                raise FunctionError(f"{where}: {match[1]} is assigned but is no declared output")
            if match[1] in expressions:
                raise FunctionError(f"{where}: a second assign of {match[1]}")
            expressions[match[1]] = (where, match[2])
        elif text == "endmodule" and ports is not None:
            ended = True
        else:
            raise FunctionError(f"{where}: cannot read {text!r}")
    if not ended:
        raise FunctionError(f"{path}: no complete module ... endmodule")
    for port in ports:
        if port not in directions:
            raise FunctionError(f"{path}: port {port} of {name} has no input, output or inout declaration")
    return ports, directions, expressions


def _tree(text, grammar, names, where):
    """Parse a Boolean expression into a name, a constant 0 or 1, ("!", operand) or (operator, left, right)."""
    tokens = TOKEN.findall(text) + [""]
    position = 0

    def refuse(token):
        found = f"cannot translate {token!r}" if token else "the expression ends early"
        raise FunctionError(f"{where}: {found} in {text!r}")

    def operand():
        nonlocal position
        token = tokens[position]
        position += 1
        if token in grammar.negations:
            return ("!", operand())
        if token == "(":
            inner = expression(0)
            if tokens[position] != ")":
                refuse(tokens[position])
            position += 1
            return inner
        if token in grammar.constants:
            return grammar.constants[token]
        if NAME.fullmatch(token):
            if token not in names:
                raise FunctionError(f"{where}: {token} in {text!r} is not an input")
            return token
        refuse(token)

    def expression(least):
        nonlocal position
        left = operand()
        while tokens[position] in grammar.operators and grammar.operators[tokens[position]][0] >= least:
            strength, operator = grammar.operators[tokens[position]]
            position += 1
            left = (operator, left, expression(strength + 1))
        return left

    tree = expression(0)
    if tokens[position]:
        refuse(tokens[position])
    return tree


def _liberty(tree):
    """Liberty text of a tree, with parentheses around every operation under a different one."""
    if not isinstance(tree, tuple):
        return str(tree)
    if tree[0] == "!":
        inner = _liberty(tree[1])
        return f"!{inner}" if not isinstance(tree[1], tuple) or tree[1][0] == "!" else f"!({inner})"
    operator, *children = tree
    parts = [_liberty(child) if not isinstance(child, tuple) or child[0] in ("!", operator) else f"({_liberty(child)})"
             for child in children]
    return JOINS[operator].join(parts)


def _value(tree, levels):
    if isinstance(tree, int):
        return tree
    if isinstance(tree, str):
        return levels[tree]
    if tree[0] == "!":
        return 1 - _value(tree[1], levels)
    return OPERATIONS[tree[0]](_value(tree[1], levels), _value(tree[2], levels))


def _at(inputs, vector):
    return "at " + " ".join(f"{pin}={level}" for pin, level in zip(inputs, vector)) if inputs else "with no inputs"


def _bench(name, inputs, outputs):
    pins = [f"pin_{port}" for port in inputs + outputs]
    lines = [f"module {BENCH};"]
    lines += [f"  reg pin_{port};" for port in inputs]
    lines += [f"  wire pin_{port};" for port in outputs]
    lines += ["  integer count;", ""]
    lines.append(f"  {name} model ({', '.join(f'.{port}(pin_{port})' for port in inputs + outputs)});")
    lines += ["", "  initial", f"    for (count = 0; count < {2 ** len(inputs)}; count = count + 1) begin"]
    if inputs:
        lines.append(f"      {{{', '.join(pins[:len(inputs)])}}} = count;")
    shown = [f'"vector{" %b" * len(pins)}"', *pins]
    lines.append(f"      #1 $display({', '.join(shown)});")
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def _run(command, folder, path, name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FunctionError(f"{path}: {command[0]} did not finish within {TIMEOUT} s on the model of {name}") from None
    except OSError as error:
        raise FunctionError(f"{path}: {command[0]} cannot run on the model of {name}: {error}") from None
    # Icarus reports some faults on stderr and still exits with 0, so any stderr text fails the model.
    if done.returncode != 0 or done.stderr.strip():
        lines = (done.stderr + done.stdout).strip().splitlines() or ["no message"]
        about = [line for line in lines if path.name in line] or lines
        raise FunctionError(f"{path}: {command[0]} failed on the model of {name} with exit code "
                            f"{done.returncode}: {about[0]}")
    return done.stdout


def _simulate(path, name, inputs, outputs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FunctionError(f"{path}: {tool} is not on PATH, so the model of {name} cannot be simulated")
    with tempfile.TemporaryDirectory(prefix="irtile_function_") as folder:
        (Path(folder) / "bench.v").write_text(_bench(name, inputs, outputs))
        _run(["iverilog", "-g2012", "-o", "bench.vvp", "-s", BENCH, "bench.v", str(path.resolve())], folder, path, name)
        printed = _run(["vvp", "-n", "bench.vvp"], folder, path, name)
    return _table(printed, path, name, inputs, outputs)


def _table(printed, path, name, inputs, outputs):
    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    table = {}
    for number, line in enumerate(printed.splitlines(), 1):
        words = line.split()
        if number > len(vectors) or words[:1] != ["vector"] or len(words) != 1 + len(inputs) + len(outputs):
            raise FunctionError(f"{path}: cannot read line {number} of the simulation of {name}: {line!r}")
        vector = vectors[number - 1]
        if words[1:1 + len(inputs)] != [str(level) for level in vector]:
            raise FunctionError(f"{path}: line {number} of the simulation of {name} reads {line!r}, expected the "
                                f"inputs {_at(inputs, vector)}")
        levels = dict(zip(outputs, words[1 + len(inputs):]))
        for output, level in levels.items():
            if level not in ("0", "1"):
                raise FunctionError(f"{path}: {output} of {name} is {level}, not 0 or 1, {_at(inputs, vector)}")
        table[vector] = {output: int(level) for output, level in levels.items()}
    if len(table) != len(vectors):
        raise FunctionError(f"{path}: the simulation of {name} printed {len(table)} of {len(vectors)} vectors")
    return table


def _check(path, inputs, outputs, functions, table):
    """Evaluate each Liberty function as Liberty reads it, at every vector of the simulated table."""
    for output in outputs:
        tree = _tree(functions[output], LIBERTY, inputs, f"{path}: the Liberty function of {output}")
        for vector, levels in table.items():
            value = _value(tree, dict(zip(inputs, vector)))
            if value != levels[output]:
                raise FunctionError(f"{path}: {output} = {functions[output]!r} gives {value} {_at(inputs, vector)}, "
                                    f"where Icarus gives {levels[output]}")


def read(name, folder=CELLS_FOLDER):
    path = Path(folder) / f"{name}.v"
    if not path.is_file():
        raise FunctionError(f"{path}: the function model of {name} is missing")
    ports, directions, expressions = _declarations(path, name)
    inputs, outputs, supplies = (tuple(port for port in ports if directions[port] == kind)
                                 for kind in ("input", "output", "inout"))
    # a cell without logic, such as tap, has a model of its power pins alone
    if inputs and not outputs:
        raise FunctionError(f"{path}: {name} declares no output")
    functions = {output: _liberty(_tree(text, VERILOG, inputs, where))
                 for output, (where, text) in expressions.items()}

    # An output with no assign floats, and the table refuses it as z before the functions are checked.
    table = _simulate(path, name, inputs, outputs)
    functions = {output: functions[output] for output in outputs}
    _check(path, inputs, outputs, functions, table)
    return Model(name, inputs, outputs, supplies, functions, table)


def states(model):
    return [dict(zip(model.inputs, vector)) for vector in itertools.product((0, 1), repeat=len(model.inputs))]


def _levels(model, pin, level, side):
    vector = {**dict(side), pin: level}
    return tuple(model.table[tuple(vector[port] for port in model.inputs)].items())


def transitions(model):
    found = []
    for pin in model.inputs:
        others = [port for port in model.inputs if port != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = tuple(zip(others, levels))
            for direction, start, end in (("rise", 0, 1), ("fall", 1, 0)):
                found.append(Transition(pin, direction, side, _levels(model, pin, start, side),
                                        _levels(model, pin, end, side)))
    return found


def arcs(model):
    moves = [move for move in transitions(model) if move.changed]
    found = []
    for related in model.inputs:
        for pin in model.outputs:
            for sense, same in SENSES:
                matching = [move for move in moves if move.pin == related and pin in move.changed
                            and ((move.direction == "rise") == (move.level(pin) == 1)) == same]
                if matching:
                    found.append(Arc(related, pin, sense, tuple(move for move in matching if move.level(pin) == 1),
                                     tuple(move for move in matching if move.level(pin) == 0)))
    return found

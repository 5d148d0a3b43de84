import dataclasses
import re
from pathlib import Path

NUMBER = re.compile(r"-?\d+(\.\d+)?")


class Garbled(Exception):
    pass


@dataclasses.dataclass
class Macro:
    name: str
    origin: tuple = None
    size: tuple = None
    pins: dict = dataclasses.field(default_factory=dict)
    fields: dict = dataclasses.field(default_factory=dict)
    obstructions: list = dataclasses.field(default_factory=list)


def nanometres(words, where):
    for word in words:
        if not NUMBER.fullmatch(word):
            raise Garbled(f"{where}: {word!r} is not a number")
    return [round(float(word) * 1000) for word in words]


def bounds(words, layer, where):
    """(layer, (x0, y0, x1, y1)) in nm of one RECT or POLYGON line."""
    if layer is None:
        raise Garbled(f"{where}: {words[0]} before any LAYER")
    if words[-1] != ";":
        raise Garbled(f"{where}: {words[0]} does not end with ;")
    values = nanometres(words[1:-1], where)
    if words[0] == "RECT" and len(values) != 4:
        raise Garbled(f"{where}: RECT takes 4 numbers, not {len(values)}")
    if words[0] == "POLYGON" and (len(values) < 6 or len(values) % 2):
        raise Garbled(f"{where}: POLYGON takes 3 or more points, not {len(values)} numbers")
    xs, ys = values[0::2], values[1::2]
    return layer, (min(xs), min(ys), max(xs), max(ys))


def statement(words, where):
    if len(words) < 3 or words[-1] != ";":
        raise Garbled(f"{where}: {' '.join(words)!r} is not a statement")


def read_lef(path):
    """{macro name: Macro} of a LEF file; any line that this reader does not know fails it."""
    macros, macro, pin, shapes, layer, site = {}, None, None, None, None, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{Path(path).name}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        head = words[0]

        # geometry of a PORT or of OBS
        if shapes is not None:
            if words == ["END"]:
                shapes, layer = None, None
            elif head == "LAYER" and len(words) == 3 and words[2] == ";":
                layer = words[1]
            elif head in ("RECT", "POLYGON"):
                shapes.append(bounds(words, layer, where))
            else:
                raise Garbled(f"{where}: {line.strip()!r} in a PORT or OBS")

        elif pin is not None:
            if words == ["PORT"]:
                shapes = macro.pins[pin]
            elif words == ["END", pin]:
                pin = None
            elif head in ("DIRECTION", "USE") or head.startswith("ANTENNA"):
                statement(words, where)
                if head in macro.fields[pin]:
                    raise Garbled(f"{where}: {head} given twice for pin {pin}")
                macro.fields[pin][head] = words[1]
            else:
                raise Garbled(f"{where}: {line.strip()!r} in PIN {pin}")

        elif macro is not None:
            if head == "PIN" and len(words) == 2:
                pin = words[1]
                macro.pins[pin] = []
                macro.fields[pin] = {}
            elif words == ["OBS"]:
                shapes = macro.obstructions
            elif head == "ORIGIN" and len(words) == 4 and words[3] == ";":
                macro.origin = tuple(nanometres(words[1:3], where))
            elif head == "SIZE" and len(words) == 5 and words[2] == "BY" and words[4] == ";":
                macro.size = tuple(nanometres([words[1], words[3]], where))
            elif head in ("CLASS", "FOREIGN", "SYMMETRY", "SITE"):
                statement(words, where)
            elif words == ["END", macro.name]:
                if macro.size is None:
                    raise Garbled(f"{where}: MACRO {macro.name} has no SIZE")
                macros[macro.name], macro = macro, None
            else:
                raise Garbled(f"{where}: {line.strip()!r} in MACRO {macro.name}")

        elif site is not None:
            if words == ["END", site]:
                site = None
            else:
                statement(words, where)

        elif head == "MACRO" and len(words) == 2:
            macro = Macro(words[1])
        elif head == "SITE" and len(words) == 2:
            site = words[1]
        elif head in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR"):
            statement(words, where)
        elif words == ["END", "LIBRARY"]:
            return macros
        else:
            raise Garbled(f"{where}: {line.strip()!r} outside any MACRO")
    raise Garbled(f"{Path(path).name}: ends before END LIBRARY")

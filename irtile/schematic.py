import dataclasses
import re
from pathlib import Path

from irtile import tech

# An installed copy holds the schematics and function models in its own cellviews folder, and a checkout
# keeps them in cells/ at its root. The package's own folder is tried first, since beside an installed
# package ../cells would be a folder of site-packages that another distribution may own.
PACKAGE = Path(__file__).resolve().parent
CELLS = PACKAGE / "cellviews" if (PACKAGE / "cellviews").is_dir() else PACKAGE.parent / "cells"


# Cells without logic whose gates may be longer than the logic length.
LONG_GATES = {"decap_6"}


class SchematicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return "nfet" if self.model == tech.DEVICES["nfet"] else "pfet"


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list
    devices: list
    path: Path

    def fingers(self, kind, gate=None, drain=None, source=None):
        """The devices of one kind that match the given nets, in file order."""
        found = [one for one in self.devices if one.kind == kind and (gate is None or one.gate == gate)
                 and (drain is None or one.drain == drain) and (source is None or one.source == source)]
        if not found:
            wanted = ", ".join(f"{key} {value}" for key, value in (("gate", gate), ("drain", drain), ("source", source)) if value)
            raise SchematicError(f"{self.path}: no {kind} with {wanted or 'any nets'}")
        return found

    def width(self, kind, **nets):
        """The one finger width that every matching device shares."""
        widths = {one.width for one in self.fingers(kind, **nets)}
        if len(widths) > 1:
            raise SchematicError(f"{self.path}: the {kind} fingers of {nets} differ in width: {sorted(widths)}")
        return widths.pop()

    def length(self, kind, **nets):
        """The one gate length that every matching device shares."""
        lengths = {one.length for one in self.fingers(kind, **nets)}
        if len(lengths) > 1:
            raise SchematicError(f"{self.path}: the {kind} fingers of {nets} differ in length: {sorted(lengths)}")
        return lengths.pop()


def _number(word, path, number):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u?)", word.lower())
    if not match:
        raise SchematicError(f"{path}:{number}: {word!r} is not a size in um")
    return float(match[1]) * (1e6 if not match[2] and float(match[1]) < 1e-3 else 1)


def read(name, folder=CELLS):
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SchematicError(f"{path}: the schematic of {name} is missing")
    subcircuit, devices, ended = None, [], False
    models = set(tech.DEVICES.values())
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise SchematicError(f"{path}:{number}: a continuation line with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:])
        else:
            joined.append((number, text))
    for number, text in joined:
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit or len(words) < 2:
                raise SchematicError(f"{path}:{number}: a second or empty .subckt line")
            subcircuit = words[1]
            ports = words[2:]
        elif keyword == ".ends":
            if not subcircuit:
                raise SchematicError(f"{path}:{number}: .ends with no .subckt")
            ended = True
        elif subcircuit and not ended and keyword.startswith("x"):
            values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5 or nets[4] not in models or set(values) - {"w", "l"} or {"w", "l"} - set(values):
                raise SchematicError(f"{path}:{number}: expected 'Xname drain gate source body model w=W l=L' with "
                                     f"a model of {sorted(models)}, read {text!r}")
            device = Device(words[0], *nets[:4], nets[4], _number(values["w"], path, number), _number(values["l"], path, number))
            if device.width < tech.MODEL_MIN_WIDTH:
                raise SchematicError(f"{path}:{number}: {device.name} is {device.width:g} um wide, under the "
                                     f"{tech.MODEL_MIN_WIDTH:g} um that the device models accept")
            if name in LONG_GATES:
                if device.length < tech.GATE_LENGTH - 1e-9 or abs(device.length - tech.snap(device.length)) > 1e-9:
                    raise SchematicError(f"{path}:{number}: {device.name} has l = {device.length:g} um; a long gate is "
                                         f"at least {tech.GATE_LENGTH:g} um and on the {tech.GRID:g} um grid")
            elif abs(device.length - tech.GATE_LENGTH) > 1e-9:
                raise SchematicError(f"{path}:{number}: {device.name} has l = {device.length:g} um; irtile draws "
                                     f"logic with {tech.GATE_LENGTH:g} um only")
            devices.append(device)
        else:
            raise SchematicError(f"{path}:{number}: cannot read {text!r}")
    if not subcircuit or not ended:
        raise SchematicError(f"{path}: no complete .subckt ... .ends")
    if subcircuit != name:
        raise SchematicError(f"{path}: the .subckt is {subcircuit}, not {name}")
    for one in devices:
        if one.body not in ports:
            raise SchematicError(f"{path}: the body of {one.name} is {one.body}, which is no port")
    return Schematic(name, ports, devices, path)

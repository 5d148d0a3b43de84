import collections
import dataclasses
import re
from pathlib import Path

SIDES = ("top", "bottom")
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ChannelError(Exception):
    pass


@dataclasses.dataclass
class Channel:
    """A two-sided channel: {column: net} for the pins along its top and its bottom edge."""

    name: str
    columns: int
    top: dict
    bottom: dict

    def pins(self, net=None):
        """(side, column, net) of every pin, left to right, top before bottom."""
        found = []
        for column in range(self.columns):
            for side in SIDES:
                owner = getattr(self, side).get(column)
                if owner is not None and (net is None or owner == net):
                    found.append((side, column, owner))
        return found

    def nets(self):
        """{net: its pin columns, sorted}."""
        found = {}
        for _, column, net in self.pins():
            columns = found.setdefault(net, [])
            if not columns or columns[-1] != column:
                columns.append(column)
        return found

    def text(self, title=None):
        lines = [f"# {title}"] if title else []
        lines.append(f"columns {self.columns}")
        lines += [f"{side} {column} {net}" for side, column, net in self.pins()]
        return "\n".join(lines) + "\n"


def parse(text, name, where=None):
    """The channel of a file of 'columns N' and one 'top|bottom COLUMN NET' line a pin."""
    where = where or name
    columns = None
    pins = {side: {} for side in SIDES}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        place = f"{where}:{number}"
        if words[0] == "columns":
            if columns is not None:
                raise ChannelError(f"{place}: a second 'columns' line")
            if len(words) != 2 or not words[1].isdigit() or int(words[1]) < 1:
                raise ChannelError(f"{place}: expected 'columns N' with N a whole number of 1 or more, got {line.strip()!r}")
            columns = int(words[1])
            continue
        if words[0] not in SIDES or len(words) != 3:
            raise ChannelError(f"{place}: expected 'top COLUMN NET' or 'bottom COLUMN NET', got {line.strip()!r}")
        if columns is None:
            raise ChannelError(f"{place}: a pin before the 'columns' line")
        side, column, net = words
        if not column.isdigit():
            raise ChannelError(f"{place}: column {column!r} is not a whole number")
        column = int(column)
        if column >= columns:
            raise ChannelError(f"{place}: column {column} is beyond the last column, {columns - 1}")
        if not NET_NAME.fullmatch(net):
            raise ChannelError(f"{place}: {net!r} is not a net name")
        if column in pins[side]:
            raise ChannelError(f"{place}: column {column} already has a {side} pin, {pins[side][column]}")
        pins[side][column] = net
    if columns is None:
        raise ChannelError(f"{where}: no 'columns' line")
    channel = Channel(name, columns, pins["top"], pins["bottom"])
    counts = collections.Counter(net for _, _, net in channel.pins())
    lonely = sorted(net for net, count in counts.items() if count < 2)
    if lonely:
        raise ChannelError(f"{where}: net {lonely[0]} has one pin, and a channel net joins two or more")
    return channel


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelError(f"cannot read channel {path}: {error.strerror}") from None
    return parse(text, path.stem, str(path))

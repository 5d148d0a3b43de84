import dataclasses

from irtile import template as row

DECAP = "decap_6"
DECAP_SITES = 6
FILL = "fill_1"
TAP = "tap"
TIE = "tie"


class TilerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Placed:
    instance: str
    cell: str
    site: int
    sites: int

    @property
    def end(self):
        return self.site + self.sites


@dataclasses.dataclass
class Row:
    cells: list
    sites: int

    def of(self, cell):
        return [placed for placed in self.cells if placed.cell == cell]

    def taps(self):
        return [placed.site for placed in self.of(TAP)]

    def find(self, instance):
        return next(placed for placed in self.cells if placed.instance == instance)


def gap_fillers(start, end, first=0):
    """decap_6 cells from start while six sites are left, then fill_1 to end."""
    found = []
    site = start
    while end - site >= DECAP_SITES:
        found.append(Placed(f"decap{first + len(found)}", DECAP, site, DECAP_SITES))
        site += DECAP_SITES
    found += [Placed(f"fill{index}", FILL, one, 1) for index, one in enumerate(range(site, end))]
    return found


def check(placed_row):
    """Refuse a row whose cells overlap, leave a site empty, or stand too far from a tap."""
    site = 0
    for placed in placed_row.cells:
        if placed.site != site:
            kind = "overlaps" if placed.site < site else "leaves a gap before"
            raise TilerError(f"{placed.instance} at site {placed.site} {kind} the cell ending at site {site}")
        site = placed.end
    if site != placed_row.sites:
        raise TilerError(f"the row's cells end at site {site}, and the row at {placed_row.sites}")
    try:
        row.check_taps(placed_row.taps(), placed_row.sites)
    except ValueError as error:
        raise TilerError(str(error)) from None


def place(items, sizes, least_sites=0):
    """The row of the given (instance, cell) items, left to right after a first tap, with further taps so that no
    two taps lie more than the template's spacing apart and no point lies beyond a tap's reach.

    The row is at least least_sites wide, and decap_6 and fill_1 take the sites after the last item.
    """
    spacing = row.TAP_SPACING_SITES
    cells = [Placed("tap0", TAP, 0, sizes[TAP])]
    taps = [0]
    site = sizes[TAP]
    for instance, cell in items:
        if sizes[cell] + sizes[TAP] > spacing:
            raise TilerError(f"{cell} is {sizes[cell]} sites wide, and no row with a tap every {spacing} sites holds it")
        if site + sizes[cell] - taps[-1] > spacing:
            cells.append(Placed(f"tap{len(taps)}", TAP, site, sizes[TAP]))
            taps.append(site)
            site += sizes[TAP]
        cells.append(Placed(instance, cell, site, sizes[cell]))
        site += sizes[cell]

    # closing tap, on the last site of any gap
    width = max(site, least_sites)
    closing = None
    if row.farthest_from_tap(taps, width) > row.TAP_REACH_LIMIT:
        closing = width - sizes[TAP] if width > site else width
        width = max(width, closing + sizes[TAP])
    cells += gap_fillers(site, width if closing is None else closing)
    if closing is not None:
        cells.append(Placed(f"tap{len(taps)}", TAP, closing, sizes[TAP]))
    placed_row = Row(cells, width)
    check(placed_row)
    return placed_row

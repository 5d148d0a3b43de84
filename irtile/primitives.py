import math

import gdstk

from irtile import template as row
from irtile.tech import MODEL_MIN_WIDTH, TechError, layer, rule, snap

ANYWHERE = (float("-inf"), float("inf"))

# The platform's default vias, L1M1_PR and M1M2_PR of the sky130hs technology LEF, as half sizes along and
# across a horizontal track. The router stacks both on a pin to reach it from met2, so a pin keeps room for
# the larger met1 landing, M1M2_PR's 0.32 um by 0.26 um.
L1M1_MET1 = (snap(rule("ct.1") / 2 + rule("m1.5")), snap(rule("ct.1") / 2 + rule("m1.4")))
M1M2_MET1 = (snap(rule("via.1a") / 2 + rule("via.5a")), snap(rule("via.1a") / 2 + rule("via.4a")))
M1M2_MET2 = (snap(rule("via.1a") / 2 + rule("m2.4")), snap(rule("via.1a") / 2 + rule("m2.5")))
ACCESS_LANDINGS = {"L1M1_PR": L1M1_MET1, "M1M2_PR": M1M2_MET1}
VIA_STACK = [("li1", (rule("ct.1") / 2,) * 2), ("mcon", (rule("ct.1") / 2,) * 2), ("met1", L1M1_MET1), ("met1", M1M2_MET1),
             ("via", (rule("via.1a") / 2,) * 2), ("met2", M1M2_MET2)]


class DrawError(Exception):
    pass


def contact_span(low, high, size, space):
    """Centres of the most cuts of the given size that fit between low and high, packed from low."""
    if high - low < size - 1e-9:
        return []
    count = int(math.floor((high - low - size) / (size + space) + 1e-9)) + 1
    return [snap(low + size / 2 + index * (size + space)) for index in range(count)]


def licon_column(low, high, kind):
    """Licon centres between low and high, packed from the rail side of the device kind's band."""
    centres = contact_span(low, high, rule("licon.1"), rule("licon.2"))
    return sorted(snap(low + high - centre) for centre in centres) if kind == "pfet" else centres


class CellLayout:
    """One row cell under construction: its frame is drawn at once, devices and wires are added by the cell module."""

    def __init__(self, name, sites):
        if sites < 1:
            raise DrawError(f"{name}: a cell needs at least one site")
        self.name = name
        self.sites = sites
        self.width = snap(sites * row.SITE_WIDTH)
        self.cell = gdstk.Cell(name)
        self.gate_contacts = []
        self.has_nfet = False
        self._frame()

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise DrawError(f"{self.name}: an empty {name} rectangle at ({x0:g}, {y0:g})")
        number, datatype = layer(name)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, name, text, x, y):
        number, datatype = layer(name)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def _frame(self):
        width, height = self.width, row.ROW_HEIGHT
        self.rect("prBoundary", 0, 0, width, height)
        self.rect("areaid.standardc", 0, 0, width, height)
        self.rect("nwell", -row.NWELL_SIDE_OVERHANG, row.WELL_EDGE, width + row.NWELL_SIDE_OVERHANG, height + row.NWELL_OVERHANG)
        for y, name in ((0, "VGND"), (height, "VPWR")):
            self.rect("met1", 0, y - row.RAIL_WIDTH / 2, width, y + row.RAIL_WIDTH / 2)
            self.rect("li1", 0, y - row.LI1_RAIL_WIDTH / 2, width, y + row.LI1_RAIL_WIDTH / 2)
            for site in range(self.sites):
                self.cut("mcon", row.site_centre(site), y)
            self.label("met1.label", name, self.width / 2, y)

    def implants(self, lower="nsdm", upper="psdm", upper_edge=row.WELL_EDGE):
        """The implant bands of a logic cell: one type below the well edge and the other above it.

        An upper edge above the well edge leaves a strip with no implant, which keeps poly contacts there
        licon.9 from psdm. The edges that neighbours see stay within the template's.
        """
        if upper_edge < row.NEIGHBOUR_PSDM_BOTTOM - 1e-9 or upper_edge > row.ROW_HEIGHT - rule("psdm.2") + 1e-9:
            raise DrawError(f"{self.name}: an upper implant from y = {upper_edge:g} leaves the template")
        self.rect(lower, 0, -row.IMPLANT_OVERHANG, self.width, min(row.NEIGHBOUR_NSDM_TOP, upper_edge))
        self.rect(upper, 0, upper_edge, self.width, row.ROW_HEIGHT + row.IMPLANT_OVERHANG)

    def well_labels(self):
        self.label("nwell.label", "VPB", self.width / 2, row.ROW_HEIGHT - row.RAIL_WIDTH / 2)
        self.label("pwell.label", "VNB", self.width / 2, row.RAIL_WIDTH / 2)

    def finish(self):
        if self.has_nfet:
            self.rect("lvtn", row.LVTN_INSET, row.LVTN_INSET, self.width - row.LVTN_INSET,
                      row.NMOS_TOP + rule("lvtn.4b"))
        if self.gate_contacts:
            half = rule("licon.1") / 2 + rule("licon.15")
            self.rect("npc", 0, min(self.gate_contacts) - half, self.width, max(self.gate_contacts) + half)
        merged = gdstk.Cell(self.name)
        by_layer = {}
        for polygon in self.cell.polygons:
            by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        for (number, datatype), polygons in sorted(by_layer.items()):
            if (number, datatype) in (layer("licon1"), layer("mcon"), layer("via")):
                merged.add(*polygons)
            else:
                merged.add(*gdstk.boolean(polygons, [], "or", layer=number, datatype=datatype))
        merged.add(*self.cell.labels)
        self._check_access(merged)
        return merged

    def _check_access(self, cell):
        """Each li1 pin must hold an mcon at its access point, and the cell's met1 must leave room for both vias'
        landings there. Met1 that the pin's own li1 reaches through an mcon may run under a landing, where the two
        merge."""
        def on(name):
            return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer(name)]

        li1, met1, cuts = on("li1"), on("met1"), on("mcon")
        for text in cell.labels:
            if (text.layer, text.texttype) != layer("li1.label"):
                continue
            x, y = text.origin
            cut = gdstk.rectangle((x - rule("ct.1") / 2, y - rule("ct.1") / 2), (x + rule("ct.1") / 2, y + rule("ct.1") / 2))
            if gdstk.boolean(cut, li1, "not"):
                raise DrawError(f"{self.name}: pin {text.text} has no li1 under an mcon at ({x:g}, {y:g})")
            pin = [polygon for polygon in li1 if gdstk.boolean(cut, polygon, "and")]
            reached = [one for one in cuts if not gdstk.boolean(one, pin, "not")]
            own = [polygon for polygon in met1 if gdstk.boolean(polygon, reached, "and")]
            room = rule("m1.2") - 1e-6
            for via, (half_x, half_y) in ACCESS_LANDINGS.items():
                landing = gdstk.rectangle((x - half_x, y - half_y), (x + half_x, y + half_y))
                grown = gdstk.rectangle((x - half_x - room, y - half_y - room), (x + half_x + room, y + half_y + room))
                for polygon in met1:
                    if not gdstk.boolean(grown, polygon, "and"):
                        continue
                    if any(polygon is one for one in own) and gdstk.boolean(landing, polygon, "and"):
                        continue
                    raise DrawError(f"{self.name}: the cell's met1 lies within m1.2 of the {via} landing on pin "
                                    f"{text.text}'s access point")

    # devices

    def contact_x(self, site, first, last):
        """The x of the S/D contacts in site, moved toward the gate where the site is a diffusion's end."""
        centre = row.site_centre(site)
        reach = rule("poly.1a") / 2 + rule("licon.11") + rule("licon.1") / 2
        if site == first:
            return snap(row.gate_column(site + 1) - reach)
        if site == last:
            return snap(row.gate_column(site) + reach)
        return centre

    def diffusion(self, kind, first, last, width, contacts):
        """A strip from site first to site last, grown from the rail side of its band, with gates on the site edges between.

        contacts gives the y range that each contacted site's licons may use. Returns {site: (x, [licon centres])}.
        """
        if width < MODEL_MIN_WIDTH - 1e-9:
            raise DrawError(f"{self.name}: a {kind} finger of {width:g} um is under {MODEL_MIN_WIDTH:g} um; "
                            "areaid.standardc lets the rules accept 0.36 um, but the device models have no bin there")
        if kind == "nfet":
            bottom, top = row.NMOS_BOTTOM, snap(row.NMOS_BOTTOM + width)
            if top > row.NMOS_TOP + 1e-9:
                raise DrawError(f"{self.name}: an nfet of {width:g} um is wider than the template's n band")
            self.has_nfet = True
        elif kind == "pfet":
            bottom, top = snap(row.PMOS_TOP - width), row.PMOS_TOP
            if bottom < row.PMOS_BOTTOM - 1e-9:
                raise DrawError(f"{self.name}: a pfet of {width:g} um is wider than the template's p band")
        else:
            raise DrawError(f"{self.name}: unknown device kind {kind!r}")
        if not 0 <= first < last < self.sites:
            raise DrawError(f"{self.name}: a diffusion from site {first} to {last} does not fit {self.sites} sites")
        left = self.contact_x(first, first, last) - rule("licon.1") / 2 - rule("licon.5a")
        right = self.contact_x(last, first, last) + rule("licon.1") / 2 + rule("licon.5a")
        if left < rule("difftap.3") / 2 - 1e-9 or right > self.width - rule("difftap.3") / 2 + 1e-9:
            raise DrawError(f"{self.name}: a diffusion comes within half of difftap.3 of the cell's side")
        self.rect("diff", left, bottom, right, top)
        enclosure = rule("licon.5c")
        placed = {}
        for site, (low, high) in contacts.items():
            if not first <= site <= last:
                raise DrawError(f"{self.name}: a contact in site {site} lies off the diffusion")
            low, high = max(low, bottom + enclosure), min(high, top - enclosure)
            centres = licon_column(low, high, kind)
            if not centres:
                raise DrawError(f"{self.name}: no licon fits site {site} of the {kind} between {low:g} and {high:g}")
            x = self.contact_x(site, first, last)
            for y in centres:
                self.cut("licon1", x, y)
            placed[site] = (x, centres)
        return placed

    def stack(self, kind, first, widths, licon_bottom):
        """A strip whose device under each gate has its own width, with one licon on each site at a given height.

        Each device's diffusion passes its gate by poly.7 on both sides, which leaves poly.4 to the next gate
        where a wider device meets a narrower one.
        """
        last = first + len(widths)
        if not 0 <= first < last < self.sites:
            raise DrawError(f"{self.name}: a strip from site {first} to {last} does not fit {self.sites} sites")
        reach = rule("licon.1") / 2 + rule("licon.5a")
        overhang = rule("poly.1a") / 2 + rule("poly.7")
        for offset, width in enumerate(widths):
            if width < MODEL_MIN_WIDTH - 1e-9:
                raise DrawError(f"{self.name}: a {kind} of {width:g} um is under {MODEL_MIN_WIDTH:g} um; "
                                "areaid.standardc lets the rules accept 0.36 um, but the device models have no bin there")
            if kind == "nfet":
                bottom, top = row.NMOS_BOTTOM, snap(row.NMOS_BOTTOM + width)
                self.has_nfet = True
                fits = top <= row.NMOS_TOP + 1e-9
            else:
                bottom, top = snap(row.PMOS_TOP - width), row.PMOS_TOP
                fits = bottom >= row.PMOS_BOTTOM - 1e-9
            if not fits:
                raise DrawError(f"{self.name}: a {kind} of {width:g} um is wider than the template's band")
            if not (bottom + rule("licon.5c") - 1e-9 <= licon_bottom and licon_bottom + rule("licon.1") <= top - rule("licon.5c") + 1e-9):
                raise DrawError(f"{self.name}: the licons of a {width:g} um {kind} at {licon_bottom:g} leave its diffusion")
            column = row.gate_column(first + offset + 1)
            left = self.contact_x(first, first, last) - reach if offset == 0 else column - overhang
            right = self.contact_x(last, first, last) + reach if offset == len(widths) - 1 else column + overhang
            if left < rule("difftap.3") / 2 - 1e-9 or right > self.width - rule("difftap.3") / 2 + 1e-9:
                raise DrawError(f"{self.name}: a diffusion comes within half of difftap.3 of the cell's side")
            self.rect("diff", left, bottom, right, top)
        for site in range(first, last + 1):
            self.cut("licon1", self.contact_x(site, first, last), licon_bottom + rule("licon.1") / 2)

    def long_device(self, kind, column, length, bottom, top):
        """One device whose gate of the given length is centred on a gate column, with a licon column at each end.

        Its diffusion spans bottom to top, and its gate poly passes both by poly.8. Returns the gate's x range and
        (x, [licon centres]) of the left and right ends.
        """
        if top - bottom < MODEL_MIN_WIDTH - 1e-9:
            raise DrawError(f"{self.name}: a {kind} of {top - bottom:g} um is under {MODEL_MIN_WIDTH:g} um; "
                            "areaid.standardc lets the rules accept 0.36 um, but the device models have no bin there")
        if length < rule("poly.1a") - 1e-9:
            raise DrawError(f"{self.name}: a gate of {length:g} um is under poly.1a")
        # A long pfet may pass the logic band's top, since its poly still keeps half of poly.2 from the row's edge.
        if kind == "nfet":
            low, high = row.NMOS_BOTTOM, row.NMOS_TOP
            self.has_nfet = True
        elif kind == "pfet":
            low, high = row.PMOS_BOTTOM, snap(row.ROW_HEIGHT - rule("poly.2") / 2 - rule("poly.8"))
        else:
            raise DrawError(f"{self.name}: unknown device kind {kind!r}")
        if bottom < low - 1e-9 or top > high + 1e-9:
            raise DrawError(f"{self.name}: a {kind} from y = {bottom:g} to {top:g} leaves its band of {low:g} to {high:g}")
        centre = row.gate_column(column)
        gate = (snap(centre - length / 2), snap(centre + length / 2))
        reach = rule("licon.11") + rule("licon.1") / 2
        ends = (snap(gate[0] - reach), snap(gate[1] + reach))
        left, right = ends[0] - rule("licon.1") / 2 - rule("licon.5a"), ends[1] + rule("licon.1") / 2 + rule("licon.5a")
        if left < rule("difftap.3") / 2 - 1e-9 or right > self.width - rule("difftap.3") / 2 + 1e-9:
            raise DrawError(f"{self.name}: a diffusion comes within half of difftap.3 of the cell's side")
        self.rect("diff", left, bottom, right, top)
        self.rect("poly", gate[0], bottom - rule("poly.8"), gate[1], top + rule("poly.8"))
        centres = licon_column(bottom + rule("licon.5c"), top - rule("licon.5c"), kind)
        for x in ends:
            for y in centres:
                self.cut("licon1", x, y)
        return gate, [(x, centres) for x in ends]

    def gate(self, column, y0, y1):
        x = row.gate_column(column)
        if not 0 < column < self.sites:
            raise DrawError(f"{self.name}: gate column {column} is not inside the cell")
        self.rect("poly", x - rule("poly.1a") / 2, y0, x + rule("poly.1a") / 2, y1)

    def gate_contact(self, x, y=row.GATE_CONTACT_Y):
        """A licon on a poly pad, with npc over it at finish. Returns the least li1 rectangle that covers it."""
        cut = rule("licon.1") / 2
        self.rect("poly", x - cut - rule("licon.8"), y - cut - rule("licon.8a"), x + cut + rule("licon.8"), y + cut + rule("licon.8a"))
        self.cut("licon1", x, y)
        self.gate_contacts.append(y)
        return (snap(x - cut), snap(y - cut - rule("li.5")), snap(x + cut), snap(y + cut + rule("li.5")))

    def gate_row(self, x0, x1, y):
        """Licons centred along a poly strip from x0 to x1 at height y, with npc over them at finish.

        The strip passes the licons by licon.8a along its length. Returns the least li1 rectangle that covers them.
        """
        cut, inset = rule("licon.1") / 2, rule("licon.8a")
        centres = contact_span(x0 + inset, x1 - inset, rule("licon.1"), rule("licon.2"))
        if not centres:
            raise DrawError(f"{self.name}: no licon fits a poly strip from x = {x0:g} to {x1:g}")
        shift = snap((x1 - inset - centres[-1] - cut) / 2)
        centres = [snap(x + shift) for x in centres]
        for x in centres:
            self.cut("licon1", x, y)
        self.gate_contacts.append(y)
        return (snap(centres[0] - cut - rule("li.5")), snap(y - cut), snap(centres[-1] + cut + rule("li.5")), snap(y + cut))

    def poly_bar(self, x0, x1, y=row.GATE_CONTACT_Y, half=None):
        """Poly joining pads and gate columns, by default as tall as a gate-contact pad."""
        if half is None:
            half = rule("licon.1") / 2 + rule("licon.8a")
        self.rect("poly", x0, y - half, x1, y + half)

    def cut(self, name, x, y):
        """A square licon1 or mcon centred on (x, y)."""
        half = rule("licon.1" if name == "licon1" else "ct.1") / 2
        self.rect(name, x - half, y - half, x + half, y + half)

    def strap(self, x, centres, down_to=None, up_to=None):
        """The li1 over a column of licons, carried to a rail or a given y. Returns its rectangle."""
        low = min(centres) - rule("licon.1") / 2 - rule("li.5")
        high = max(centres) + rule("licon.1") / 2 + rule("li.5")
        if down_to is not None:
            low = min(low, down_to)
        if up_to is not None:
            high = max(high, up_to)
        box = (snap(x - rule("licon.1") / 2), snap(low), snap(x + rule("licon.1") / 2), snap(high))
        self.rect("li1", *box)
        return box

    def rail_strap(self, kind, x, centres):
        """A strap carried to the li1 rail that feeds the device kind's sources."""
        reach = rail_reach(kind)
        return self.strap(x, centres, down_to=reach) if kind == "nfet" else self.strap(x, centres, up_to=reach)

    def li1(self, x0, y0, x1, y1):
        self.rect("li1", x0, y0, x1, y1)
        return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))

    def pin(self, text, x, y):
        """A label on li1 at an access point, which must lie where an li1 track crosses a met1 track."""
        if not any(abs(x - row.li1_track(index)) < 1e-6 for index in range(self.sites)):
            raise DrawError(f"{self.name}: pin {text} at x = {x:g} is off the li1 tracks")
        if not any(abs(y - row.met1_track(index)) < 1e-6 for index in range(1, row.MET1_TRACKS - 1)):
            raise DrawError(f"{self.name}: pin {text} at y = {y:g} is off the signal met1 tracks")
        self.label("li1.label", text, x, y)


def rail_reach(kind):
    """The y to which a source strap runs to merge with its li1 rail."""
    if kind == "nfet":
        return snap(-row.LI1_RAIL_WIDTH / 2)
    if kind == "pfet":
        return snap(row.ROW_HEIGHT + row.LI1_RAIL_WIDTH / 2)
    raise TechError(f"unknown device kind {kind!r}")

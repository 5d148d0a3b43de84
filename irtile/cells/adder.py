from irtile import template as row
from irtile.primitives import CellLayout, DrawError
from irtile.tech import rule, snap

RAIL = "rail"
SUPPLY = {"nfet": "VGND", "pfet": "VPWR"}
WIRE = rule("li.1")

# Every contact of an adder holds one licon at the rail end of its diffusion, so that the li1 lanes between
# the diffusions and the gate-contact row stay clear. These are the li1 heights that the routes use.
N_LICON = snap(row.NMOS_BOTTOM + rule("licon.5c"))
P_LICON = snap(row.PMOS_TOP - rule("licon.5c") - rule("licon.1"))
N_STRAP = (snap(N_LICON - rule("li.5")), snap(N_LICON + rule("licon.1") + rule("li.5")))
P_STRAP = (snap(P_LICON - rule("li.5")), snap(P_LICON + rule("licon.1") + rule("li.5")))
PAD = (snap(row.GATE_CONTACT_Y - rule("licon.1") / 2 - rule("li.5")), snap(row.GATE_CONTACT_Y + rule("licon.1") / 2 + rule("li.5")))
N_LANE = (snap(N_STRAP[1] + rule("li.3")), snap(N_STRAP[1] + rule("li.3") + WIRE))


def cut_band(track):
    """The li1 that an mcon on a met1 track needs."""
    y = row.met1_track(track)
    return snap(y - rule("ct.1") / 2), snap(y + rule("ct.1") / 2)


# The two p-side lanes lie on met1 tracks 5 and 6, so a net on either can drop an mcon anywhere along it.
# Lane G runs at the height of the gate contacts and joins two of them where no other pad lies between.
LANES = {"L2": N_LANE, "G": PAD, "P1": cut_band(5), "P2": cut_band(6)}
TRACKS = {f"T{index}": index for index in range(1, 8)}


class Adder:
    """One adder cell drawn from its table: diffusion strips, gate contacts, crossings, routes and pins."""

    def __init__(self, name, schematic, plan):
        self.name = name
        self.schematic = schematic
        self.plan = plan
        self.layout = CellLayout(name, plan.SITES)
        self.layout.implants()
        self.layout.well_labels()
        self.contacts = {}
        self.nodes = {}
        self.columns = {}
        self.pads = {}
        self.crossings = {}

    def net(self, node, kind):
        if node == RAIL:
            return SUPPLY[kind]
        names = self.plan.NODES.get(node, (node, node))
        return names[0] if kind == "nfet" else names[1]

    # devices

    def device_width(self, kind, column, gate):
        left, right = self.net(self.nodes[column - 1], kind), self.net(self.nodes[column], kind)
        found = [one for one in self.schematic.devices if one.kind == kind and one.gate == gate
                 and {one.drain, one.source} == {left, right}]
        if len(found) != 1:
            raise DrawError(f"{self.schematic.path}: {len(found)} {kind} devices join {left} and {right} with gate "
                            f"{gate}, where the plan of {self.name} puts one on column {column}")
        return found[0].width

    def strips(self):
        for first, nodes, gates in self.plan.STRIPS:
            last = first + len(nodes) - 1
            if len(gates) != len(nodes) - 1:
                raise DrawError(f"{self.name}: a strip from site {first} needs {len(nodes) - 1} gates")
            for offset, node in enumerate(nodes):
                site = first + offset
                self.nodes[site] = node
                self.contacts[site] = self.layout.contact_x(site, first, last)
            for offset, gate in enumerate(gates):
                self.columns[first + offset + 1] = gate
            for kind in ("nfet", "pfet"):
                widths = [self.device_width(kind, first + offset + 1, gate) for offset, gate in enumerate(gates)]
                self.layout.stack(kind, first, widths, N_LICON if kind == "nfet" else P_LICON)
        for column in self.columns:
            self.layout.gate(column, row.POLY_BOTTOM, row.POLY_TOP)

    # gate contacts

    def gate_pads(self):
        for columns, place in self.plan.PADS:
            signals = {self.columns[column] for column in columns}
            if len(signals) != 1:
                raise DrawError(f"{self.name}: one gate contact joins columns {columns} of signals {sorted(signals)}")
            x = row.gate_column(place[1]) if place[0] == "column" else row.site_centre(place[1])
            box = self.layout.gate_contact(x)
            xs = [row.gate_column(column) for column in columns] + [x]
            if min(xs) < max(xs):
                self.layout.poly_bar(min(xs), max(xs))
            self.layout.li1(*box)
            for column in columns:
                self.pads[column] = x
        missing = sorted(set(self.columns) - set(self.pads))
        if missing:
            raise DrawError(f"{self.name}: gate columns {missing} have no gate contact")

    # crossings

    def crossing(self, site):
        """The nearest x to the contact that keeps one li1 space from every gate contact and both neighbours."""
        x0 = self.contacts[site]
        clear = rule("li.3") + WIRE
        others = list(self.pads.values()) + [self.contacts[one] for one in (site - 1, site + 1) if one in self.contacts]
        for step in range(80):
            for sign in (1, -1):
                x = snap(x0 + sign * step * 0.005)
                if all(abs(x - other) >= clear - 1e-9 for other in others):
                    return x
        raise DrawError(f"{self.name}: no room for the n to p strap of site {site}")

    def straps(self):
        for site, node in sorted(self.nodes.items()):
            x = self.contacts[site]
            if node == RAIL:
                self.layout.li1(x - WIRE / 2, -row.LI1_RAIL_WIDTH / 2, x + WIRE / 2, N_STRAP[1])
                self.layout.li1(x - WIRE / 2, P_STRAP[0], x + WIRE / 2, row.ROW_HEIGHT + row.LI1_RAIL_WIDTH / 2)
            elif node in self.plan.CROSSINGS and self.nodes.get(site - 1) == node:
                # The two ends of neighbouring strips carry one net, so one strap on the break column joins both.
                xc = row.gate_column(site)
                if any(abs(xc - pad) < rule("li.3") + WIRE - 1e-9 for pad in self.pads.values()):
                    raise DrawError(f"{self.name}: no room for the n to p strap on column {site}")
                left = self.contacts[site - 1]
                self.crossings[site - 1] = self.crossings[site] = xc
                self.layout.li1(left - WIRE / 2, N_STRAP[0], x + WIRE / 2, N_STRAP[1])
                self.layout.li1(left - WIRE / 2, P_STRAP[0], x + WIRE / 2, P_STRAP[1])
                self.layout.li1(xc - WIRE / 2, N_STRAP[0], xc + WIRE / 2, P_STRAP[1])
            elif node in self.plan.CROSSINGS and self.nodes.get(site + 1) == node:
                continue
            elif node in self.plan.CROSSINGS:
                xc = self.crossing(site)
                self.crossings[site] = xc
                self.layout.li1(x - WIRE / 2, N_STRAP[0], x + WIRE / 2, N_STRAP[1])
                self.layout.li1(x - WIRE / 2, P_STRAP[0], x + WIRE / 2, P_STRAP[1])
                self.layout.li1(xc - WIRE / 2, N_STRAP[0], xc + WIRE / 2, P_STRAP[1])
            else:
                self.layout.li1(x - WIRE / 2, N_STRAP[0], x + WIRE / 2, N_STRAP[1])
                self.layout.li1(x - WIRE / 2, P_STRAP[0], x + WIRE / 2, P_STRAP[1])

    # routes

    def terminal(self, end, resource):
        """The x of one end of a route, after drawing the li1 that carries it to the resource's height."""
        kind, where = end
        if kind == "pin":
            if where not in self.plan.PINS:
                raise DrawError(f"{self.name}: a route ends on pin {where}, which the plan does not place")
            site, track = self.plan.PINS[where]
            if resource != f"T{track}":
                raise DrawError(f"{self.name}: a route on {resource} ends on pin {where}, whose access point is on T{track}")
            return row.site_centre(site)
        if kind == "cross":
            if where not in self.crossings:
                raise DrawError(f"{self.name}: site {where} has no n to p strap")
            return self.crossings[where]
        if kind in ("n", "p"):
            x = self.contacts[where]
            if kind == "n":
                tops = {"T1": N_STRAP[1], "T2": cut_band(2)[1], "L2": N_LANE[1]}
                if resource not in tops:
                    raise DrawError(f"{self.name}: an n contact cannot reach {resource}")
                self.layout.li1(x - WIRE / 2, N_STRAP[0], x + WIRE / 2, tops[resource])
            else:
                bottoms = {"T7": cut_band(7)[0], "T6": cut_band(6)[0], "P2": cut_band(6)[0],
                           "T5": cut_band(5)[0], "P1": cut_band(5)[0]}
                if resource not in bottoms:
                    raise DrawError(f"{self.name}: a p contact cannot reach {resource}")
                self.layout.li1(x - WIRE / 2, bottoms[resource], x + WIRE / 2, P_STRAP[1])
            return x
        if kind == "pad":
            x = self.pads[where]
            reach = {"T3": (cut_band(3)[0], PAD[1]), "T4": (PAD[0], cut_band(4)[1]), "L2": (N_LANE[0], PAD[1]),
                     "G": PAD, "P1": (PAD[0], cut_band(5)[1]), "T5": (PAD[0], cut_band(5)[1]),
                     "P2": (PAD[0], cut_band(6)[1]), "T6": (PAD[0], cut_band(6)[1])}
            if resource not in reach:
                raise DrawError(f"{self.name}: a gate contact cannot reach {resource}")
            self.layout.li1(x - WIRE / 2, reach[resource][0], x + WIRE / 2, reach[resource][1])
            return x
        raise DrawError(f"{self.name}: unknown route end {end}")

    def owner(self, end):
        kind, where = end
        if kind == "pad":
            return self.columns.get(where)
        if kind == "pin":
            return where
        return self.nodes.get(where)

    def route(self, net, resource, start, end):
        for one in (start, end):
            if self.owner(one) != net:
                raise DrawError(f"{self.name}: a route of {net} ends on {one}, which belongs to {self.owner(one)}")
        if resource not in LANES and resource not in TRACKS:
            raise DrawError(f"{self.name}: unknown route resource {resource}")
        xa, xb = sorted((self.terminal(start, resource), self.terminal(end, resource)))
        if resource in LANES:
            low, high = LANES[resource]
            self.layout.li1(xa - WIRE / 2, low, xb + WIRE / 2, high)
            return
        # A met1 route is a minimum-width wire between two mcon landings. A landing-wide route would come
        # 0.125 um from the via1 landing that the router puts on a pin of the next track, under m1.2.
        y = row.met1_track(TRACKS[resource])
        along = rule("ct.1") / 2 + rule("m1.5")
        across = rule("ct.1") / 2 + rule("m1.4")
        self.layout.rect("met1", xa, y - rule("m1.1") / 2, xb, y + rule("m1.1") / 2)
        for x in (xa, xb):
            self.layout.rect("met1", x - along, y - across, x + along, y + across)
            self.layout.cut("mcon", x, y)

    # pins

    def pin(self, name, site, track):
        x, y = row.site_centre(site), row.met1_track(track)
        low, high = cut_band(track)
        own = [one for one in self.crossings if self.nodes[one] == name]
        if own:
            xc = self.crossings[min(own, key=lambda one: abs(one - site))]
            self.layout.li1(min(x, xc) - WIRE / 2, low, max(x, xc) + WIRE / 2, high)
        else:
            near = [pad for column, pad in self.pads.items() if self.columns[column] == name and abs(pad - x) < 0.25]
            if not near:
                raise DrawError(f"{self.name}: pin {name} at site {site} has no gate contact of its own beside it")
            pad = near[0]
            self.layout.li1(pad - WIRE / 2, min(low, PAD[0]), pad + WIRE / 2, max(high, PAD[1]))
            self.layout.li1(min(x, pad) - WIRE / 2, low, max(x, pad) + WIRE / 2, high)
        self.layout.pin(name, x, y)

    def draw(self):
        self.strips()
        self.gate_pads()
        self.straps()
        for net, resource, start, end in self.plan.ROUTES:
            self.route(net, resource, start, end)
        for name, (site, track) in self.plan.PINS.items():
            self.pin(name, site, track)
        return self.layout.finish()


def draw(name, schematic, plan):
    return Adder(name, schematic, plan).draw()

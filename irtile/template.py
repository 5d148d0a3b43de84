from irtile.tech import snap

ROW_HEIGHT = 3.33
SITE_NAME = "irtile_site"
SITE_WIDTH = 0.48
SITE_SYMMETRY = "Y"

MET1_PITCH = 0.37
MET1_OFFSET = 0.185
MET1_TRACKS = 9

LI1_PITCH = 0.48
LI1_OFFSET = 0.24
MET2_PITCH = 0.48
MET2_OFFSET = 0.24

RAIL_WIDTH = 0.48
LI1_RAIL_WIDTH = 0.17

# Poly contacts keep licon.9 (0.11 um) from psdm, and the well edge lies on the implant boundary above them.
WELL_EDGE = 1.66

# Each of two flipped rows carries its n-well this far past the shared VPWR edge, so the two overlap and merge.
NWELL_OVERHANG = 0.19

# The n-well also passes both side edges by this much, so that a lone one-site cell meets nwell.1 (0.84 um).
NWELL_SIDE_OVERHANG = 0.19

# The implant edges that every cell keeps for its neighbours. irtile's logic cells and the kit's hs logic
# cells turn from nsdm to psdm at the well edge, and the kit's hs fill and decap cells turn 5 nm below it. A
# tap keeps psdm.1 from the lowest psdm and nsdm.1 from the highest nsdm that a neighbour may draw.
NEIGHBOUR_NSDM_TOP = WELL_EDGE
NEIGHBOUR_PSDM_BOTTOM = 1.655

# nsdm passes the VGND edge and psdm the VPWR edge by this much, for the same reason as the n-well.
IMPLANT_OVERHANG = 0.19

# Track 4 (y = 1.665 um) crosses every input pad of the gate-contact band and every output strap.
CARRY_TRACK = 4
CARRY_PIN_SITES = 2

# lvtn keeps half of lvtn.2 from the cell's sides and from the row's edge, so neighbours' lvtn never comes closer.
LVTN_INSET = 0.19

NMOS_BOTTOM = 0.37
NMOS_TOP = 1.19
PMOS_BOTTOM = 1.84
PMOS_TOP = 3.055

GATE_CONTACT_Y = 1.465
POLY_BOTTOM = 0.24
POLY_TOP = 3.185

# A tap every 60 sites leaves no point of a row more than 14.4 um from a tap's centre, under the 15 um of LU.2 and LU.3.
TAP_SPACING_SITES = 60
TAP_REACH_LIMIT = 15.0

TAP_WIDTH_SITES = 1


def met1_track(index):
    if not 0 <= index < MET1_TRACKS:
        raise ValueError(f"met1 track {index} is outside the row's {MET1_TRACKS} tracks")
    return snap(MET1_OFFSET + index * MET1_PITCH)


def li1_track(index):
    return snap(LI1_OFFSET + index * LI1_PITCH)


def gate_column(index):
    """The x of the poly column on the left edge of site index."""
    return snap(index * SITE_WIDTH)


def site_centre(index):
    return li1_track(index)


def carry_y():
    return met1_track(CARRY_TRACK)


def tap_spacing():
    return snap(TAP_SPACING_SITES * SITE_WIDTH)


def farthest_from_tap(tap_sites, row_sites):
    """The largest distance in um from any point of a row to the centre of its nearest tap."""
    if row_sites <= 0:
        raise ValueError("a row needs at least one site")
    if not tap_sites:
        raise ValueError("a row needs at least one tap")
    centres = sorted((site + TAP_WIDTH_SITES / 2) * SITE_WIDTH for site in tap_sites)
    if centres[0] < 0 or centres[-1] > row_sites * SITE_WIDTH:
        raise ValueError("a tap lies outside the row")
    reach = max(centres[0], row_sites * SITE_WIDTH - centres[-1])
    for left, right in zip(centres, centres[1:]):
        reach = max(reach, (right - left) / 2)
    return round(reach, 6)


def check_taps(tap_sites, row_sites):
    """Refuse a row whose taps leave some point further than the limit from a tap."""
    reach = farthest_from_tap(tap_sites, row_sites)
    if reach > TAP_REACH_LIMIT:
        raise ValueError(f"a point of the row lies {reach:g} um from the nearest tap, over the {TAP_REACH_LIMIT:g} um limit")
    return reach


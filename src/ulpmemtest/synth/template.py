"""ulm_site cell template, in database units of 1 nm."""

DBU_UM = 0.001

SITE_WIDTH = 480
CELL_HEIGHT = 5040
TRACK_PITCH = 420
FREE_TRACKS = tuple(range(2, 11))
PIN_GRID_OFFSET = 240  # Via1 landings at x = 240 + 480 k

# RAILS AND TAP STRIPS
RAIL_HALF = 300
VSS_RAIL = (-300, 300)
VDD_RAIL = (4740, 5340)
PTAP_ACTIV = (-150, 150)
PTAP_PSD = (-220, 220)
NTAP_ACTIV = (4890, 5190)
TAP_CONT_Y = {"VSS": (-80, 80), "VDD": (4960, 5120)}
IMPLANT_OVERHANG = 70
NWELL_Y = (2520, 5430)
NWELL_OVERHANG = 240
PMOS_PSD_Y = (2520, 4860)

# DEVICE BANDS
NMOS_BAND = (620, 2210)
PMOS_BAND = (2830, 4560)
MAX_FINGER = {"n": NMOS_BAND[1] - NMOS_BAND[0], "p": PMOS_BAND[1] - PMOS_BAND[0]}
GATE_LENGTH = 130  # least, and the length of every gate neck
GATE_EXTENSION = 180
GATE_CONTACT_Y = 2520
POLY_PAD_HALF = 150
POLY_SPACE = 180

# COLUMNS
# Gates and diffusion contacts alternate on a 0.37 um half-column, so a
# Metal1 stripe fits on every half-column and a Via1 landing (0.21 um wide)
# still clears the stripes beside it. The contacted pitch is 0.74 um
# instead of the 0.51 um minimum.
HALF_COLUMN = 370
FIRST_COLUMN_X = 360

# CONTACTS AND METAL1
CONT = 160
CONT_PITCH = 360
CONT_GATE_SPACE = 110
ACTIV_ENCLOSURE = 70
M1_WIDTH = 160
M1_ENDCAP = 50
M1_SPACE = 180
M1_MIN_AREA = 90000  # nm2
TRUNK_HALF = 105  # Via1_XX landing height
VIA_LANDING_HALF = 145
VIA_HALF = 95
VIA_SIDE_HALF = 105  # Metal1 beside a Via1 on a vertical stripe
M2_HALF = 100
M2_SPACE = 210
M2_MIN_AREA = 144000  # nm2
VIA_SPACE = 220
EDGE_MARGIN = 90  # half of M1 and Activ spacing towards a neighbour
ACTIV_EDGE_MARGIN = 105
ACTIV_SPACE = 210

# LAYERS (kit GDS numbers)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


def track_y(track):
    return track * TRACK_PITCH


CONTACT_TOP_N = track_y(5) - TRUNK_HALF - M1_SPACE - M1_ENDCAP
CONTACT_BOTTOM_P = track_y(7) + TRUNK_HALF + M1_SPACE + M1_ENDCAP


def gate_span(length):
    """Slots taken by one finger: a long gate widens it by whole slots."""
    span = 1
    while 2 * span * HALF_COLUMN - CONT - 2 * CONT_GATE_SPACE < length:
        span += 1
    return span


def column_x(half_column):
    return FIRST_COLUMN_X + half_column * HALF_COLUMN


def pin_grid(width):
    return list(range(PIN_GRID_OFFSET, width, SITE_WIDTH))


def sites_for_slots(slots):
    """Least width in sites that holds `slots` gate slots."""
    right_activ = column_x(2 * slots) + CONT // 2 + ACTIV_ENCLOSURE
    needed = right_activ + ACTIV_EDGE_MARGIN
    return -(-needed // SITE_WIDTH)

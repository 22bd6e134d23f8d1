"""SKY130 GDS layers and the few design rules that the wiring and the guard rings need, in um."""

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "li.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
}

# contacts
CONTACT = 0.17          # licon and mcon
CONTACT_PITCH = 0.36    # mcon spacing is 0.19

# via1: 0.15 square, met1 and met2 enclose it by 0.055, and by 0.085 on one pair of sides
VIA = 0.15
VIA_PAD_LONG = 0.32
VIA_PAD_SHORT = 0.26

# via2: 0.2 square, met2 encloses by 0.04 (0.085 on one pair), met3 by 0.065
VIA2 = 0.2

# wiring
MET2_WIDTH = 0.3        # verticals; encloses via1 and via2 across their width
MET2_SPACE = 0.14
MET2_END = 0.19         # past a via centre, so via1 and via2 are enclosed by 0.085 along the wire
MET3_WIDTH = 0.37       # via2 needs 0.085 on two adjacent sides
MET3_SPACE = 0.3
MET3_END = 0.19         # past a via2 centre
MET3_MIN_LENGTH = 1.0   # keeps a short track over the minimum area

# taps and rings
TAP_WIDTH = 0.42
IMPLANT_OVER_TAP = 0.13
NWELL_OVER_TAP = 0.4    # 5 V n-well around its n+ tap

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)

"""SKY130 GDS layers"""

# GDS layer and datatype of each drawn layer
DRAWING = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "pwell": (64, 44),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "urpm": (79, 20),
    "rpm": (86, 20),
    "prbndry": (235, 4),
}

# label and pin purposes of the routing layers
LABEL = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

PIN = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# routing stack from li1 up, with the cut between each pair
STACK = ["li1", "met1", "met2", "met3", "met4", "met5"]
CUT = {
    ("li1", "met1"): "mcon",
    ("met1", "met2"): "via1",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
    ("met4", "met5"): "via4",
}

# width, spacing and minimum area of each routing layer (um, um2)
METAL = {
    "li1": (0.17, 0.17, 0.0561),
    "met1": (0.14, 0.14, 0.083),
    "met2": (0.14, 0.14, 0.0676),
    "met3": (0.30, 0.30, 0.24),
    "met4": (0.30, 0.30, 0.24),
    "met5": (1.60, 1.60, 4.0),
}

# cut size and spacing, then the enclosure by the layer below and above, each
# as (on every side, on one pair of opposite sides)
CUT_RULES = {
    "licon": (0.17, 0.17, (0.04, 0.12), (0.0, 0.08)),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
    "via4": (0.80, 0.80, (0.19, 0.19), (0.31, 0.31)),
}

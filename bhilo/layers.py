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

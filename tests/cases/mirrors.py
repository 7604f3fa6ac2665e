"""Row hint and mirrors of the mirrors builder case"""

# Each mirror sits at the end of its row nearest its body's spine, because its
# body rail runs at the height of the row's devices.
MIRRORS = [
    {"name": "MN", "devices": ["XMN0", "XMN1", "XMN2", "XMN3"], "diode": "XMN0", "order": "common-centroid",
     "fingers": 2, "dummies": 1},
    {"name": "MP", "devices": ["XMPA", "XMPB"], "order": "interdigitated", "fingers": 1, "dummies": 1},
]

ROWS = [
    ["MN", "XS1", "XS2", "XS3"],
    ["XPA", "XPB", "MP"],
]

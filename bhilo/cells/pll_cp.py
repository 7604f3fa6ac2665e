"""Row placement and mirrors of pll_cp"""

# The matched current sources are drawn as common-centroid mirrors: the DN
# source and its replica with the reference diode and the trim diode's bias,
# the UP source and its replica with the trim diode, and the plain pfet
# mirror of the acquisition unit, the reference and the fold.
MIRRORS = [
    {"name": "MN", "devices": ["XMN0", "XMNDN", "XMNRD", "XMNI0"], "diode": "XMN0",
     "order": "common-centroid", "fingers": 3, "dummies": 1},
    {"name": "MP", "devices": ["XMPT", "XMPUP", "XMPRU"], "diode": "XMPT",
     "order": "common-centroid", "fingers": 3, "dummies": 1},
    {"name": "MB", "devices": ["XMPD", "XMPAU", "XMPR", "XMFA", "XMFB"], "diode": "XMPD",
     "order": "common-centroid", "fingers": 2, "dummies": 1},
]

# Each source switch sits beside the others of its kind, so that the switches
# of a source and of its replica share one stretch of rail.
ROWS = [
    ["MN", "XSB", "XSDN", "XSRD", "XSI0", "XSAD", "XMNAD"],
    ["XSPT1", "XSPT2", "XSUP1", "XSUP2", "XSRU1", "XSRU2", "MP"],
    ["XMTH", "XMA1", "XMA3", "XMA2", "XMNA", "XMNB", "XMOA", "XMOB", "XMNP", "XMNC", "XRR"],
    ["XMPC", "XMCA", "XMCB", "XMQA", "XMQO", "XSAU1", "XSAU2", "MB"],
    ["XCXN", "XIU1N", "XIU2N", "XIU3N", "XID1N", "XID2N", "XILN", "XNAN1", "XNAN2", "XIA2N", "XIA3N", "XNON1",
     "XNON2"],
    ["XCXP", "XIU1P", "XIU2P", "XIU3P", "XID1P", "XID2P", "XILP", "XNAP1", "XNAP2", "XIA2P", "XIA3P", "XNOP1",
     "XNOP2"],
]

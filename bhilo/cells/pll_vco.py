"""Row placement and ring core of pll_vco"""

# The ring, its foot, the comparator and the CLK buffer are drawn as one core
# by bhilo.ring, each node's devices in one group. The ring nodes and the
# devices inside each group are ordered for the least summed span of the ring
# nodes' gate-zone tracks, and the comparator and buffer follow the last stage.
CORE = {
    "name": "CORE",
    "foot": "XMF",
    "groups": ["rb3", "ra1", "rb2", "ra2", "rb1", "ra3", "CA", "CB", "CC", "CLK"],
    "order": {
        "rb3": ["XMKNB3", "XMNB3", "XMFNB3"],
        "ra1": ["XMNA1", "XMFNA1", "XMKNA1"],
        "rb2": ["XMNB2", "XMFNB2", "XMKNB2"],
        "ra2": ["XMKNA2", "XMNA2", "XMFNA2"],
        "rb1": ["XMKNB1", "XMNB1", "XMFNB1"],
        "ra3": ["XMFNA3", "XMNA3", "XMKNA3"],
    },
    "partners": [["ra1", "rb1"], ["ra2", "rb2"], ["ra3", "rb3"]],
}

# The bias nfets and the V-to-I share the core's row on its left, under the
# ground rail that the core carries out to the left spine, and the bias pfets
# take the row above.
ROWS = [
    ["XMB", "XMPN", "XRV", "XMV", "XMX", "XMXS", "XMD", "CORE"],
    ["XMPD", "XMPS", "XMPF"],
]

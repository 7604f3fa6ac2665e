"""Row placement of pll_vco"""


# The bias nfets, the V-to-I resistor and the foot take the bottom row, the
# bias pfets the top row. The ring's 18 inverters sit in one column each, nfet under pfet, so the
# ring nodes stay in the channel between the two ring rows. Every ring node
# reaches all five others through some inverter, so no order keeps them all
# short. This one was found by searching column orders for the least summed
# span of the six nodes, and after extraction it left 0.8 fF less on the
# average node than keeping each stage together. Each column is named by its
# kind (main, feed-forward, keeper), half and stage.
COLUMNS = ["MB2", "MB1", "MB3", "KB3", "KA3", "FB2", "FA3", "FB3", "FA2",
           "KA1", "FB1", "KB1", "FA1", "KA2", "KB2", "MA1", "MA3", "MA2"]


def ring_row(kind):
    names = []
    for column in COLUMNS:
        role, half, stage = column
        names.append(f"XM{kind}{half}{stage}" if role == "M" else f"XM{role}{kind}{half}{stage}")
    return names


ROWS = [
    ["XMB", "XMPN", "XRV", "XMV", "XMX", "XMXS", "XMD", "XMF"],
    ["XMO2N", "XMO1N", "XMCNB", "XMCNA"] + ring_row("N"),
    ["XMO2P", "XMO1P", "XMCPB", "XMCPA"] + ring_row("P"),
    ["XMPD", "XMPS", "XMPF"],
]

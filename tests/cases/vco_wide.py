"""Row hint of the vco_wide builder case"""


# The bias devices and the two foot nfets take the bottom row, the bias pfets
# the top row. Every ring device is one half of an inverter, so the ring nfets
# and the pfets above them pair column by column. Each stage keeps the three
# drivers of a node together (main, feed-forward, keeper) with the two keepers
# in the middle, next to the node on the other side that drives them. The
# stages run 3, 1, 2 with the output buffer beside stage 3.
def stage_row(kind, order=(3, 1, 2)):
    names = []
    for k in order:
        names += [f"XM{kind}A{k}", f"XMF{kind}A{k}", f"XMK{kind}A{k}",
                  f"XMK{kind}B{k}", f"XMF{kind}B{k}", f"XM{kind}B{k}"]
    return names


ROWS = [
    ["XMB", "XMLIM", "XMV", "XMBN", "XMD", "XMF1", "XMF2"],
    ["XMO2N", "XMO1N", "XMCNB", "XMCNA"] + stage_row("N"),
    ["XMO2P", "XMO1P", "XMCPB", "XMCPA"] + stage_row("P"),
    ["XMBP", "XMBM", "XMPC", "XMPM"],
]

"""Row hint of the vco5 builder case"""

# The ring's signal devices sit side by side in the folded order 1, 5, 2, 4, 3,
# so that each ring node runs at most two stages. The bias and starving devices
# stay to their left, where the long IBIAS and PB gate tracks then leave the
# lowest channel slots over the ring free. Each pfet sits above its stage's nfet.
ROWS = [
    ["XMB", "XMV", "XNS3", "XNS4", "XNS2", "XNS5", "XNS1", "XNO2", "XNO1", "XN1", "XN5", "XN2", "XN4", "XN3"],
    ["XMD", "XPS3", "XPS4", "XPS2", "XPS5", "XPS1", "XPO2", "XPO1", "XP1", "XP5", "XP2", "XP4", "XP3"],
]
